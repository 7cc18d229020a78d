Op-amp loop gain in the channel, phases frozen, Tian probe at the op-amp output
.include board.spice
.include sensor.spice
.include dc_path.spice
.include ../cells/channel.spice
.include mim_scale.spice
.include cancel_code.spice

.param csens=321.3p inreset=1
.param clk_hi={inreset*vsupd} clk_lo={inreset*vsupd}
.csparam frozen_reset={inreset}
.option gmin=1e-15

xchan vdda vddd 0 clk rst_n trim fuse0 fuse1 fuse2 fuse3 fuse4 code0 code1 code2 code3 code4 done
+ vb vexh vexl vrh vrl sdrv sin vout opout channel_core_fused

* probe between the op-amp output and VOUT
vprobe vout opout dc 0 ac 1
iinj 0 opout dc 0 ac 0

.control
set num_threads=1

* LEVELS
* In reset the follower holds VOUT at VB. Frozen in integration, the loop is also
* taken at the corner's full scale of 321.3 pF with the cancelling code.
* Levels travel in set variables because every analysis opens a new plot.
let fs_level = vb_level + 1.0296/k_plate
set fs_value = "$&fs_level"
set base_value = "$&vb_level"
set reset_value = "$&frozen_reset"
foreach level_value $base_value $fs_value
  if ($level_value = $base_value) | ($reset_value = 0)
    alterparam vlevel=$level_value
    reset
    op
    let off_level = abs(v(vout) - $level_value)
    print off_level
    if off_level < 0.05

      * voltage and current injection
      ac dec 20 100 200meg
      let tv = -v(opout)/v(vout)
      set voltage_plot = $curplot
      alter vprobe ac = 0
      alter iinj ac = 1
      ac dec 20 100 200meg
      let returned = -i(vprobe)
      let ti = (1 - returned)/returned
      let tloop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
      let tloop_mag = mag(tloop)
      let tloop_phase = cph(tloop)*180/pi
      meas ac f_unity when tloop_mag=1 fall=1
      meas ac phase_unity find tloop_phase at=f_unity
      let pm_deg = 180 + phase_unity
      print f_unity pm_deg
    else
      echo "VOUT sits off its level, so no loop figure is printed"
    end
  end
end
.endc
.end
