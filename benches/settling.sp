Channel settling at full scale, each phase against a stretched one
.include board.spice
.include sensor.spice
.include ../cells/channel.spice
.include edge_steps.spice
.include mim_scale.spice
.include cancel_code.spice

.param csens=321.3p
.option gmin=1e-15

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel_fused

.control
set num_threads=1

* 50 KHZ
* The second reset starts from full scale, so both phase ends see the whole step.
reset
save v(vout)
tran 10n 40.02u 0 20n
meas tran rst_end find v(vout) at=29.99u
meas tran int_end find v(vout) at=39.99u
set first_run = $curplot
set wr_vecnames
wrdata settling_vout.txt v(vout)

* STRETCHED PHASES, FIVE TIMES LONGER
alterparam tper=100u
reset
save v(vout)
tran 50n 200.02u 0 50n
meas tran rst_settled find v(vout) at=149.99u
meas tran int_settled find v(vout) at=199.99u

let step = abs(int_settled - rst_settled)
* The phase ends are read from the first run's plot, because a shell variable keeps only six
* digits, about 0.001 % of the step.
let rst_pct = 100*abs({$first_run}.rst_end - rst_settled)/step
let int_pct = 100*abs({$first_run}.int_end - int_settled)/step
print step rst_pct int_pct
.endc
.end
