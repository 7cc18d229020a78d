* Bench-only DC path for the frozen integrator
* With phi2 frozen INN has no DC path of its own, so two 2 Gohm resistors set VOUT to
* vlevel: the op-amp holds SIN at VB, and equal currents flow only when VOUT = vlevel.
* The off reset switch leaks about 12 pA from INN at ff and 85 C, which 1 Tohm would turn
* into a volt. 2 Gohm keeps that to 24 mV, and its corner against Ci is at 3 Hz.
.param vlevel={vb}
rdc_out vout sin 2G noisy=0
rdc_ref sin dc_ref 2G noisy=0
vdc_ref dc_ref 0 {2*vb - vlevel}
