Channel transfer over the sensor range
.include board.spice
.include sensor.spice
.include ../cells/channel.spice
.include mim_scale.spice
.include cancel_code.spice

.param csens=63.9p
.option gmin=1e-15

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout channel

.control
set num_threads=1

* SENSOR STEPS
* Two periods each, VOUT read at the end of the second integration phase.
foreach point 0 1 2 3 4 5 6
  let value = 63.9e-12 + $point*42.9e-12
  set value = "$&value"
  alterparam csens=$value
  reset
  save v(vout)
  tran 10n 40.02u 0 20n
  meas tran vout_end find v(vout) at=39.99u
  echo "csens_$point = $value"
  echo "vout_$point = $&vout_end"
end
.endc
.end
