* MIM scale of the corner
* Replicas of one of Ci's units and of the array's unit are measured in an AC run and divided
* by their tt values (2 fF/um2 and 0.15 um of edge bias), so a sizing error stays in the figures.
.param c_plate_tt=694.526f c_unit_tt=99.96f
.csparam c_plate_ref={c_plate_tt}
.csparam c_unit_ref={c_unit_tt}
.csparam vb_level={vb}
xrep_plate rep_plate 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
vrep_plate rep_plate 0 dc 0 ac 1
xrep_unit rep_unit 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
vrep_unit rep_unit 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let k_plate = abs(imag(i(vrep_plate)))/(2*pi*1e6)/c_plate_ref
let k_unit = abs(imag(i(vrep_unit)))/(2*pi*1e6)/c_unit_ref
print k_plate k_unit
echo "vb_level = $&vb_level"
.endc
