Channel supply current while running at 50 kHz
.include board.spice
.include sensor.spice
.include ../cells/channel.spice
.include edge_steps.spice

.param csens=321.3p f4=1

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel

.control
set num_threads=1
save i(vdda_src) i(vddd_src)
tran 10n 60.02u 0 20n

* two whole periods after the first
meas tran i_analog avg i(vdda_src) from=20u to=60u
meas tran i_logic avg i(vddd_src) from=20u to=60u
let idd_ma = -1000*(i_analog + i_logic)
let idda_ma = -1000*i_analog
let iddd_ma = -1000*i_logic
print idd_ma idda_ma iddd_ma
.endc
.end
