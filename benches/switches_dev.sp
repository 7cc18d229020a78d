switches_dev: phase timing, switch resistance, reset leakage and injection

* SUPPLY AND CLOCK
* CLK starts high, so the run opens in phi1 as on the board.
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1
vclk clk_src 0 pulse({vdd} 0 10u 2n 2n 9.998u 20u)
rclk clk_src clk 50

* SWITCHES UNDER TEST
xdut clk inn vout vexh vexl sdrv phi1 phi1b phi2 phi2b strobe vdda 0 switches

* op-amp output stand-in and the input node
* INN starts at full scale, so the first reset sees the whole output step.
vvout vout_src 0 0.35
rvout vout_src vout 67
cinn inn 0 410p
.ic v(inn)=1.38

* drive levels and the sensor
vvexh vexh_src 0 0.45
rvexh vexh_src vexh 50
vvexl vexl_src 0 0.35
rvexl vexl_src vexl 50
cpad sdrv 0 7p
rsens sdrv sens 10
csens sens 0 321.3p

* reference array logic, wiring and the comparator clock
cphi1 phi1 0 100f
cphi1b phi1b 0 100f
cphi2 phi2 0 100f
cphi2b phi2b 0 100f
cstrobe strobe 0 50f

* STATIC COPY IN PHI1
* Resistance is read as the drop for a 100 uA test current, with the switch
* terminals placed at the drive level.
xon1 vdda h_inn h_vout h_vexh h_vexl h_sdrv h_p1 h_p1b h_p2 h_p2b h_str vdda 0 switches
vh_inn h_inn_src 0 0.345
rh_inn h_inn_src h_inn 50
ih_vout 0 h_vout 100u
vh_vexh h_vexh_src 0 0.445
rh_vexh h_vexh_src h_vexh 50
ih_sdrv 0 h_sdrv 100u
vh_vexl h_vexl_src 0 0.35
rh_vexl h_vexl_src h_vexl 50

* STATIC COPY IN PHI2
* INN sits at VB and VOUT at 1.51 V, the top of the swing with cap low, so the
* current in vl_inn is the reset switch leakage at the end of an integration. It is
* positive when it flows from VOUT into INN.
xon2 0 l_inn l_vout l_vexh l_vexl l_sdrv l_p1 l_p1b l_p2 l_p2b l_str vdda 0 switches
vl_inn l_inn_src 0 0.35
rl_inn l_inn_src l_inn 50
vl_vout l_vout_src 0 1.51
rl_vout l_vout_src l_vout 50
vl_vexh l_vexh_src 0 0.45
rl_vexh l_vexh_src l_vexh 50
vl_vexl l_vexl_src 0 0.345
rl_vexl l_vexl_src l_vexl 50
il_sdrv 0 l_sdrv 100u

.control
set num_threads=1
op
let ron_rst_ohm = (v(h_vout) - v(h_inn)) / 100u
let ron_drvh = (v(h_sdrv) - v(h_vexh)) / 100u
let ron_drvl = (v(l_sdrv) - v(l_vexl)) / 100u
let ron_drv_ohm = ron_drvh
if ron_drvl > ron_drvh
  let ron_drv_ohm = ron_drvl
end
let leak_rst_pa = i(vl_inn) * 1e12
print ron_rst_ohm ron_drv_ohm leak_rst_pa

* TIMING, RESET AND INJECTION
* Injection is the charge that INN keeps when phi1 opens, read 1 us after the edge.
tran 0.5n 27u
let vhalf = v(vdda_src)[0] / 2
let t_hold = -1
let t_nov_r = -1
let t_nov_f = -1
let t_strobe = -1
let v_inn_end = -1
let v_inn_held = -1
let v_sens_end = -1
meas tran t_hold trig v(clk) val=vhalf rise=1 targ v(phi2) val=vhalf fall=1
meas tran t_nov_r trig v(phi2) val=vhalf fall=1 targ v(phi1) val=vhalf rise=1
meas tran t_nov_f trig v(phi1) val=vhalf fall=1 targ v(phi2) val=vhalf rise=1
meas tran t_strobe trig v(clk) val=vhalf rise=1 targ v(strobe) val=vhalf rise=1
meas tran v_inn_end find v(inn) at=9.99u
meas tran v_inn_held find v(inn) at=11u
meas tran v_sens_end find v(sens) at=9.99u
let t_hold_ns = t_hold * 1e9
let t_nov_rise_ns = t_nov_r * 1e9
let t_nov_fall_ns = t_nov_f * 1e9
let t_strobe_ns = t_strobe * 1e9
let settle_rst_pct = abs(0.35 - v_inn_end) / 1.03 * 100
let settle_drv_pct = abs(0.45 - v_sens_end) / 0.1 * 100
let inject_fc = (v_inn_held - v_inn_end) * 410p * 1e15
if t_hold < 0 or t_nov_r < 0 or t_nov_f < 0 or t_strobe < 0 or v_inn_end < 0 or v_inn_held < 0 or v_sens_end < 0
  echo "a measure failed, figures withheld"
else
  print t_hold_ns t_nov_rise_ns t_nov_fall_ns t_strobe_ns settle_rst_pct settle_drv_pct inject_fc
end
.endc
.end
