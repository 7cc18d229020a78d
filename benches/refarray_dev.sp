refarray_dev: reference charge for every code, against a replica unit

* SUPPLY AND CLOCK
* CLK starts high, so each period opens in phi1 as on the board.
vdda vdda_src 0 {vdd}
rdda vdda_src vdda 1
vclk clk_src 0 pulse({vdd} 0 10u 2n 2n 9.998u 20u)
rclk clk_src clk 50

* PHASES FROM THE REAL GENERATOR
xsw clk sw_inn sw_vout sw_vexh sw_vexl sw_sdrv phi1 phi1b phi2 phi2b strobe vdda 0 switches
vsw_inn sw_inn_src 0 0.35
rsw_inn sw_inn_src sw_inn 50
vsw_vout sw_vout_src 0 0.35
rsw_vout sw_vout_src sw_vout 50
vsw_vex sw_vex_src 0 0.35
rsw_vexh sw_vex_src sw_vexh 50
rsw_vexl sw_vex_src sw_vexl 50
csw_sdrv sw_sdrv 0 7p
cphi1 phi1 0 100f
cphi1b phi1b 0 100f
cphi2 phi2 0 100f
cphi2b phi2b 0 100f

* CODE COUNTER
* Period n (from n*20 us) integrates with code n. Each bit changes on the CLK falling
* edge, where the SAR updates it.
.param tper=20u
vc0 c0_src 0 pulse(0 {vdd} {10u+1*tper} 2n 2n {1*tper-2n} {2*tper})
vc1 c1_src 0 pulse(0 {vdd} {10u+2*tper} 2n 2n {2*tper-2n} {4*tper})
vc2 c2_src 0 pulse(0 {vdd} {10u+4*tper} 2n 2n {4*tper-2n} {8*tper})
vc3 c3_src 0 pulse(0 {vdd} {10u+8*tper} 2n 2n {8*tper-2n} {16*tper})
vc4 c4_src 0 pulse(0 {vdd} {10u+16*tper} 2n 2n {16*tper-2n} {32*tper})
rc0 c0_src c0 50
rc1 c1_src c1 50
rc2 c2_src c2 50
rc3 c3_src c3 50
rc4 c4_src c4 50

* ARRAY UNDER TEST
* TOP returns to VB through 20 kohm, so the charge arrives over about 150 ns and the
* integral of the current is well sampled.
xdut top vrh vrl phi1 phi1b phi2 phi2b c0 c1 c2 c3 c4 vdda 0 refarray
vtop top_src 0 0.35
rtop top_src top 20k
cwire top 0 300f
vvrh vrh_src 0 1.35
rvrh vrh_src vrh 50
vvrl vrl_src 0 0.35
rvrl vrl_src vrl 50

* REPLICA UNIT
* One 0.1 pF unit stepped by exactly 1 V gives the charge of one code, through 1 Mohm
* for the same reason.
vunit unit_drive 0 pwl(0 0.35 10.05u 0.35 10.052u 1.35)
runit unit_drive unit_bottom 50
xunit unit_top unit_bottom sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
vunit_top unit_top_src 0 0.35
runit_top unit_top_src unit_top 1Meg

.control
set num_threads=1
save i(vtop) i(vunit_top) v(xdut.bp4) v(xdut.bpf) v(xdut.bp0) v(phi1) v(phi2) v(clk)
tran 10n 660u 0 20n

let q_unit = 0
meas tran q_unit integ i(vunit_top) from=10u to=19.9u
let c_unit_ff = abs(q_unit) * 1e15

* CHARGE PER CODE
let codes = vector(32)
let code_error = vector(32)
let n = 0
let failed = 0
while n < 32
  let t_start = n * 20u + 10u
  let t_stop = n * 20u + 19.9u
  let q_code = 0
  meas tran q_code integ i(vtop) from=$&t_start to=$&t_stop
  if q_code = 0
    let failed = failed + 1
  end
  let codes[n] = q_code / q_unit - 48
  let code_error[n] = codes[n] - n
  let n = n + 1
end

* ENDPOINT LINE, INL AND DNL IN UNITS
let lsb = (codes[31] - codes[0]) / 31
let inl = vector(32)
let dnl = vector(31)
let n = 0
while n < 32
  let inl[n] = (codes[n] - codes[0]) / lsb - n
  if n > 0
    let dnl[n-1] = (codes[n] - codes[n-1]) / lsb - 1
  end
  let n = n + 1
end
let inl_lsb = maximum(abs(inl))
let dnl_lsb = maximum(abs(dnl))
let offset_units = codes[0]
let lsb_units = lsb
let gain_error_units = maximum(abs(code_error))

* BOTTOM PLATE SETTLING
* Bit 4 and the fixed plate at the end of phi2 for code 31, and at the end of phi1 after it.
let bp4_high = -1
let bpf_high = -1
let bp0_low = -1
meas tran bp4_high find v(xdut.bp4) at=639.9u
meas tran bpf_high find v(xdut.bpf) at=639.9u
meas tran bp0_low find v(xdut.bp0) at=649.9u
let settle_high_mv = 1000 * abs(1.35 - bp4_high)
if abs(1.35 - bpf_high) > abs(1.35 - bp4_high)
  let settle_high_mv = 1000 * abs(1.35 - bpf_high)
end
let settle_low_mv = 1000 * abs(bp0_low - 0.35)

if failed > 0 or q_unit = 0 or bp4_high < 0 or bpf_high < 0 or bp0_low < 0
  echo "a measure failed, figures withheld"
else
  print codes
  print c_unit_ff offset_units lsb_units inl_lsb dnl_lsb gain_error_units settle_high_mv settle_low_mv
end
.endc
.end
