Comparator trip point in the channel, by bisection on the sensor drive
.include board.spice
.include sensor.spice
.include ../cells/channel.spice
.include edge_steps.spice

.param csens=63.9p
.csparam vdd_level={vdd}
.csparam vexl_level={vb}
.option gmin=1e-15

* ANALOG CHANNEL, CODE FROM THE FUSE PINS
* The comparator sees what it sees in the trim: VOUT from the op-amp, VB through the board's
* source, its strobe from the switches. The SAR is left out, because it triples the run time,
* and the code comes from the board's fuse sources through their 50 ohm.
xan vdda 0 clk fuse0 fuse1 fuse2 fuse3 fuse4 dec vb vexh vexl vrh vrl sdrv sin vout vout
+ channel_analog

* decision load
xload dec vddd 0 decision_load

.include mim_scale.spice
.include cancel_code.spice

.control
set num_threads=1

* BISECTION
* One strobe a period. VEXL moves in the reset phase, after the decision has been read, and a
* step of VEXL moves VOUT by about -Cs/Ci (2.6 times). The trip point is read as VOUT - VB
* 10 ns before each strobe, because the strobe's own kickback moves both inputs after it.
reset
save v(vout) v(vb) v(dec)
set low = -5e-3
set high = 5e-3
set middle = 0
set above_min = 1
set below_max = -1
set strobes = 7
set k = 1
let t_end = $strobes*20u + 2u
set t_end = "$&t_end"
stop when time > 21u
tran 10n $t_end 0 100n
while $k <= $strobes
  let t_read = $k*20u - 10n
  let t_dec = $k*20u + 0.9u
  let vout_now = -1
  let vb_now = -1
  let dec_now = -1
  meas tran vout_now find v(vout) at=$&t_read
  meas tran vb_now find v(vb) at=$&t_read
  meas tran dec_now find v(dec) at=$&t_dec
  let input_now = vout_now - vb_now
  echo "strobe $k: VEXL shift $middle V, VOUT - VB $&input_now V, DEC $&dec_now V"
  if dec_now > vdd_level/2
    set low = "$middle"
    if input_now < $above_min
      set above_min = "$&input_now"
    end
  else
    set high = "$middle"
    if input_now > $below_max
      set below_max = "$&input_now"
    end
  end
  let shift = ($low + $high)/2
  set middle = "$&shift"
  let vexl_new = vexl_level + shift
  alter vexl_src dc = $&vexl_new
  let next = $k + 1
  set k = "$&next"
  let t_stop = $k*20u + 1u
  set t_stop = "$&t_stop"
  delete all
  stop when time > $t_stop
  resume
end

* TRIP POINT
* Both decisions must have been seen, the nearest high one above the nearest low one.
let above = $above_min
let below = $below_max
let bracket_mv = 1000*(above - below)
if above < 0.5 and below > -0.5 and bracket_mv > 0 and bracket_mv < 1
  let offset_mv = 1000*(above + below)/2
  print offset_mv bracket_mv
else
  echo "no trip point: the decisions did not bracket one within 1 mV"
end
.endc
.end
