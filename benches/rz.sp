Nulling resistor against the second stage, op-amp output held by a large capacitor
.include board.spice
.include sensor.spice
.include dc_path.spice
.include ../cells/channel.spice

.param csens=321.3p clk_hi=0 clk_lo=0
.csparam vb_level={vb}
.option gmin=1e-15

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout opout channel_core_fused

* output current meter and hold
vmeter opout vout dc 0
chold vout 0 1

.control
set num_threads=1

op
let off_level = abs(v(vout) - vb_level)
print off_level
if off_level < 0.05

  * i_out/v(gate) is -gm6 low down and gains 1/(Rz + 1/sCc) once Cc conducts
  alter vb_src ac = 1
  ac lin 1 1k 1k
  let y_low = i(vmeter)/v(xchan.xan.xopa.stage1)
  set low_plot = $curplot
  ac lin 1 20meg 20meg
  let y_high = i(vmeter)/v(xchan.xan.xopa.stage1)
  let y_comp = y_high - {$low_plot}.y_low
  let rz_ohm = real(1/y_comp)
  let gm6_ms = 1000*abs(real({$low_plot}.y_low))
  let rz_gm2 = rz_ohm*gm6_ms/1000
  print gm6_ms rz_ohm rz_gm2
else
  echo "VOUT sits off its level, so no rz figure is printed"
end
.endc
.end
