* Trim search and held code, shared by trim.sp and trim_gates.sp
.param csens=63.9p
.csparam trim_vdd_level={trim_vdd}
.csparam trim_temp_level={trim_temp}
.csparam vdd_level={vdd}
.csparam vddd_level={vddd}
.csparam vb_level={vb}
.csparam drop={trim_drop}
.option gmin=1e-15

* TEMPERATURE PROBE
* 1 kohm at 27 C with 1000 ppm/K, so each run reads back the temperature it really ran at.
vprobe probe 0 1
rprobe probe 0 1k tc1=1e-3

.control
set num_threads=1

* SEARCH AT TRIM CONDITIONS
* RST_N rises at 5 us and the synchroniser takes the falling edges at 10 and 30 us, so the
* MSB is set at 50 us and the fifth decision lands at 150 us. With trim_drop = 1, TRIM is
* low from 81 to 101 us, after the first decision, and the search starts again from the MSB
* at 150 us, so its fifth decision lands at 250 us. The temperature is set after reset
* because reset reloads the deck's own .temp.

* The time step is held to 100 ns. At tt, VOUT at the first three phase ends was within
* 0.08 mV of a 5 ns reference at 50 ns, and the decisions and residuals of two samples at
* 100 ns were within 0.11 mV of those at 50 ns, against the 20 mV residual.
let search_end = 156u + drop*100u
let first_decision = 70u + drop*100u
set search_end_value = "$&search_end"
alterparam vsup=$&trim_vdd_level
alterparam vsupd=$&trim_vdd_level
alterparam trim_on=1
reset
option temp=$&trim_temp_level
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(vout) v(xchan.xcore.dec) i(vprobe)
save v(clk) v(xchan.xcore.xan.strobe) v(xchan.xcore.xan.phi1) v(xchan.xcore.xan.phi2)
tran 10n $search_end_value 0 100n

let probe_search = 0
meas tran probe_search find i(vprobe) at=1u
let search_temp_c = 27 + (-1e-3 / probe_search - 1) * 1e3
let t_code = search_end - 1u
let code0_v = -1
let code1_v = -1
let code2_v = -1
let code3_v = -1
let code4_v = -1
let done_v = -1
meas tran code0_v find v(code0) at=$&t_code
meas tran code1_v find v(code1) at=$&t_code
meas tran code2_v find v(code2) at=$&t_code
meas tran code3_v find v(code3) at=$&t_code
meas tran code4_v find v(code4) at=$&t_code
meas tran done_v find v(done) at=$&t_code
let t_early = search_end - 16u
let done_early = -1
meas tran done_early find v(done) at=$&t_early
let half = trim_vdd_level/2
let bit0 = code0_v gt half
let bit1 = code1_v gt half
let bit2 = code2_v gt half
let bit3 = code3_v gt half
let bit4 = code4_v gt half
let trim_code = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4
let trim_done = done_v gt half
let search_ok = 1
if code0_v < -0.5 or code1_v < -0.5 or code2_v < -0.5 or code3_v < -0.5 or code4_v < -0.5 or done_v < -0.5
  let search_ok = 0
  echo "search: a code measure failed"
end
if trim_done = 0
  let search_ok = 0
  echo "search: DONE did not rise"
end

* A search that DONE ended before its fifth decision's edge was not the one planned here,
* for example one that resumed after TRIM fell.
if done_early > half or done_early < -0.5
  let search_ok = 0
  echo "search: DONE was high, or unread, 10 us before the fifth decision"
end
if abs(search_temp_c - trim_temp_level) > 0.5
  let search_ok = 0
  echo "search: ran at $&search_temp_c C, not at the trim temperature"
end

* decision log of the last search
let step = 0
while step < 5
  let t_vout = first_decision + step * 20u - 10.01u
  let t_dec = first_decision + step * 20u - 0.1u
  let vout_step = -1
  let dec_step = -1
  meas tran vout_step find v(vout) at=$&t_vout
  meas tran dec_step find v(xchan.xcore.dec) at=$&t_dec
  echo "decision $&step: vout $&vout_step V, comparator $&dec_step V"
  let step = step + 1
end

* PHASES AT THE FIRST DECISION
* CLK, the strobe and both phases every 0.5 ns around the first decision's strobe, for the
* datasheet's timing plot.
let t_strobe = first_decision - 10u
let point = 0
while point <= 240
  let t_at = t_strobe - 5n + point*0.5n
  meas tran clk_at find v(clk) at=$&t_at
  meas tran strobe_at find v(xchan.xcore.xan.strobe) at=$&t_at
  meas tran phi1_at find v(xchan.xcore.xan.phi1) at=$&t_at
  meas tran phi2_at find v(xchan.xcore.xan.phi2) at=$&t_at
  echo "timing $&t_at $&clk_at $&strobe_at $&phi1_at $&phi2_at"
  let point = point + 1
end
if search_ok = 1
  print trim_code search_temp_c
end
set search_flag = "$&search_ok"

* CODE HELD THROUGH FUSE AT THE CORNER
* reset brings back the corner's temperature. A run starts from the operating point in reset,
* so the first integration already reads the held code: at tt it agreed with the second within
* 2 uV.
alterparam vsup=$&vdd_level
alterparam vsupd=$&vddd_level
alterparam trim_on=0
alterparam f0=$&bit0
alterparam f1=$&bit1
alterparam f2=$&bit2
alterparam f3=$&bit3
alterparam f4=$&bit4
reset
save v(vout) i(vprobe)
tran 10n 20.02u 0 100n
let probe_hold = 0
meas tran probe_hold find i(vprobe) at=1u
let hold_temp_c = 27 + (-1e-3 / probe_hold - 1) * 1e3
let vout_trimmed = -1
meas tran vout_trimmed find v(vout) at=19.99u
let residual_mv = 1000*abs(vout_trimmed - vb_level)
if $search_flag = 1 and vout_trimmed > 0
  print residual_mv hold_temp_c
end

* UNTRIMMED, CODE 16
alterparam f0=0
alterparam f1=0
alterparam f2=0
alterparam f3=0
alterparam f4=1
reset
save v(vout)
tran 10n 20.02u 0 100n
let vout_untrimmed = -1
meas tran vout_untrimmed find v(vout) at=19.99u
let untrimmed_mv = 1000*(vout_untrimmed - vb_level)
if vout_untrimmed > 0
  print untrimmed_mv
end
.endc
