* Breakpoints every 20 ps from 0.4 to 2.4 ns into each 2 ns edge of the board clock keep the
* time step short while the SAR flip-flops switch. With steps of about 0.2 ns the solver left
* a flip-flop in the wrong state and the search went astray.
* Gear integration, because the trapezoidal rule rings by about 19 uV from step to step on
* VOUT in reset at ff.
.option method=gear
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
