Comparator decision time, 1 mV either side of its own trip point
.param overdrive=1e-3 tper=20u
.csparam vdd_level={vdd}
.csparam tper_value={tper}
.csparam overdrive_value={overdrive}
.csparam vb_value={vb}
.option gmin=1e-15

* SUPPLIES, VB AND CLOCK
* As on the board, every source has its own impedance and the clock starts high.
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.2
vddd_src vddd_in 0 {vddd}
rddd vddd_in vddd 0.2
vb_src vb_in 0 {vb}
rvb vb_in vb 50
vclk_src clk_in 0 pulse({vddd} 0 {tper/2} 2n 2n {tper/2-2n} {tper})
rclk clk_in clk 50

* VOUT
* In phi2 the op-amp holds VOUT with about 1/gm6, and Ci in series with the input node
* (63.9 pF and its pad, wiring and array) puts about 19 pF on it.
vinp_src inp_in 0 {vb}
rinp inp_in vout 67
cinp vout 0 19p
cw_vout vout 0 300f

* STROBE FROM THE SWITCHES
* The switches' other nets only carry their own loads here.
xsw clk inn_sw vout_sw vb vb sdrv_sw phi1 phi1b phi2 phi2b strobe vdda 0 switches
cinn_sw inn_sw 0 1p
cvout_sw vout_sw 0 1p
csdrv_sw sdrv_sw 0 1p
cw_phi1 phi1 0 100f
cw_phi1b phi1b 0 100f
cw_phi2 phi2 0 100f
cw_phi2b phi2b 0 100f
cw_strobe strobe 0 20f

* COMPARATOR AND DECISION LOAD
* The SAR takes DEC into five gate inputs.
xdut vout vb strobe dec vdda 0 comparator
cw_dec dec 0 10f
xload1 dec 0 0 vddd vddd nc1 sky130_fd_sc_hd__inv_1
xload2 dec 0 0 vddd vddd nc2 sky130_fd_sc_hd__inv_1
xload3 dec 0 0 vddd vddd nc3 sky130_fd_sc_hd__inv_1
xload4 dec 0 0 vddd vddd nc4 sky130_fd_sc_hd__inv_1
xload5 dec 0 0 vddd vddd nc5 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vout) v(vb) v(dec) v(strobe)

* SEQUENCE
* One strobe a period, on CLK rising. Eleven strobes bisect the trip point from +-16 mV, then
* five decisions alternate about it, starting with the overdrive's own side. The second and
* fourth of these are timed, so each timed one takes the latch the other way. VOUT moves in
* the CLK-high half after DEC has been read, as it does in the reset phase.
let half = vdd_level/2
set low = -16e-3
set high = 16e-3
set middle = 0
set searches = 11
set strobes = 16
set side = 1
set wrong = 0
set worst = 0
set k = 1
let t_first = 1.3*tper_value
stop when time > $&t_first
let t_end = ($strobes + 0.5)*tper_value
tran 0.05n $&t_end 0 0.1u
while $k <= $strobes
  let t_dec = ($k + 0.25)*tper_value
  let dec_now = -1
  meas tran dec_now find v(dec) at=$&t_dec
  if $k <= $searches
    if dec_now > half
      set high = "$middle"
    else
      set low = "$middle"
    end
  else
    let expected = $side*overdrive_value
    if (expected > 0) and (dec_now < half)
      set wrong = 1
    end
    if (expected < 0) and (dec_now > half)
      set wrong = 1
    end
    if ($side > 0) and ($k > $searches + 1)
      let t_strobe = $k*tper_value - 10n
      let t_decide = -1
      meas tran t_decide trig v(strobe) val=half td=$&t_strobe rise=1 targ v(dec) val=half td=$&t_strobe cross=1
      if t_decide > $worst
        set worst = "$&t_decide"
      end
    end
    let side_next = -1*($side)
    set side = "$&side_next"
  end

  * next input
  let trip = ($low + $high)/2
  if $k < $searches
    set middle = "$&trip"
    let shift = trip
  else
    let shift = trip + $side*overdrive_value
  end
  let vinp_new = vb_value + shift
  alter vinp_src dc = $&vinp_new
  let next = $k + 1
  set k = "$&next"
  let t_stop = ($k + 0.3)*tper_value
  delete all
  stop when time > $&t_stop
  resume
end

* FIGURES
* A decision that went the wrong way, or none at all, leaves no time.
let trip_mv = 1000*($low + $high)/2
print trip_mv
let time_ns = 1e9*$worst
if ($wrong = 0) and (time_ns > 0)
  print time_ns
else
  echo "a decision went the wrong way: no decision time"
end
.endc
.end
