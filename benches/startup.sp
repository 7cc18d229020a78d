Bias start-up after a supply ramp
.param tramp=1e-6

* Trapezoidal integration rings on the mirror nodes after the ramp's corner and reads as a
* few per cent of output current, so gear is used.
.option method=gear

* RAMPED COPY
vramp ramp 0 pwl(0 0 {tramp} {vdd})
rramp ramp vdda 50
xdut vdda 0 iopa bias
vsense iopa load 0
cw_iopa load 0 20f
xload load load vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the op-amp's bias diode

* FORCED-ON REFERENCE COPY
* A bench current pulls the core's PMOS gate down for the first 2 us, so this copy conducts
* whether or not its own start-up works. Its final current is the reference.
vfixed fixed 0 {vdd}
rfixed fixed vddref 50
xref vddref 0 ioparef bias
vsenseref ioparef loadref 0
cw_ioparef loadref 0 20f
xloadref loadref loadref vddref vddref sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iforce xref.pg 0 pwl(0 20u 2u 20u 2.1u 0)

* RAMP LENGTH, READ BACK BY THE CONTROL SECTION
vtramp tramp_node 0 {tramp}
rtramp tramp_node 0 1meg

.control
set num_threads=1
tran 10n 160u 0 20n

let iramp = -i(vsense)
let iref = -i(vsenseref)
meas tran tramp_s find v(tramp_node) at=1u
meas tran i_ref find iref at=160u
meas tran i_end find iramp at=160u
meas tran i_supply find i(vfixed) at=160u
let i_ref_ua = i_ref*1e6
let i_end_ua = i_end*1e6
print i_ref_ua
print i_end_ua

* SUPPLY DRAW
* The forced copy's supply carries the core's branches and, through the load diode, the output.
* It is printed only when that copy conducts.
let i_ref_min = 5e-6
if i_ref > i_ref_min
  let draw_ua = -i_supply*1e6
  print draw_ua
end

* SETTLING TIME
* The forced copy must carry at least 5 uA (10 uA by design), so that a dead reference cannot
* be matched by a dead ramped copy. The crossing is measured only when the ramped copy ends
* within 1 %, because it starts at zero current and so must then cross, and its measure
* cannot fail and leave a stale value.
let settled = 0
if i_ref > i_ref_min
  let error_end = abs(i_end - i_ref)/i_ref
  if error_end < 0.01
    let error = abs(iramp - i_ref)/i_ref
    meas tran t_settle when error=0.01 cross=last
    let settled = 1
  end
else
  echo "forced-on copy carries no current, no reference"
end
if settled > 0
  let time_us = (t_settle - tramp_s)*1e6
  if time_us < 0
    let time_us = 0
  end
  print time_us
else
  echo "ramped copy never settled within 1% of the forced-on current"
end
.endc
.end
