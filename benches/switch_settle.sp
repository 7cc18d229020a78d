Switch settling at 50 kHz with the loads of the channel, each phase against a stretched one
.include sensor.spice

.param csens=321.3p tper=20u code4=1
.option reltol=1e-4

* SUPPLY, LEVELS AND CLOCK
* As on the board, every source has its own impedance and the clock starts high.
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.2
vb_src vb_in 0 {vb}
rvb vb_in vb 50
vexh_src vexh_in 0 {vb+vexc}
rvexh vexh_in vexh 50
vexl_src vexl_in 0 {vb}
rvexl vexl_in vexl 50
vrh_src vrh_in 0 {vb+1.0}
rvrh vrh_in vrh 50
vrl_src vrl_in 0 {vb}
rvrl vrl_in vrl 50
vclk_src clk_in 0 pulse({vddd} 0 {tper/2} 2n 2n {tper/2-2n} {tper})
rclk clk_in clk 50

* CODE PINS
vcode_low code_low_in 0 0
rcode0 code_low_in code0 50
rcode1 code_low_in code1 50
rcode2 code_low_in code2 50
rcode3 code_low_in code3 50
vcode_high code_high_in 0 {code4*vddd}
rcode4 code_high_in code4 50

* SENSOR
xsensor sdrv sin 0 sensor

* SWITCHES UNDER TEST
xsw clk inn vout vexh vexl sdrv phi1 phi1b phi2 phi2b strobe vdda 0 switches

* NEXT STAGES
* The array holds code 16 and takes all four phases, and the comparator loads the strobe
* and VOUT.
xref inn vrh vrl phi1 phi1b phi2 phi2b code0 code1 code2 code3 code4 vdda 0 refarray
xcmp vout vb strobe dec vdda 0 comparator
cdec dec 0 10f

* INPUT NODE
* The sensor's sense side, the array's top plates, the op-amp input and Ci all sit on INN.
rsin sin inn 1
cop_in inn 0 1p
cw_inn inn 0 300f
xci inn vout 0 ci

* OP-AMP OUTPUT
* The follower holds VOUT at VB in reset with about 1/gm6 of output resistance. With the
* switch open INN floats, so the sensor and array charges move it by about 70 mV in phi2
* and the next reset has a real step to settle.
vop_src op_in 0 {vb}
rop op_in vout 67

* PHASE WIRING
cw_phi1 phi1 0 100f
cw_phi1b phi1b 0 100f
cw_phi2 phi2 0 100f
cw_phi2b phi2b 0 100f
cw_strobe strobe 0 20f

.control
set num_threads=1

* 50 KHZ
* Ends of the second reset and integration phases, 10 ns before CLK switches.
save v(sdrv) v(inn) v(clk) v(phi1) v(phi2) v(vdda_in)
tran 10n 40.02u 0 20n
* A failed measure keeps the value before it, so each starts from -999.
let sdrv_high = -999
let sdrv_low = -999
let inn_reset = -999
meas tran sdrv_high find v(sdrv) at=29.99u
meas tran sdrv_low find v(sdrv) at=39.99u
meas tran inn_reset find v(inn) at=29.99u
set sdrv_high_value = "$&sdrv_high"
set sdrv_low_value = "$&sdrv_low"
set inn_reset_value = "$&inn_reset"

* PHASE TIMING UNDER LOAD
* phi2 must hold for 20 ns after CLK rises while the comparator decides, and phi1 must
* wait 10 ns more.
let vhalf = v(vdda_in)[0] / 2
let t_hold = -1
let t_gap = -1
meas tran t_hold trig v(clk) val=vhalf rise=1 targ v(phi2) val=vhalf fall=1
meas tran t_gap trig v(phi2) val=vhalf fall=1 targ v(phi1) val=vhalf rise=1
let hold_ns = t_hold * 1e9
let gap_ns = t_gap * 1e9
if t_hold > 0 and t_gap > 0
  print hold_ns gap_ns
else
  echo "a timing measure failed, no timing is printed"
end

* STRETCHED PHASES, FIVE TIMES LONGER
alterparam tper=100u
reset
save v(sdrv) v(inn) v(vexh_in) v(vexl_in) v(op_in)
tran 50n 200.02u 0 50n
let sdrv_high_settled = -999
let sdrv_low_settled = -999
let inn_reset_settled = -999
let inn_floating = -999
meas tran sdrv_high_settled find v(sdrv) at=149.99u
meas tran sdrv_low_settled find v(sdrv) at=199.99u
meas tran inn_reset_settled find v(inn) at=149.99u
meas tran inn_floating find v(inn) at=199.99u

* GUARD
* Each settled value must sit on the level that its switch connects, and each step must be
* there, or a switch that never closed would read as settled.
let high_level = v(vexh_in)[0]
let low_level = v(vexl_in)[0]
let reset_level = v(op_in)[0]
let sdrv_step = abs(sdrv_high_settled - sdrv_low_settled)
let inn_step = abs(inn_reset_settled - inn_floating)
let off_high = abs(sdrv_high_settled - high_level)
let off_low = abs(sdrv_low_settled - low_level)
let off_reset = abs(inn_reset_settled - reset_level)
let measured = 1
if $sdrv_high_value = -999 or $sdrv_low_value = -999 or $inn_reset_value = -999
  let measured = 0
end
if sdrv_high_settled = -999 or sdrv_low_settled = -999 or inn_reset_settled = -999 or inn_floating = -999
  let measured = 0
end
print sdrv_step inn_step off_high off_low off_reset

if measured = 0
  echo "a measure failed, no figure is printed"
else
  if off_high > 1m or off_low > 1m or off_reset > 1m or sdrv_step < 50m or inn_step < 10m
    echo "a node did not reach its level, no figure is printed"
  else
    let sdrv_high_pct = 100*abs($sdrv_high_value - sdrv_high_settled)/sdrv_step
    let sdrv_low_pct = 100*abs($sdrv_low_value - sdrv_low_settled)/sdrv_step
    let inn_reset_pct = 100*abs($inn_reset_value - inn_reset_settled)/inn_step
    let error_pct = sdrv_high_pct
    if sdrv_low_pct > error_pct
      let error_pct = sdrv_low_pct
    end
    if inn_reset_pct > error_pct
      let error_pct = inn_reset_pct
    end
    print sdrv_high_pct sdrv_low_pct inn_reset_pct error_pct
  end
end
.endc
.end
