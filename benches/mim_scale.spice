* MIM scale of the corner, and the reference code that cancels 63.9 pF
* Replicas of the drawn plate and unit are measured in an AC run and divided by their tt
* values (2 fF/um2 and 0.15 um of edge bias), so a sizing error stays in the figures.
.param c_plate_tt=5.000p c_unit_tt=99.96f
.csparam c_plate_ref={c_plate_tt}
.csparam c_unit_ref={c_unit_tt}
.csparam vb_level={vb}
xrep_plate rep_plate 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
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

let code = floor(63.9/k_unit - 48 + 0.5)
let code = code*(code gt 0)
let code = code - (code - 31)*(code gt 31)
print code
let bit4 = floor(code/16)
let bit3 = floor((code - 16*bit4)/8)
let bit2 = floor((code - 16*bit4 - 8*bit3)/4)
let bit1 = floor((code - 16*bit4 - 8*bit3 - 4*bit2)/2)
let bit0 = code - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
alterparam f0=$&bit0
alterparam f1=$&bit1
alterparam f2=$&bit2
alterparam f3=$&bit3
alterparam f4=$&bit4
.endc
