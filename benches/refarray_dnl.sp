refarray_dnl: charge of every code of the reference array into a virtual ground, and its DNL

* SUPPLY AND LEVELS
* As on the board: VDDA through 0.2 ohm, VRH and VRL through 50 ohm.
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.2
vrh_src vrh_in 0 {vb+1.0}
rvrh vrh_in vrh 50
vrl_src vrl_in 0 {vb}
rvrl vrl_in vrl 50

* PHASES
* A 2 us period keeps the run short; every plate settles in a few ns. Each period opens in
* phi1, and phi2 is high from 1.0 to 1.85 us with about 100 ns of gap on either side.
.param tper=2u
vphi1 phi1_src 0 pulse({vdd} 0 0.9u 2n 2n 1.05u {tper})
vphi1b phi1b_src 0 pulse(0 {vdd} 0.9u 2n 2n 1.05u {tper})
vphi2 phi2_src 0 pulse(0 {vdd} 1.0u 2n 2n 0.85u {tper})
vphi2b phi2b_src 0 pulse({vdd} 0 1.0u 2n 2n 0.85u {tper})
rphi1 phi1_src phi1 50
rphi1b phi1b_src phi1b 50
rphi2 phi2_src phi2 50
rphi2b phi2b_src phi2b 50

* CODE COUNTER
* Period n integrates with code n. The bits change in the middle of phi1.
vc0 c0_src 0 pulse(0 {vdd} {0.5u+1*tper} 2n 2n {1*tper-2n} {2*tper})
vc1 c1_src 0 pulse(0 {vdd} {0.5u+2*tper} 2n 2n {2*tper-2n} {4*tper})
vc2 c2_src 0 pulse(0 {vdd} {0.5u+4*tper} 2n 2n {4*tper-2n} {8*tper})
vc3 c3_src 0 pulse(0 {vdd} {0.5u+8*tper} 2n 2n {8*tper-2n} {16*tper})
vc4 c4_src 0 pulse(0 {vdd} {0.5u+16*tper} 2n 2n {16*tper-2n} {32*tper})
rc0 c0_src c0 50
rc1 c1_src c1 50
rc2 c2_src c2 50
rc3 c3_src c3 50
rc4 c4_src c4 50

* ARRAY AND VIRTUAL GROUND
* TOP is held at VB by an ideal source, so the charge that the plates draw in phi2 is the
* integral of its current.
xdut top vrh vrl phi1 phi1b phi2 phi2b c0 c1 c2 c3 c4 vdda 0 refarray
vtop top 0 {vb}

* One step is about 1.5 % of the charge of a code, and at the default reltol the integral of
* the spikes scatters by up to 0.5 % (0.47 LSB at tt). At reltol 1e-5 with a 5 ns step the DNL
* is within 0.001 LSB of a run at reltol 1e-6.
.options reltol=1e-5

.control
set num_threads=1
save i(vtop) i(vdda_src) i(vrh_src)
tran 1n 64u 0 5n

* CHARGE PER CODE
* The window closes before phi2 falls, so it holds the rising step alone.
let charge = vector(32)
let failed = 0
let n = 0
while n < 32
  let t_start = n * 2u + 0.95u
  let t_stop = n * 2u + 1.8u
  let q_code = 0
  meas tran q_code integ i(vtop) from=$&t_start to=$&t_stop
  if q_code = 0
    let failed = failed + 1
  end
  let charge[n] = q_code
  let n = n + 1
end

* DNL AGAINST THE MEAN STEP
let step = (charge[31] - charge[0]) / 31
let worst = 0
let n = 0
while n < 31
  let deviation = abs((charge[n+1] - charge[n]) / step - 1)
  if deviation > worst
    let worst = deviation
  end
  let n = n + 1
end
let dnl_lsb = worst
let step_ff = step * 1e15
let fixed_pf = charge[0] * 1e12

* AVERAGE SUPPLY CURRENTS
* The switching charge per period is scaled to the channel's 50 kHz clock and the leakage,
* read in the quiet end of the last phi2, is added once.
let q_vdda = 0
let q_vrh = 0
let i_leak = 0
meas tran q_vdda integ i(vdda_src) from=2u to=64u
meas tran q_vrh integ i(vrh_src) from=2u to=64u
meas tran i_leak avg i(vdda_src) from=63.3u to=63.8u
let vdda_leak_ua = abs(i_leak) * 1e6
let vdda_ua_50k = (abs(q_vdda) - abs(i_leak) * 62u) / 31 * 50e3 * 1e6 + vdda_leak_ua
let vrh_ua_50k = abs(q_vrh) / 31 * 50e3 * 1e6

if failed > 0 or q_vdda = 0 or q_vrh = 0 or i_leak = 0
  echo "a measure failed, figures withheld"
else
  print charge
  print dnl_lsb step_ff fixed_pf vdda_leak_ua vdda_ua_50k vrh_ua_50k
end
.endc
.end
