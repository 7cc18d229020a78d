* Op-amp offset as a follower at VB, and replicas of the array's unit and of Ci's unit
.include ../benches/mim_scale.spice

vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.2
vb_src vb_in 0 {vb}
rvb vb_in vb 50

* FOLLOWER
xbias vdda 0 iopa bias
xopa vb out out iopa vdda 0 opamp
cw_iopa iopa 0 20f
cload out 0 25p

* REPLICA UNITS
* Eight of each, so that one mismatch sample gives eight draws of each unit.
xunit1 unit1 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit2 unit2 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit3 unit3 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit4 unit4 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit5 unit5 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit6 unit6 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit7 unit7 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xunit8 unit8 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xplate1 plate1 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xplate2 plate2 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xplate3 plate3 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xplate4 plate4 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xplate5 plate5 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xplate6 plate6 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xplate7 plate7 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
xplate8 plate8 0 sky130_fd_pr__cap_mim_m3_1 w=18.48 l=18.49
vunit1 unit1 0 dc 0 ac 1
vunit2 unit2 0 dc 0 ac 1
vunit3 unit3 0 dc 0 ac 1
vunit4 unit4 0 dc 0 ac 1
vunit5 unit5 0 dc 0 ac 1
vunit6 unit6 0 dc 0 ac 1
vunit7 unit7 0 dc 0 ac 1
vunit8 unit8 0 dc 0 ac 1
vplate1 plate1 0 dc 0 ac 1
vplate2 plate2 0 dc 0 ac 1
vplate3 plate3 0 dc 0 ac 1
vplate4 plate4 0 dc 0 ac 1
vplate5 plate5 0 dc 0 ac 1
vplate6 plate6 0 dc 0 ac 1
vplate7 plate7 0 dc 0 ac 1
vplate8 plate8 0 dc 0 ac 1

.control
set num_threads=1
op
let offset_mv = 1000*(v(out) - v(vb))
echo "offset_mv = $&offset_mv"
ac lin 1 1meg 1meg
let index = 1
while index <= 8
  let unit_now = abs(imag(i(vunit$&index)))/(2*pi*1e6)*1e12
  let plate_now = abs(imag(i(vplate$&index)))/(2*pi*1e6)*1e12
  echo "unit_pf_$&index = $&unit_now"
  echo "plate_pf_$&index = $&plate_now"
  let index = index + 1
end
.endc
