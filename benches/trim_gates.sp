Trim search with the SAR as standard cells, then the code held at the corner
.include board.spice
.include sensor.spice
.include ../cells/channel.spice
.include edge_steps.spice

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel

.include trim_search.spice
.end
