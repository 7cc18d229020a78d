* Bench-only DC path for the frozen integrator
* With phi2 frozen INN has no DC path of its own, so two 1 Tohm resistors set VOUT to
* vlevel: the op-amp holds SIN at VB, and equal currents flow only when VOUT = vlevel.
.param vlevel={vb}
rdc_out vout sin 1T noisy=0
rdc_ref sin dc_ref 1T noisy=0
vdc_ref dc_ref 0 {2*vb - vlevel}
