* Op-amp gain against output level, fed by the bias and loaded by the integrator
.include ../benches/mim_scale.spice
.include ../benches/dc_path.spice
.include ../benches/sensor.spice

* SUPPLY AND REFERENCES
vdda_src vdda_in 0 {vdd}
rdda vdda_in vdda 0.2
vb_src vb_in 0 {vb}
rvb vb_in vb 50
vexl_src vexl_in 0 {vb}
rvexl vexl_in sdrv 50

* AMPLIFIER
xbias vdda 0 iopa bias
xopa vb sin vout iopa vdda 0 opamp
cw_iopa iopa 0 20f

* INTEGRATOR LOAD
xci sin vout 0 ci
xsensor sdrv sin 0 sensor
cw_vout vout 0 2.3p

.control
set num_threads=1

* REPLICA CAPACITANCES
let unit_pf = k_unit*c_unit_ref*1e12
let plate_pf = k_plate*c_plate_ref*1e12
echo "unit_pf = $&unit_pf"
echo "plate_pf = $&plate_pf"

* LEVELS
* From 100 mV under VB, which the trim search's trial codes reach, to the corner's full scale
* plus 30 mV. Levels travel in set variables because every analysis opens a new plot. The DC
* path's source is altered in place, because a reset reads the models again.
let top_level = vb_level + 1.0296/k_plate + 0.03
let bottom_level = vb_level - 0.1
set top = "$&top_level"
set bottom = "$&bottom_level"
set steps = 8

* The AC drive enters through the DC path's source, so INP stays still and no common-mode
* gain mixes into the figure.
alter vdc_ref ac = 1
set k = 0
set missed = 0
while $k <= $steps
  let level = $bottom + $k*($top - $bottom)/$steps
  set level_value = "$&level"
  let reference = 2*vb_level - $level_value
  alter vdc_ref dc = $&reference
  op
  let out_now = v(vout)
  let off_level = abs(out_now - $level_value)
  if off_level > 0.05
    set missed = 1
  end
  set out_value = "$&out_now"
  ac lin 1 0.01 0.01
  let gain = mag(v(vout)/(v(vb) - v(sin)))
  echo "gain_level_$k = $out_value"
  echo "gain_$k = $&gain"
  let next = $k + 1
  set k = "$&next"
end
if $missed = 1
  echo "error: OUT missed a level of the gain sweep"
end
.endc
