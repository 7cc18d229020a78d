Trim search at the trim supply and temperature, then the code held at the corner
.include board.spice
.include sensor.spice
.include ../cells/channel.spice

.param csens=63.9p
.csparam trim_vdd_level={trim_vdd}
.csparam trim_temp_level={trim_temp}
.csparam vdd_level={vdd}
.csparam vddd_level={vddd}
.csparam vb_level={vb}
.option gmin=1e-15

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel

* TIME STEP THROUGH THE CLOCK EDGES
* Breakpoints every 20 ps from 0.4 to 2.4 ns into each 2 ns clock edge keep the time
* step short while the SAR flip-flops switch. With steps of about 0.2 ns the solver
* left a flip-flop in the wrong state and the search went astray.
vstep step 0 pwl(
+ 0 0 10u 0 10.00040u 0 10.00042u 1m 10.00044u 0 10.00046u 1m 10.00048u 0 10.00050u 1m
+ 10.00052u 0 10.00054u 1m 10.00056u 0 10.00058u 1m 10.00060u 0 10.00062u 1m 10.00064u 0 10.00066u 1m
+ 10.00068u 0 10.00070u 1m 10.00072u 0 10.00074u 1m 10.00076u 0 10.00078u 1m 10.00080u 0 10.00082u 1m
+ 10.00084u 0 10.00086u 1m 10.00088u 0 10.00090u 1m 10.00092u 0 10.00094u 1m 10.00096u 0 10.00098u 1m
+ 10.00100u 0 10.00102u 1m 10.00104u 0 10.00106u 1m 10.00108u 0 10.00110u 1m 10.00112u 0 10.00114u 1m
+ 10.00116u 0 10.00118u 1m 10.00120u 0 10.00122u 1m 10.00124u 0 10.00126u 1m 10.00128u 0 10.00130u 1m
+ 10.00132u 0 10.00134u 1m 10.00136u 0 10.00138u 1m 10.00140u 0 10.00142u 1m 10.00144u 0 10.00146u 1m
+ 10.00148u 0 10.00150u 1m 10.00152u 0 10.00154u 1m 10.00156u 0 10.00158u 1m 10.00160u 0 10.00162u 1m
+ 10.00164u 0 10.00166u 1m 10.00168u 0 10.00170u 1m 10.00172u 0 10.00174u 1m 10.00176u 0 10.00178u 1m
+ 10.00180u 0 10.00182u 1m 10.00184u 0 10.00186u 1m 10.00188u 0 10.00190u 1m 10.00192u 0 10.00194u 1m
+ 10.00196u 0 10.00198u 1m 10.00200u 0 10.00202u 1m 10.00204u 0 10.00206u 1m 10.00208u 0 10.00210u 1m
+ 10.00212u 0 10.00214u 1m 10.00216u 0 10.00218u 1m 10.00220u 0 10.00222u 1m 10.00224u 0 10.00226u 1m
+ 10.00228u 0 10.00230u 1m 10.00232u 0 10.00234u 1m 10.00236u 0 10.00238u 1m 10.00240u 0 20u 0
+ ) r=10u
rstep step 0 1k

* TEMPERATURE PROBE
* 1 kohm at 27 C with 1000 ppm/K, so each run reads back the temperature it really ran at.
vprobe probe 0 1
rprobe probe 0 1k tc1=1e-3

.control
set num_threads=1

* SEARCH AT TRIM CONDITIONS
* RST_N rises at 5 us, the MSB is set on the falling edge at 10 us and the fifth
* decision lands on the falling edge at 110 us. The temperature is set after reset
* because reset reloads the deck's own .temp.
alterparam vsup=$&trim_vdd_level
alterparam vsupd=$&trim_vdd_level
alterparam trim_on=1
reset
option temp=$&trim_temp_level
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(vout) v(xchan.xcore.dec) i(vprobe)
tran 10n 116u 0 20n

let probe_search = 0
meas tran probe_search find i(vprobe) at=1u
let search_temp_c = 27 + (-1e-3 / probe_search - 1) * 1e3
let code0_v = -1
let code1_v = -1
let code2_v = -1
let code3_v = -1
let code4_v = -1
let done_v = -1
meas tran code0_v find v(code0) at=115u
meas tran code1_v find v(code1) at=115u
meas tran code2_v find v(code2) at=115u
meas tran code3_v find v(code3) at=115u
meas tran code4_v find v(code4) at=115u
meas tran done_v find v(done) at=115u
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
if abs(search_temp_c - trim_temp_level) > 0.5
  let search_ok = 0
  echo "search: ran at $&search_temp_c C, not at the trim temperature"
end

* decision log
let step = 1
while step < 6
  let t_vout = step * 20u - 10n
  let t_dec = step * 20u + 9.9u
  let vout_step = -1
  let dec_step = -1
  meas tran vout_step find v(vout) at=$&t_vout
  meas tran dec_step find v(xchan.xcore.dec) at=$&t_dec
  echo "decision $&step: vout $&vout_step V, comparator $&dec_step V"
  let step = step + 1
end
if search_ok = 1
  print trim_code search_temp_c
end
set search_flag = "$&search_ok"

* CODE HELD THROUGH FUSE AT THE CORNER
* reset brings back the corner's temperature.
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
tran 10n 40.02u 0 20n
let probe_hold = 0
meas tran probe_hold find i(vprobe) at=1u
let hold_temp_c = 27 + (-1e-3 / probe_hold - 1) * 1e3
let vout_trimmed = -1
meas tran vout_trimmed find v(vout) at=39.99u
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
tran 10n 40.02u 0 20n
let vout_untrimmed = -1
meas tran vout_untrimmed find v(vout) at=39.99u
let untrimmed_mv = 1000*(vout_untrimmed - vb_level)
if vout_untrimmed > 0
  print untrimmed_mv
end
.endc
.end
