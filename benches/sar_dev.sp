sar_dev: trim search on the synthesised SAR, ending on code 19

* SUPPLY AND INPUTS
vddd vddd_src 0 {vdd}
rddd vddd_src vddd 1
vclk clk_src 0 pulse({vdd} 0 10u 2n 2n 9.998u 20u)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5u 0 5.002u {vdd})
rrst rst_src rst_n 50
vtrim trim_src 0 {vdd}
rtrim trim_src trim 50
vfuse fuse_src 0 0
rfuse fuse_src fuse 50

* COMPARATOR DECISIONS
* The synchroniser takes the falling edges at 10 and 30 us and the MSB is set at 50 us.
* Codes 16, 24, 20, 18, 19 against 19 give 1, 0, 0, 1, 1, each changing just after the
* strobe on CLK rising and taken on the next falling edge.
vdec dec_src 0 pwl(0 0 60.05u 0 60.052u {vdd} 80.05u {vdd} 80.052u 0 120.05u 0 120.052u {vdd})
rdec dec_src dec 50

.include edge_steps.spice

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
tran 5n 160u
let vhalf = v(vddd_src)[0] / 2
let b0 = -1
let b1 = -1
let b2 = -1
let b3 = -1
let b4 = -1
let done_v = -1
let done_early = -1
* An output at 0 V can read a few nV below zero, so only the -1 placeholder counts as a failed measure.
meas tran b0 find v(code0) at=155u
meas tran b1 find v(code1) at=155u
meas tran b2 find v(code2) at=155u
meas tran b3 find v(code3) at=155u
meas tran b4 find v(code4) at=155u
meas tran done_v find v(done) at=155u
meas tran done_early find v(done) at=145u
let code_out = (b0 gt vhalf) + 2 * (b1 gt vhalf) + 4 * (b2 gt vhalf) + 8 * (b3 gt vhalf) + 16 * (b4 gt vhalf)
let done_early_v = done_early
if b0 < -0.5 or b1 < -0.5 or b2 < -0.5 or b3 < -0.5 or b4 < -0.5 or done_v < -0.5 or done_early < -0.5
  echo "a measure failed, figures withheld"
else
  print code_out done_v done_early_v
end
.endc
.end
