sar_dev: trim search on the synthesised SAR, ending on code 19

* SUPPLY AND INPUTS
vddd vddd_src 0 {vdd}
rddd vddd_src vddd 1
vclk clk_src 0 pulse(0 {vdd} 5u 2n 2n 9.998u 20u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 10u 0 10.002u {vdd})
rrst rst_src rst_n 50
vtrim trim_src 0 {vdd}
rtrim trim_src trim 50
vfuse fuse_src 0 0
rfuse fuse_src fuse 50

* COMPARATOR DECISIONS
* Codes 16, 24, 20, 18, 19 against 19 give 1, 0, 0, 1, 1, each changing just
* after the strobe on CLK rising and taken on the next falling edge.
vdec dec_src 0 pwl(0 0 25.05u 0 25.052u {vdd} 45.05u {vdd} 45.052u 0 85.05u 0 85.052u {vdd})
rdec dec_src dec 50

* TIME STEP THROUGH THE CLOCK EDGES
* Breakpoints every 20 ps from 0.4 to 2.4 ns into each 2 ns clock edge keep the time
* step short while the SAR flip-flops switch. With steps of about 0.2 ns the solver
* left a flip-flop in the wrong state and the search went astray.
vstep step 0 pwl(
+ 0 0 5u 0 5.00040u 0 5.00042u 1m 5.00044u 0 5.00046u 1m 5.00048u 0 5.00050u 1m
+ 5.00052u 0 5.00054u 1m 5.00056u 0 5.00058u 1m 5.00060u 0 5.00062u 1m 5.00064u 0 5.00066u 1m
+ 5.00068u 0 5.00070u 1m 5.00072u 0 5.00074u 1m 5.00076u 0 5.00078u 1m 5.00080u 0 5.00082u 1m
+ 5.00084u 0 5.00086u 1m 5.00088u 0 5.00090u 1m 5.00092u 0 5.00094u 1m 5.00096u 0 5.00098u 1m
+ 5.00100u 0 5.00102u 1m 5.00104u 0 5.00106u 1m 5.00108u 0 5.00110u 1m 5.00112u 0 5.00114u 1m
+ 5.00116u 0 5.00118u 1m 5.00120u 0 5.00122u 1m 5.00124u 0 5.00126u 1m 5.00128u 0 5.00130u 1m
+ 5.00132u 0 5.00134u 1m 5.00136u 0 5.00138u 1m 5.00140u 0 5.00142u 1m 5.00144u 0 5.00146u 1m
+ 5.00148u 0 5.00150u 1m 5.00152u 0 5.00154u 1m 5.00156u 0 5.00158u 1m 5.00160u 0 5.00162u 1m
+ 5.00164u 0 5.00166u 1m 5.00168u 0 5.00170u 1m 5.00172u 0 5.00174u 1m 5.00176u 0 5.00178u 1m
+ 5.00180u 0 5.00182u 1m 5.00184u 0 5.00186u 1m 5.00188u 0 5.00190u 1m 5.00192u 0 5.00194u 1m
+ 5.00196u 0 5.00198u 1m 5.00200u 0 5.00202u 1m 5.00204u 0 5.00206u 1m 5.00208u 0 5.00210u 1m
+ 5.00212u 0 5.00214u 1m 5.00216u 0 5.00218u 1m 5.00220u 0 5.00222u 1m 5.00224u 0 5.00226u 1m
+ 5.00228u 0 5.00230u 1m 5.00232u 0 5.00234u 1m 5.00236u 0 5.00238u 1m 5.00240u 0 15u 0
+ ) r=5u
rstep step 0 1k

xdut clk rst_n trim dec fuse fuse fuse fuse fuse code0 code1 code2 code3 code4 done vddd 0 sar

* reference array gate inputs and the DONE pad driver
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
cdone done 0 10f

.control
set num_threads=1
tran 5n 125u
let vhalf = v(vddd_src)[0] / 2
let b0 = -1
let b1 = -1
let b2 = -1
let b3 = -1
let b4 = -1
let done_v = -1
let done_early = -1
* An output at 0 V can read a few nV below zero, so only the -1 placeholder counts as a failed measure.
meas tran b0 find v(code0) at=120u
meas tran b1 find v(code1) at=120u
meas tran b2 find v(code2) at=120u
meas tran b3 find v(code3) at=120u
meas tran b4 find v(code4) at=120u
meas tran done_v find v(done) at=120u
meas tran done_early find v(done) at=110u
let code_out = (b0 gt vhalf) + 2 * (b1 gt vhalf) + 4 * (b2 gt vhalf) + 8 * (b3 gt vhalf) + 16 * (b4 gt vhalf)
let done_early_v = done_early
if b0 < -0.5 or b1 < -0.5 or b2 < -0.5 or b3 < -0.5 or b4 < -0.5 or done_v < -0.5 or done_early < -0.5
  echo "a measure failed, figures withheld"
else
  print code_out done_v done_early_v
end
.endc
.end
