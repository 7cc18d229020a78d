# hoyden-gauge datasheet

hoyden-gauge is a capacitive liquid-level sensing channel, built as an analog hard macro on
SKY130 (sky130A, 1.8 V core devices). It reads an off-chip interdigitated sensor from 63.9 pF
in air to 321.3 pF submerged, at 4 mV/pF. A switched-capacitor charge amplifier integrates the
difference between the sensor's charge and that of a reference capacitor on a 25 pF MIM
feedback capacitor (Ci). The reference is trimmed once per die by a five-decision SAR search,
and the code is then held through the FUSE pins.

Every 50 kHz clock period the integrator is reset with CLK high (phi1), then the sensor drive
falls by 0.1 V while the selected reference bits rise by 1.0 V (phi2). The output is valid at
the end of phi2:

    VOUT = VB + (0.1 V * Cs - 1.0 V * Cref) / Ci,   Cref = 4.8 pF + code * 0.1 pF

One code step is 1 pF of sensor, or 4 mV at the output. At 321.3 pF and code 16 the output is
1.38 V.

## Block diagram

```
 VEXH VEXL        +--------- Ci 25 pF (five 5 pF MIM plates) ---+
    |  |          |                                              |
  [switches]--SDRV--||Cs (off-chip)--SIN--+--INN-[opamp]--+------+--VOUT--+--> VOUT
    |   phi1/phi2 |                        |  INP=VB       |               |
    |   reset     +-----------------(reset NMOS: INN to VOUT)             |
    |                                      |                              |
  [refarray]--- bottom plates (VRL/VRH) ---+ top plates on INN            |
    ^ code[4:0]                                                           |
    |                                 [comparator] <-- VOUT, VB ----------+
  [sar] <-- decision, CLK, TRIM, RST_N, FUSE[4:0]; --> CODE[4:0], DONE
  [bias] --> opamp (beta multiplier on res_high_po, static start-up)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VDDD | supply | 1.62 to 1.98 V | analog and logic supplies, at the same level |
| VSS | ground | 0 V | single ground and substrate |
| CLK | in | VDDD | 50 kHz clock, 50 % duty, high in reset |
| RST_N | in | VDDD | low restarts the search |
| TRIM | in | VDDD | high runs the search, low takes the code from FUSE[4:0] |
| FUSE[4:0] | in | VDDD | programmed code |
| CODE[4:0] | out | VDDD | search result, for fuse programming |
| DONE | out | VDDD | high after the fifth decision, falls with TRIM |
| VB | in | 0.35 V | baseline, op-amp reference and comparator threshold |
| VEXH, VEXL | in | 0.45 V, 0.35 V | sensor drive levels |
| VRH, VRL | in | 1.35 V, 0.35 V | reference step levels |
| SDRV | out | VEXL to VEXH | sensor drive plate |
| SIN | in | VB | sensor sense plate, virtual ground |
| VOUT | out | 0.35 to 1.56 V | output, sampled at the end of phi2 |

TRIM and the release of RST_N are synchronised by two flip-flops on the falling edge of CLK.

## Operating conditions and corners

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, VDDA = VDDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Clock | | 50 | | kHz |
| Sensor capacitance Cs | 63.9 | | 321.3 | pF |

The characteristics below are given at three corners:

| Corner | Process | Supply | Temperature | Resistors and MIM |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| ss | ss | 1.62 V | -40 C | low |
| ff | ff | 1.98 V | 85 C | high |

## Electrical characteristics

We take every figure in this table from the CI run (`bash .ci/run`) on a clean clone of
commit 86e2db1, in ngspice 45 with the SKY130 models. The bench named in each row is a
testbench of the channel's sign-off configuration. The source column reads as follows:

- **extracted**: the op-amp, bias and switches are their extracted layouts (Magic,
  capacitance only), and the SAR's standard cells are extracted from the kit's layouts. The
  top level with its wire estimates, Ci, the reference array and the comparator are
  schematic.
- **model**: the Python model of the channel (model/channel.py), fed by block simulations on
  the same netlists at the same corner.
- **RTL**: the SAR's SystemVerilog in Icarus Verilog.

Where a row has mismatch samples, the typical column gives the range of the tt samples and
the minimum and maximum are taken over all samples.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Full-scale output, normalised to the corner's MIM density | 321.3 pF, trimmed code | 1.3808 | 1.3819 | 1.3819 | V | 1.34 to 1.42 | extracted | transfer |
| Transfer slope, normalised | 63.9 to 321.3 pF | 3.9970 | 3.9974 | 3.9974 | mV/pF | 3.88 to 4.12 | extracted | transfer |
| Transfer slope, raw | 63.9 to 321.3 pF | 3.5715 | 3.9974 | 4.5082 | mV/pF | reported | extracted | transfer |
| INL, endpoint line | 63.9 to 321.3 pF | 0.0024 | 0.0024 | 0.0052 | % of span | at most 0.2 | extracted | transfer |
| Residual after trim | 63.9 pF, 8 samples per corner | 0.2 | 3.2 to 8.5 | 8.5 | mV | at most 20 | extracted | trim |
| Untrimmed offset | 63.9 pF, code 16, 8 samples per corner | -29.9 | 3.2 to 5.2 | 42.7 | mV | reported | extracted | trim |
| Residual after an interrupted search | TRIM low for one period after the first decision | | 4.06 | | mV | at most 20 | extracted | trim |
| Settling error, end of reset | 321.3 pF | 0.00006 | 0.00018 | 0.00036 | % of step | at most 0.1 | extracted | settling |
| Settling error, end of integration | 321.3 pF | 0.0021 | 0.0028 | 0.0074 | % of step | at most 0.1 | extracted | settling |
| Phase margin, worst of reset and integration at 63.9 and 321.3 pF | | 77.7 | 82.3 | 83.1 | deg | at least 60 | extracted | loop |
| Rz times gm of the output stage | | 32.9 | 39.2 | 43.2 | | at least 1 | extracted | rz |
| Bias start-up after the supply ramp, worst of 1 and 100 us ramps | | 0.05 | 0.20 | 0.23 | us | at most 20 | extracted | startup |
| Output noise, 10 Hz to 25 kHz | 321.3 pF, .noise estimate | | 0.129 | | mV rms | at most 0.5 | extracted | noise |
| Supply current, VDDA plus VDDD | running at 50 kHz | | 0.845 | | mA | at most 1.2 | extracted | supply |
| Comparator trip point in the channel, sigma of 30 samples | VOUT - VB at the strobe, mean 2.37 mV | | 1.40 | | mV | reported | extracted | comp_offset |
| Op-amp DC gain, least over the output swing | VB to full scale plus 30 mV | 92.4 | 113.0 | 113.0 | dB | at least 80 (stretch) | extracted | gain_sweep |
| Model against transistors, output step | 321.3 pF | 0.0024 | 0.0024 | 0.022 | % of step | at most 1 | model | model |
| Trim yield, 1,000 Monte Carlo draws | residual within 20 mV | | 100 | | % | at least 99 (stretch) | model | mc |
| SAR bench failures and unknown outputs after reset | | | 0 and 0 | | | 0 | RTL | sar_tb |
| SAR routing violations, worst setup and hold slack | stock flow, slow and fast corners, 5 % derate | | 0, 6.01 ns, 0.21 ns | | | 0, at least 0, at least 0 | flow | flow |

Note these points about the table:

- The noise figure is an estimate from `.noise` with the integrator frozen in phi2 at full
  scale, 10 Hz to 25.1 kHz. ngspice has no periodic noise analysis, so no credit is taken for
  the reset.
- The comparator's trip point is measured inside the channel's analog blocks, where the
  strobe's kickback lifts VB (fed through the board's 50 ohm) more than VOUT, so its mean is
  2.37 mV above VB. A figure is good to about 0.6 mV, because the trip point depends on the
  bisection's path by that much.
- The Monte Carlo draws the comparator's trip point (mean 2.37 mV, sigma 1.40 mV), the
  op-amp's offset (sigma 0.85 mV), the injection's spread and each MIM unit from the kit's
  mismatch figure, then trims each channel. Its residuals had a mean of 4.36 mV and a worst
  of 10.35 mV.
- The benches run at ngspice's default tolerances. In one run of the transfer bench at tt
  with reltol 1e-4 (extracted, outside CI), every step's output rose by about 1.2 mV. The
  slope stayed at 3.9974 mV/pF, the full-scale output became 1.3831 V and the INL 0.0028 %.

The crossings outside CI (fast and hot at 1.62 V with cap low, slow and hot, fast and cold)
were run on the drawn blocks with the sources of commit d635849. That run ended SIGNOFF PASS,
and its worst INL was 0.0074 % at ff, 1.62 V, 85 C with cap low.

## Plots

The plots are generated files, drawn by `tools/datasheet_plots.py` (`make datasheet-plots`)
from the runs that the CI run of commit 86e2db1 left in its clean clone under
build/signoff/channel/spec, with the op-amp, bias, switches and the SAR's standard cells
extracted, as in the table. Each PNG names the run folders it came from in its metadata.

| Plot | Bench and corners | Shows |
|---|---|---|
| [plot_transfer.png](plot_transfer.png) | transfer, tt, ss, ff | VOUT at the end of phi2 over the seven sensor steps, raw |
| [plot_inl.png](plot_inl.png) | transfer, tt, ss, ff | deviation from the endpoint line at each step |
| [plot_settling.png](plot_settling.png) | settling, tt, ss, ff | VOUT over the second period at 321.3 pF, and its error against the settled level of each phase |
| [plot_noise.png](plot_noise.png) | noise, tt | output noise density, 10 Hz to 25.1 kHz |
| [plot_timing.png](plot_timing.png) | trim, tt, first sample | CLK, the comparator's strobe, phi1 and phi2 around the first decision |

![Transfer](plot_transfer.png)

![INL](plot_inl.png)

![Settling](plot_settling.png)

![Output noise](plot_noise.png)

![Timing](plot_timing.png)

The settled level of each phase comes from the same run with phases five times longer. The
band of about 30 uV in the reset phase is ringing of ngspice's trapezoidal integration at the
bench's default tolerances. It alternates sign on every 20 ns step, and it is gone with Gear
integration or with reltol 1e-4. The timing plot shows the strobe rising with CLK, phi2
falling about 45 ns later and phi1 rising about 25 ns after that, so VOUT is held while the
comparator decides.

## Layout

The op-amp, bias and switches are drawn, each by its own Magic script. The top level, Ci,
the reference array and the comparator are not drawn yet, so we give no total area for the
macro. The areas below are the bounding boxes that the sign-off measured in the CI run of
86e2db1, and the SAR's core area after the stock OpenROAD flow in the same run (its cells
take 805 um2 of it after global routing).

| Cell | Area | Size | Picture |
|---|---|---|---|
| opamp | 52,249 um2 | 243.9 x 214.3 um | [layout_opamp.png](layout_opamp.png) |
| bias | 4,069 um2 | 106.7 x 38.2 um | [layout_bias.png](layout_bias.png) |
| switches | 4,368 um2 | 73.3 x 59.6 um | [layout_switches.png](layout_switches.png) |
| sar (logic, core area) | 1,350 um2 | | |

![opamp](layout_opamp.png)

![bias](layout_bias.png)

![switches](layout_switches.png)

## Production trim

We trim each die once at 27 C and nominal supply (VDDA = VDDD = 1.8 V), with the 50 kHz clock
running, the reference pins at their levels, and the sensor's baseline of 63.9 pF (the sensor
in air) between SDRV and SIN. The sequence is:

1. Drive RST_N low, then high.
2. Drive TRIM high.
3. Wait for DONE. It rises about eight clock periods (160 us) after TRIM, two of which pass
   in the TRIM synchroniser.
4. Read CODE[4:0].
5. Program FUSE[4:0] with that code.
6. Drive TRIM low. DONE falls two falling clock edges later.

With TRIM low the reference array takes its code from FUSE[4:0], and that code is held across
supply and temperature. TRIM and RST_N must stay high until DONE rises, because a search that
either of them interrupts starts again from the MSB. The search keeps a bit while VOUT is
above VB plus the comparator's trip point, so the residual is one-sided, from 0 to +1 code
step (4.1 mV) above the trip point. In the model's Monte Carlo of 1,000 trimmed channels at
tt, every residual was within the 20 mV limit (worst 10.35 mV).

## Open items

signoff/pending holds one item, a budget of the plan rather than a limit of the
specification: at ff and -40 C the bias draws 25.5 uA (extracted, startup bench), under the
plan's 30 to 50 uA. The comparator's dependence on the bisection's path (about 0.6 mV) has no
cause found yet.
