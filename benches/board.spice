* Bench board around the channel: supplies, references, clock and control pins
* Every level is a parameter, so that a bench can move it with alterparam and reset.
.param vsup={vdd} vsupd={vddd}
.param clk_hi={vsupd} clk_lo=0 tper=20u trst=5u
.param trim_on=0 trim_drop=0 f0=0 f1=0 f2=0 f3=0 f4=0 rvb_ohm=50

* supplies
vdda_src vdda_in 0 {vsup}
rdda vdda_in vdda 0.2
vddd_src vddd_in 0 {vsupd}
rddd vddd_in vddd 0.2

* references
vb_src vb_in 0 {vb}
rvb vb_in vb {rvb_ohm}
vexh_src vexh_in 0 {vb+vexc}
rvexh vexh_in vexh 50
vexl_src vexl_in 0 {vb}
rvexl vexl_in vexl 50
vrh_src vrh_in 0 {vb+1.0}
rvrh vrh_in vrh 50
vrl_src vrl_in 0 {vb}
rvrl vrl_in vrl 50

* clock, high first so that a run starts in reset
vclk_src clk_in 0 pulse({clk_hi} {clk_lo} {tper/2} 2n 2n {tper/2-2n} {tper})
rclk clk_in clk 50

* control pins
* RST_N rises during the first reset phase, so a search sets its MSB on the third falling
* edge, after the synchroniser.
vrst_src rst_in 0 pwl(0 0 {trst} 0 {trst+2n} {vsupd})
rrst rst_in rst_n 50
* With trim_drop = 1, TRIM falls for one period in the CLK-high half after the first decision.
vtrim_src trim_in 0 pwl(0 {trim_on*vsupd} {4*tper+1u} {trim_on*vsupd} {4*tper+1.002u} {trim_on*(1-trim_drop)*vsupd}
+ {5*tper+1u} {trim_on*(1-trim_drop)*vsupd} {5*tper+1.002u} {trim_on*vsupd})
rtrim trim_in trim 50
* The fuse lines rise after the first nanosecond, like pins set after power-up. The SAR's RTL
* model in d_cosim passes an input to its outputs only when the input changes.
vf0_src f0_in 0 pwl(0 0 1n 0 3n {f0*vsupd})
rf0 f0_in fuse0 50
vf1_src f1_in 0 pwl(0 0 1n 0 3n {f1*vsupd})
rf1 f1_in fuse1 50
vf2_src f2_in 0 pwl(0 0 1n 0 3n {f2*vsupd})
rf2 f2_in fuse2 50
vf3_src f3_in 0 pwl(0 0 1n 0 3n {f3*vsupd})
rf3 f3_in fuse3 50
vf4_src f4_in 0 pwl(0 0 1n 0 3n {f4*vsupd})
rf4 f4_in fuse4 50

* sensor and output loads
xsensor sdrv sin 0 sensor
ccode0 code0 0 50f
ccode1 code1 0 50f
ccode2 code2 0 50f
ccode3 code3 0 50f
ccode4 code4 0 50f
cdone done 0 50f
cvout vout 0 2p
