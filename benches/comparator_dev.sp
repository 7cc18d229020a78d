Comparator alone: offset by bisection and decision time
.param vfirst=0 vsecond=0 tstep=1.1u
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

* SUPPLY AND STROBE
vsup sup 0 {vdd}
rsup sup vdda 1
vstrobe strobe_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rstrobe strobe_src strobe 50

* INPUTS
* INP sits at vb+vfirst for the strobe at 0.5 us and at vb+vsecond for the one at 1.5 us.
vinp inp_src 0 pwl(0 {vb+vfirst} {tstep} {vb+vfirst} {tstep+50n} {vb+vsecond})
rinp inp_src inp 50
vinn inn_src 0 {vb}
rinn inn_src inn 50

* DEVICE AND FLIP-FLOP LOAD
xdut inp inn strobe out vdda 0 comparator
xload 0 out vdda 0 0 vdda vdda q sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1

* TRIP POINT, 16 HALVINGS OF +-40 MV
* The bounds are kept in shell variables because every tran opens a new plot.
set low = -40e-3
set high = 40e-3
repeat 16
  let middle = ($low + $high)/2
  alterparam vfirst = $&middle
  alterparam vsecond = $&middle
  reset
  tran 0.5n 1.2u 0 5n
  meas tran out_level find v(out) at=1.15u
  if out_level > 0.9
    set high = "$&middle"
  else
    set low = "$&middle"
  end
end
let offset_v = ($low + $high)/2
let range_edge = 39e-3
if abs(offset_v) < range_edge
  let offset_mv = offset_v*1e3
  print offset_mv
else
  echo "trip point outside the search range"
end

* DECISION TIME, 1 MV PAST THE TRIP POINT AFTER A LOW DECISION
let step_low = offset_v - 10e-3
let step_high = offset_v + 1e-3
alterparam vfirst = $&step_low
alterparam vsecond = $&step_high
reset
tran 0.1n 2.2u 0 2n
meas tran out_first find v(out) at=1.4u
meas tran out_second find v(out) at=2.15u

* The edge is timed only once both levels show it exists, so its measure cannot fail.
if (out_first < 0.9) and (out_second > 0.9)
  meas tran t_decide trig v(strobe) val=0.9 rise=2 targ v(out) val=0.9 rise=1 td=1.45u
  let t_decide_ns = t_decide*1e9
  print t_decide_ns
else
  echo "no low-to-high decision, no decision time"
end
.endc
.end
