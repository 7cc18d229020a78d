Op-amp alone with the channel's feedback and loads, phases frozen, Tian probe at its output
.include sensor.spice
.include dc_path.spice
.include mim_scale.spice

.param csens=321.3p inreset=1
.param ibias=10u
.param phase1={inreset*vdd} phase2={(1-inreset)*vdd}
.csparam frozen_reset={inreset}
.option gmin=1e-15

* SUPPLY, BIAS AND REFERENCES
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.2
ibias_src iopa 0 {ibias}
vb_src vb_in 0 {vb}
rvb vb_in vb 50
vexh_src vexh_in 0 {vb+vexc}
rvexh vexh_in vexh 50
vexl_src vexl_in 0 {vb}
rvexl vexl_in vexl 50
vrl_src vrl_in 0 {vb}
rvrl vrl_in plates 50

* PHASE GATES
vphi1_src phi1_in 0 {phase1}
rphi1 phi1_in phi1 50
vphi2_src phi2_in 0 {phase2}
rphi2 phi2_in phi2 50

* OP-AMP, LOOP BROKEN AT ITS OUTPUT
xdut vb inn opout iopa vdda 0 opamp
vprobe vout opout dc 0 ac 1
iinj 0 opout dc 0 ac 0

* FEEDBACK
* Ci, and a copy of the reset switch's NMOS, on in reset and off in
* integration.
xci inn vout 0 ci
xreset inn phi1 vout 0 sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* INPUT NODE
* Sensor network with its drive switches, and about 6.4 pF of reference plates (the code
* that cancels 63.9 pF) with their bottom plates held at VRL.
xsensor sdrv sin 0 sensor
xdrive_high sdrv phi1 vexh 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xdrive_low sdrv phi2 vexl 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xref1 inn plates sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
xref2 inn plates sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
xref3 inn plates sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2
xref4 inn plates sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2

* WIRE AND PIN LOADS
rsin sin inn 1
cw_inn inn 0 300f
cw_vout vout 0 300f
cw_opout opout 0 50f
cw_iopa iopa 0 20f
cvout vout 0 2p

.control
set num_threads=1

* LEVELS
* The follower holds VOUT at VB in reset. The frozen integrator is also taken at the
* corner's full scale. Levels travel in set variables because every analysis opens a new plot.
let fs_level = vb_level + 1.0296/k_plate
set fs_value = "$&fs_level"
set base_value = "$&vb_level"
set reset_value = "$&frozen_reset"
foreach level_value $base_value $fs_value
  if ($level_value = $base_value) | ($reset_value = 0)
    alterparam vlevel=$level_value
    reset
    op
    let off_level = abs(v(vout) - $level_value)
    print off_level
    if off_level < 0.05

      * voltage and current injection
      ac dec 20 100 200meg
      let tv = -v(opout)/v(vout)
      set voltage_plot = $curplot
      alter vprobe ac = 0
      alter iinj ac = 1
      ac dec 20 100 200meg
      let returned = -i(vprobe)
      let ti = (1 - returned)/returned
      let tloop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
      let tloop_mag = mag(tloop)
      let tloop_phase = cph(tloop)*180/pi
      meas ac f_unity when tloop_mag=1 fall=1
      meas ac phase_unity find tloop_phase at=f_unity
      let pm_deg = 180 + phase_unity
      print f_unity pm_deg
      alter vprobe ac = 1
      alter iinj ac = 0
    else
      echo "VOUT sits off its level, so no loop figure is printed"
    end
  end
end
.endc
.end
