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

.control
set num_threads=1

* SEARCH AT TRIM CONDITIONS
* RST_N rises at 5 us, the MSB is set on the falling edge at 10 us and the fifth
* decision lands on the falling edge at 110 us.
alterparam vsup=$&trim_vdd_level
alterparam vsupd=$&trim_vdd_level
alterparam trim_on=1
reset
option temp=$&trim_temp_level
save v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(vout)
tran 10n 116u 0 20n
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
print trim_code trim_done

* CODE HELD THROUGH FUSE AT THE CORNER
alterparam vsup=$&vdd_level
alterparam vsupd=$&vddd_level
alterparam trim_on=0
alterparam f0=$&bit0
alterparam f1=$&bit1
alterparam f2=$&bit2
alterparam f3=$&bit3
alterparam f4=$&bit4
reset
save v(vout)
tran 10n 40.02u 0 20n
meas tran vout_trimmed find v(vout) at=39.99u
let residual_mv = 1000*abs(vout_trimmed - vb_level)
print residual_mv

* UNTRIMMED, CODE 16
alterparam f0=0
alterparam f1=0
alterparam f2=0
alterparam f3=0
alterparam f4=1
reset
save v(vout)
tran 10n 40.02u 0 20n
meas tran vout_untrimmed find v(vout) at=39.99u
let untrimmed_mv = 1000*(vout_untrimmed - vb_level)
print untrimmed_mv
.endc
.end
