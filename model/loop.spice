* Loop gain, feedback factor and output noise of the analog core with its phases frozen
.include ../benches/board.spice
.include ../benches/sensor.spice
.include ../cells/channel.spice
.include ../benches/dc_path.spice
.include ../benches/mim_scale.spice
.include ../benches/cancel_code.spice

.param clk_hi=0 clk_lo=0
.csparam supply_digital={vsupd}
.csparam loop_sensor={csens}
.option gmin=1e-15

xan vdda 0 clk code0 code1 code2 code3 code4 dec vb vexh vexl vrh vrl sdrv sin vout opout channel_analog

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

* PROBE BETWEEN THE OP-AMP OUTPUT AND VOUT
vprobe vout opout dc 0 ac 1
iinj 0 opout dc 0 ac 0

.control
set num_threads=1
let loop_sensor_pf = loop_sensor*1e12
echo "loop_sensor_pf = $&loop_sensor_pf"

* INTEGRATION AT FULL SCALE
let fs_level = vb_level + 1.0296/k_plate
set fs_value = "$&fs_level"
alterparam vlevel = $fs_value
reset
op
let off_level = abs(v(vout) - $fs_value)
if off_level > 0.05
  echo "error: VOUT sits off full scale in the frozen integration phase"
end

* FEEDBACK CAPACITANCE
* The reference levels drive Cref into the closed loop, so VOUT/VRH at 1 kHz is Cref over all
* that joins INN to VOUT, layout coupling included. The loop gain there is almost imaginary, so
* its error in the magnitude is under 1e-5.
alter vprobe ac = 0
alter vrh_src ac = 1
ac lin 1 1k 1k
let reference_gain = mag(v(vout)/v(vrh))
echo "reference_gain = $&reference_gain"
alter vrh_src ac = 0

* The sensor drive puts csens into the same loop, so VOUT/VEXL gives csens over all that joins
* INN to VOUT. The wiring of the VRH and VEXL lines couples into INN as well but never
* switches, so the feedback capacitance and the array's unit come from differences, taken at
* the end of this deck: half the sensor, and code 0.
alter vexl_src ac = 1
ac lin 1 1k 1k
let sensor_gain = mag(v(vout)/v(vexl))
echo "sensor_gain = $&sensor_gain"
alter vexl_src ac = 0

* noise, while the probe's sources carry no AC
alter vb_src ac = 1
noise v(vout) vb_src dec 20 10 25k
let noise_out_mv = 1000*onoise_total
echo "noise_out_mv = $&noise_out_mv"
alter vb_src ac = 0

* voltage and current injection
alter vprobe ac = 1
ac dec 20 10k 10meg
let tv = -v(opout)/v(vout)
let divider = mag(v(sin)/v(vout))
meas ac beta find divider at=20k
set voltage_plot = $curplot
alter vprobe ac = 0
alter iinj ac = 1
ac dec 20 10k 10meg
let returned = -i(vprobe)
let ti = (1 - returned)/returned
let tloop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let tloop_mag = mag(tloop)
meas ac f_unity_int when tloop_mag=1 fall=1
alter iinj ac = 0
alter vprobe ac = 1

* RESET AT VB
alterparam clk_hi = $&supply_digital
alterparam clk_lo = $&supply_digital
alterparam vlevel = $&vb_level
reset
op
let off_level = abs(v(vout) - vb_level)
if off_level > 0.05
  echo "error: VOUT sits off VB in the frozen reset phase"
end
ac dec 20 100k 100meg
let tv = -v(opout)/v(vout)
set voltage_plot = $curplot
alter vprobe ac = 0
alter iinj ac = 1
ac dec 20 100k 100meg
let returned = -i(vprobe)
let ti = (1 - returned)/returned
let tloop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let tloop_mag = mag(tloop)
meas ac f_unity_rst when tloop_mag=1 fall=1

* SENSOR AND ARRAY DIFFERENCES
alterparam clk_hi = 0
alterparam clk_lo = 0
alterparam vlevel = $fs_value
let low_sensor = loop_sensor/2
set low_sensor_value = "$&low_sensor"
let sensor_step = loop_sensor*1e12/2
set sensor_step_value = "$&sensor_step"
alterparam csens = $low_sensor_value
alterparam f0 = 0
alterparam f1 = 0
alterparam f2 = 0
alterparam f3 = 0
alterparam f4 = 0
reset
op
let off_level = abs(v(vout) - $fs_value)
if off_level > 0.05
  echo "error: VOUT sits off full scale in the difference runs"
end
alter vprobe ac = 0
alter vrh_src ac = 1
ac lin 1 1k 1k
let reference_gain_code0 = mag(v(vout)/v(vrh))
echo "reference_gain_code0 = $&reference_gain_code0"
alter vrh_src ac = 0
alter vexl_src ac = 1
ac lin 1 1k 1k
let sensor_gain_low = mag(v(vout)/v(vexl))
echo "sensor_gain_low = $&sensor_gain_low"
echo "sensor_step_pf = $sensor_step_value"
.endc
