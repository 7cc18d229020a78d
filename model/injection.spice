* Reset offset, charge injection and phase timing of the clocked analog core, with no signal
.include ../benches/board.spice
.include ../benches/sensor.spice
.include ../cells/channel.spice
.include ../benches/mim_scale.spice
.include ../benches/cancel_code.spice

.csparam period={tper}
.csparam read_margin={read_margin}
.csparam supply_digital={vsupd}
.option gmin=1e-15

xan vdda 0 clk code0 code1 code2 code3 code4 dec vb vexh vexl vrh vrl sdrv sin vout vout channel_analog

* CODE PINS
* The search logic is left out, so the code comes from bench sources and DONE's pin load gets
* a DC path of its own.
vcode0_src code0_in 0 {f0*vsupd}
rcode0 code0_in code0 50
vcode1_src code1_in 0 {f1*vsupd}
rcode1 code1_in code1 50
vcode2_src code2_in 0 {f2*vsupd}
rcode2 code2_in code2 50
vcode3_src code3_in 0 {f3*vsupd}
rcode3 code3_in code3 50
vcode4_src code4_in 0 {f4*vsupd}
rcode4 code4_in code4 50
rdone done 0 1meg

.control
set num_threads=1

* NO SIGNAL
* The drive and the reference levels are both held at VB, so VOUT moves only by what the
* switches inject. The reference sources are altered after the reset, which would undo it.
alterparam vexc = 0
reset
alter vrh_src dc = $&vb_level
save v(vout) v(xan.phi1) v(xan.phi2)
tran 10n 20.3u 0 20n

* one period from the operating point in reset
let read_time = period - read_margin
let reset_read = period/2 - read_margin
let half_swing = supply_digital/2
meas tran vout_reset find v(vout) at=$&reset_read
meas tran vout_hold find v(vout) at=$&read_time
meas tran phi1_fall when v(xan.phi1)=$&half_swing fall=1
meas tran phi2_rise when v(xan.phi2)=$&half_swing rise=1
meas tran phi1_rise when v(xan.phi1)=$&half_swing rise=1
let offset_mv = 1000*(vout_reset - vb_level)
let injection_mv = 1000*(vout_hold - vout_reset)
let phi2_delay_us = 1e6*(phi2_rise - period/2)
let phi1_delay_us = 1e6*(phi1_rise - period)
let phi1_fall_us = 1e6*(phi1_fall - period/2)
echo "offset_mv = $&offset_mv"
echo "injection_mv = $&injection_mv"
echo "phi2_delay_us = $&phi2_delay_us"
echo "phi1_delay_us = $&phi1_delay_us"
echo "phi1_fall_us = $&phi1_fall_us"
.endc
