* Channel without the SAR's cells at the bench's sensor value with code 16, read in its first period
.include ../benches/board.spice
.include ../benches/sensor.spice
.include ../cells/channel.spice
.include ../benches/edge_steps.spice

.csparam period={tper}
.csparam read_margin={read_margin}
.csparam vb_level={vb}
.option gmin=1e-15

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel_fused

.control
set num_threads=1
alterparam f4=1
reset
save v(vout)
tran 10n 20.02u 0 20n
let read_time = period - read_margin
meas tran vout_end find v(vout) at=$&read_time
let code16_step_v = vout_end - vb_level
echo "code16_step_v = $&code16_step_v"
.endc
