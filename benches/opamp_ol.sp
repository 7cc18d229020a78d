opamp open loop, reset-phase loop gain and output stage

.param level=0.8
.param vinj=1 iinj=0
.param ibias=10u

* SUPPLY AND REFERENCES
vbase base_src 0 {vb}
vlevel level_src 0 {2*vb-level}
vdrive drive_src 0 dc {vb} ac 1

* OPEN LOOP AT OUT = LEVEL
vsupply_a supply_a 0 {vdd}
rsup_a supply_a vdda_a 1
rinp_a base_src inp_a 50
rdrv_a drive_src drive_a 50
cdrv_a drive_a inn_a 1
rdc1_a out_a inn_a 1e12
rdc2_a inn_a level_src 1e12
ibias_a ibias_a 0 {ibias}
xa inp_a inn_a out_a ibias_a vdda_a 0 opamp
cwire_a out_a 0 1p
rsw_a out_a node_a 20
cnode_a node_a 0 410p

* RESET LOOP, BROKEN AT OUT BY A DOUBLE-INJECTION PROBE
vsupply_b supply_b 0 {vdd}
rsup_b supply_b vdda_b 1
rinp_b base_src inp_b 50
ibias_b ibias_b 0 {ibias}
xb inp_b inn_b out_b ibias_b vdda_b 0 opamp
cwire_b out_b 0 1p
vprobe probe_b out_b dc 0 ac {vinj}
iprobe 0 out_b dc 0 ac {iinj}
rsw_b probe_b inn_b 20
cnode_b inn_b 0 410p

* OUTPUT HELD BY A LARGE CAPACITOR, FOR GM6
vsupply_c supply_c 0 {vdd}
rsup_c supply_c vdda_c 1
rinp_c base_src inp_c 50
rdrv_c drive_src drive_c 50
cdrv_c drive_c inn_c 1
rdc1_c out_c inn_c 1e12
rdc2_c inn_c level_src 1e12
ibias_c ibias_c 0 {ibias}
xc inp_c inn_c out_c ibias_c vdda_c 0 opamp
vmeter out_c hold_c 0
chold hold_c 0 1

.control
set num_threads=1

* OPERATING POINT
op
let out_ol = v(out_a)
let out_rst = v(out_b)
let out_hold = v(out_c)
let target = v(level_src)
let target = 2*v(base_src) - target
let error_ol = abs(out_ol - target)
let error_hold = abs(out_hold - target)
let error_rst = abs(out_rst - v(base_src))
let idd = -i(vsupply_a)*1e3
echo "out_ol_v = $&out_ol"
echo "out_reset_v = $&out_rst"

* Figures are printed only when every copy sits at its intended output level.
if error_ol < 0.05 and error_hold < 0.05 and error_rst < 0.05
  echo "idd_ma = $&idd"

  * VOLTAGE INJECTION
  ac dec 20 0.1 1e9
  let gain_ol = v(out_a)/(v(inp_a) - v(inn_a))
  let gain_first = v(xa.stage1)/(v(inp_a) - v(inn_a))
  let gm6 = mag(i(vmeter)/v(xc.stage1))
  let tv = -v(out_b)/v(probe_b)
  set voltage_plot = $curplot
  meas ac gain_db find vdb(gain_ol) at=0.1
  meas ac gain1_db find vdb(gain_first) at=0.1
  meas ac gbw_hz when vdb(gain_ol)=0 fall=1
  meas ac gm6_s find gm6 at=10
  let gm6_ms = gm6_s*1e3
  echo "gm6_ms = $&gm6_ms"

  * CURRENT INJECTION
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 20 0.1 1e9
  let iload = -i(vprobe)
  let ti = (1 - iload)/iload
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = cph(loop)*180/pi
  meas ac ugf_reset_hz when loop_db=0 fall=1
  meas ac phase_deg find loop_deg at=ugf_reset_hz
  let pm = 180 + phase_deg
  echo "pm_deg = $&pm"
end
.endc

.end
