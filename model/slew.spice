* Op-amp slew as a follower into the integrator's load
.csparam vb_level={vb}

* SUPPLY AND STEP
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.2
vstep_src step_in 0 pulse({vb} {vb+0.4} 1u 2n 2n 3u 8u)
rstep step_in inp 50

* FOLLOWER
* The output carries five Ci plates to ground, close to Ci in series with the input node.
xbias vdda 0 iopa bias
xopa inp vout vout iopa vdda 0 opamp
cw_iopa iopa 0 20f
xci vout 0 0 ci
cw_vout vout 0 2.3p

.control
set num_threads=1
save v(vout)
tran 2n 7u 0 5n

* rise and fall through the middle half of the step
let low = vb_level + 0.1
let high = vb_level + 0.3
meas tran rise_start when v(vout)=$&low rise=1
meas tran rise_end when v(vout)=$&high rise=1
meas tran fall_start when v(vout)=$&high fall=1
meas tran fall_end when v(vout)=$&low fall=1
let slew_rise_v_per_us = 0.2/(rise_end - rise_start)/1e6
let slew_fall_v_per_us = 0.2/(fall_end - fall_start)/1e6
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"
.endc
