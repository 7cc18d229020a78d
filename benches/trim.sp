Trim search with the SAR as its RTL, then the code held at the corner
.include board.spice
.include sensor.spice
.include ../cells/channel.spice
.include edge_steps.spice

* SAR AS ITS RTL
.model sar_rtl d_cosim simulation="$ROOT/build/sar/sar_cosim.so"
xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel_rtl

.include trim_search.spice
.end
