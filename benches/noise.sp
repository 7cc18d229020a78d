Output noise at 321.3 pF, integrator frozen in phi2, no credit for the reset
.include board.spice
.include sensor.spice
.include dc_path.spice
.include ../cells/channel.spice
.include mim_scale.spice
.include cancel_code.spice

.param csens=321.3p clk_hi=0 clk_lo=0
.option gmin=1e-15

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel_fused

.control
set num_threads=1

* taken at the full scale of 321.3 pF
* Vectors do not survive reset, so the level is carried in a variable.
let level = vb_level + 1.0296/k_plate
set level_value = "$&level"
alterparam vlevel=$level_value
reset
op
let off_level = abs(v(vout) - $level_value)
echo "level = $level_value"
print off_level
if off_level < 0.05
  * .noise needs an AC value on its input source, or it stops with a misleading
  * convergence message.
  alter vb_src ac = 1
  * At 20 points a decade the last point below 25 kHz is 22.4 kHz, so the sweep stops at
  * 25.2 kHz and its last point is 25.1 kHz.
  noise v(vout) vb_src dec 20 10 25.2k
  setplot noise1
  set wr_vecnames
  wrdata noise_spectrum.txt onoise_spectrum
  setplot noise2
  let vout_mv = 1000*onoise_total
  print vout_mv
else
  echo "VOUT sits off its level, so no noise figure is printed"
end
.endc
.end
