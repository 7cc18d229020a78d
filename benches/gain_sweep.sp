opamp DC gain against output level
.include mim_scale.spice

.param ibias=10u
.param level=0.35

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdda 1
vbase base_src 0 {vb}
rinp base_src inp 50
vdrive drive_src 0 dc {vb} ac 1
rdrive drive_src drive 50
vlevel level_src 0 {2*vb-level}

* AMPLIFIER
* The 1 Tohm pair holds OUT at the level at DC, and the 1 F capacitor makes INN the AC input.
ibias ibias 0 {ibias}
xdut inp inn out ibias vdda 0 opamp
rdc_out out inn 1e12
rdc_ref inn level_src 1e12
cdrive drive inn 1

* INTEGRATION LOAD
cint out inn 25p
cwire out 0 1p

.control
set num_threads=1

* TOP OF THE SWEEP
* Full scale of the corner from the plate's MIM scale, plus 30 mV.
let top_level = vb_level + 1.0296/k_plate + 0.03

* LEVEL SWEEP
* Set variables carry the sweep because each analysis opens a new plot.
set top = "$&top_level"
set base = "$&vb_level"
set steps = 12
set k = 0
set gain_min = 1000
set gain_top = 0
set settled = 1
while $k <= $steps
  let lev = $base + $k*($top - $base)/$steps
  set lev = "$&lev"
  alterparam level = $lev
  reset
  op
  let out_now = v(out)
  set out_now = "$&out_now"
  let off_level = abs(out_now - $lev)
  if off_level > 0.05
    set settled = 0
  end
  ac lin 1 0.01 0.01
  let gain = db(v(out)/(v(inp) - v(inn)))
  set gain_now = "$&gain"
  echo "level $lev V, OUT $out_now V, gain $gain_now dB"
  if $gain_now < $gain_min
    set gain_min = $gain_now
  end
  set gain_top = $gain_now
  let next = $k + 1
  set k = "$&next"
end

* Figures are printed only when OUT reached every level.
if $settled = 1
  echo "gain_min_db = $gain_min"
  echo "gain_top_db = $gain_top"
  echo "vtop_v = $top"
else
  echo "OUT missed a level, so no gain figure is printed"
end
.endc

.end
