* Whole channel at 321.3 pF with the code that cancels 63.9 pF, read in its first period
.include ../benches/board.spice
.include ../benches/sensor.spice
.include ../cells/channel.spice
.include ../benches/edge_steps.spice
.include ../benches/mim_scale.spice
.include ../benches/cancel_code.spice

.csparam period={tper}
.csparam read_margin={read_margin}
.option gmin=1e-15

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel

.control
set num_threads=1

* FIRST PERIOD
* The run starts from its operating point in reset. The step is VOUT at the end of phi2 minus
* VB, read 10 ns (read_margin) before CLK rises while phi2 still holds VOUT.
reset
save v(vout)
tran 10n 20.02u 0 20n
let read_time = period - read_margin
meas tran vout_end find v(vout) at=$&read_time
let transistor_step_v = vout_end - vb_level
echo "transistor_step_v = $&transistor_step_v"
.endc
