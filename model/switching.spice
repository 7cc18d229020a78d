* Charge that the switches leave on the input node, with the node's own capacitance, and the phase timing
.include ../benches/board.spice
.include ../benches/sensor.spice
.include ../benches/edge_steps.spice
.include ../benches/mim_scale.spice
.include ../benches/cancel_code.spice

.param probe_step=1
.csparam period={tper}
.csparam probe_volts={probe_step}
.csparam supply_digital={vsupd}
.option gmin=1e-15 reltol=1e-5

* SWITCHES AND THE INPUT NODE
* INN carries the sensor network, the array's and Ci's top plates and the op-amp's input pair
* (about 1 pF). In reset the op-amp holds VOUT at VB through about 1/gm6 of its output stage.
xsw clk inn vout vexh vexl sdrv phi1 phi1b phi2 phi2b strobe vdda 0 switches
xref inn vrh vrl phi1 phi1b phi2 phi2b fuse0 fuse1 fuse2 fuse3 fuse4 vdda 0 refarray
xci inn vout 0 ci
rsin sin inn 1
cop_in inn 0 1p
vhold hold 0 {vb}
rhold hold vout 70
cw_inn inn 0 300f
cw_vout vout 0 300f
cw_phi1 phi1 0 100f
cw_phi1b phi1b 0 100f
cw_phi2 phi2 0 100f
cw_phi2b phi2b 0 100f
cw_strobe strobe 0 20f

* PROBE
* A known step through 1 pF in the middle of phi2, while INN floats and nothing switches,
* gives the node's whole capacitance. INN moves by a fraction of a millivolt in all, so the
* deck runs at reltol 1e-5 and steps the probe by a volt: at ngspice's default the charge read
* 6 % high and moved 4.6 fC with a halved time step.
cprobe inn probe 1p
vprobe_src probe 0 pwl(0 0 15u 0 15.002u {probe_step})

.control
set num_threads=1

* NO SIGNAL
* The drive and the reference levels are held at VB, so INN moves only by what the switches
* inject. The reference source is altered after the reset, which would undo it.
alterparam vexc = 0
reset
alter vrh_src dc = $&vb_level
save v(inn) v(phi1) v(phi2)
tran 10n 20.3u 0 20n

let half_swing = supply_digital/2
meas tran phi1_fall when v(phi1)=$&half_swing fall=1
meas tran phi2_rise when v(phi2)=$&half_swing rise=1
meas tran phi1_rise when v(phi1)=$&half_swing rise=1

* CHARGE
* INN is read before phi1 falls and again late in phi2, once phi2's own switches have taken
* back what the drive switch's opening put on SDRV and, through the sensor, on INN.
let before = period/2 - 20n
meas tran inn_before find v(inn) at=$&before
meas tran inn_after find v(inn) at=14.99u
meas tran inn_probe find v(inn) at=15.05u
let node_pf = 1*probe_volts/(inn_probe - inn_after)
let reset_charge_fc = 1000*node_pf*(inn_after - inn_before)
let phi2_delay_us = 1e6*(phi2_rise - period/2)
let phi1_delay_us = 1e6*(phi1_rise - period)
let phi1_fall_us = 1e6*(phi1_fall - period/2)
echo "node_pf = $&node_pf"
echo "reset_charge_fc = $&reset_charge_fc"
echo "phi2_delay_us = $&phi2_delay_us"
echo "phi1_delay_us = $&phi1_delay_us"
echo "phi1_fall_us = $&phi1_fall_us"
.endc
