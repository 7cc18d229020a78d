Ci alone, capacitance between its ports normalised by the MIM scale of a replica unit

* The replica is one of Ci's units at its drawn size, and its tt value is typed in, so a
* sizing error in Ci stays in ci_norm_pf.
.param c_unit_tt=694.526f freq=100k
.csparam c_unit_ref={c_unit_tt}
.csparam f_meas={freq}

* PORTS
* INN is held by its source and VOUT is driven in AC, so the current into INN's source is
* the current through Ci alone. The capacitance of either port to VSS carries none of it.
* The MIM has no voltage coefficient, so VOUT simply rests at half the supply, inside its
* swing at every corner.
vinn_src inn_in 0 dc {vb}
rinn inn_in inn 50
vout_src vout_in 0 dc {vdd/2} ac 1
rvout vout_in vout 50
xci inn vout 0 ci

* REPLICA UNIT
vrep_src rep_in 0 dc 0 ac 1
rrep rep_in rep 50
xrep rep 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49

.control
set num_threads=1
save v(inn) v(vout) v(rep) i(vinn_src) i(vrep_src)
ac lin 1 $&f_meas $&f_meas
let omega = 2 * pi * f_meas
let c_between = abs(imag(i(vinn_src) / (v(vout) - v(inn)))) / omega
let c_replica = abs(imag(i(vrep_src) / v(rep))) / omega
let ci_pf = c_between * 1e12
let k = c_replica / c_unit_ref
let ci_norm_pf = ci_pf / k
print ci_pf k ci_norm_pf
.endc
.end
