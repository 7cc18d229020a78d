Channel transfer over the sensor range
.include board.spice
.include sensor.spice
.include ../cells/channel.spice
.include edge_steps.spice
.include mim_scale.spice
.include cancel_code.spice

.param csens=63.9p
.option gmin=1e-15

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel_fused

.control
set num_threads=1

* SENSOR STEPS
* One period each, VOUT read at the end of its integration phase. A run starts from its
* operating point in reset, so the first integration already reads the step: at tt it agreed
* with the second period's within 8 uV at every step.
foreach point 0 1 2 3 4 5 6
  let value = 63.9e-12 + $point*42.9e-12
  set value = "$&value"
  alterparam csens=$value
  reset
  save v(vout)
  tran 10n 20.02u 0 20n
  meas tran vout_end find v(vout) at=19.99u
  echo "csens_$point = $value"
  echo "vout_$point = $&vout_end"
end
.endc
.end
