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
commit 1470dfe, in ngspice 45 with the SKY130 models. The bench named in each row is a
testbench of the channel's sign-off configuration. The source column reads as follows:

- **extracted**: the op-amp, bias and switches are their extracted layouts (Magic,
  capacitance only). The top level with its wire estimates, Ci, the reference array, the
  comparator and the SAR's standard cells are schematic.
- **schematic**: the block under test is a schematic netlist.
- **RTL**: the SAR's SystemVerilog in Icarus Verilog.

Where a row has mismatch samples, the typical column gives the range of the tt samples and
the minimum and maximum are taken over all samples.

| Parameter | Condition | Min | Typ | Max | Unit | Limit | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| Full-scale output, normalised to the corner's MIM density | 321.3 pF, trimmed code | 1.3808 | 1.3819 | 1.3819 | V | 1.34 to 1.42 | extracted | transfer |
| Transfer slope, normalised | 63.9 to 321.3 pF | 3.9970 | 3.9974 | 3.9974 | mV/pF | 3.88 to 4.12 | extracted | transfer |
| Transfer slope, raw | 63.9 to 321.3 pF | 3.5715 | 3.9974 | 4.5082 | mV/pF | reported | extracted | transfer |
| INL, endpoint line | 63.9 to 321.3 pF | 0.0017 | 0.0017 | 0.0046 | % of span | at most 0.2 | extracted | transfer |
| Residual after trim | 63.9 pF, 8 samples per corner | 0.2 | 3.3 to 8.5 | 8.5 | mV | at most 20 | extracted | trim |
| Untrimmed offset | 63.9 pF, code 16, 8 samples per corner | -29.9 | 3.2 to 5.2 | 42.8 | mV | reported | extracted | trim |
| Residual after an interrupted search | TRIM low for one period after the first decision | | 4.09 | | mV | at most 20 | extracted | trim |
| Settling error, end of reset | 321.3 pF | 0.00009 | 0.00023 | 0.00037 | % of step | at most 0.1 | extracted | settling |
| Settling error, end of integration | 321.3 pF | 0.0021 | 0.0023 | 0.0076 | % of step | at most 0.1 | extracted | settling |
| Phase margin, worst of reset and integration at 63.9 and 321.3 pF | | 77.7 | 82.3 | 83.1 | deg | at least 60 | extracted | loop |
| Rz times gm of the output stage | | 32.9 | 39.2 | 43.2 | | at least 1 | extracted | rz |
| Bias start-up after the supply ramp, worst of 1 and 100 us ramps | | 0.05 | 0.20 | 0.23 | us | at most 20 | extracted | startup |
| Output noise, 10 Hz to 22.4 kHz (see below) | 321.3 pF, .noise estimate | | 0.126 | | mV rms | at most 0.5 | extracted | noise |
| Supply current, VDDA plus VDDD | running at 50 kHz | | 0.845 | | mA | at most 1.2 | extracted | supply |
| Comparator offset, sigma of 30 samples | comparator alone | | 1.27 | | mV | reported | schematic | comp_offset |
| Op-amp DC gain, least over the output swing | VB to full scale plus 30 mV | 92.4 | 113.0 | 113.0 | dB | at least 80 (stretch) | extracted | gain_sweep |
| SAR bench failures and unknown outputs after reset | | | 0 and 0 | | | 0 | RTL | sar_tb |

Note these points about the table:

- The noise figure is an estimate from `.noise` with the integrator frozen in phi2 at full
  scale. ngspice has no periodic noise analysis, so no credit is taken for the reset.
- The noise sweep has 20 points a decade from 10 Hz, and its last point below 25 kHz is
  22.4 kHz, so the bench's figure leaves out 22.4 to 25 kHz. Extending the spectrum of the
  noise plot over that band with its last slope gives about 0.129 mV rms.
- The settling bench keeps each phase-end voltage to six significant digits before it takes
  the error, so its figures resolve about 0.0005 % of the step at the end of integration and
  0.00005 % at the end of reset. The 0.1 % limit is far above that.
- The comparator offset is measured on the comparator alone, not under the channel's
  conditions (see the open items).
- The benches run at ngspice's default tolerances. In one run of the transfer bench at tt
  with reltol 1e-4 (extracted, outside CI), every step's output rose by about 1.2 mV. The
  slope stayed at 3.9974 mV/pF, the full-scale output became 1.3831 V and the INL 0.0028 %.

The crossings outside CI (fast and hot at 1.62 V with cap low, slow and hot, fast and cold)
were run on the drawn blocks with the sources of commit d635849. That run ended SIGNOFF PASS,
and its worst INL was 0.0074 % at ff, 1.62 V, 85 C with cap low.

## Plots

The plots are generated files, drawn by `tools/datasheet_plots.py` from `signoff sim` runs of
the channel's configuration on the sources of commit d2714d2, whose circuits are those of
1470dfe. The settling and noise benches there also write their waveform and spectrum into the
run's folder. The op-amp, bias and switches are extracted, as in the table, and each run gave
the same figures as the CI run to the digits shown. The runs were:

    signoff sim signoff/channel.toml transfer settling noise --corner tt -j 2 --out build/work/plots/tt
    signoff sim signoff/channel.toml transfer settling --corner ss -j 2 --out build/work/plots/ss
    signoff sim signoff/channel.toml transfer settling --corner ff -j 2 --out build/work/plots/ff
    python3 tools/datasheet_plots.py build/work/plots/tt build/work/plots/ss build/work/plots/ff doc

| Plot | Bench and corners | Shows |
|---|---|---|
| [plot_transfer.png](plot_transfer.png) | transfer, tt, ss, ff | VOUT at the end of phi2 over the seven sensor steps, raw |
| [plot_inl.png](plot_inl.png) | transfer, tt, ss, ff | deviation from the endpoint line at each step |
| [plot_settling.png](plot_settling.png) | settling, tt, ss, ff | VOUT over the second period at 321.3 pF, and its error against the settled level of each phase |
| [plot_noise.png](plot_noise.png) | noise, tt | output noise density, 10 Hz to 22.4 kHz |

![Transfer](plot_transfer.png)

![INL](plot_inl.png)

![Settling](plot_settling.png)

![Output noise](plot_noise.png)

The settled level of each phase comes from the same run with phases five times longer. The
band of about 30 uV in the reset phase is ringing of ngspice's trapezoidal integration at the
bench's default tolerances. It alternates sign on every 20 ns step, and it is gone with Gear
integration or with reltol 1e-4.

## Layout

The op-amp, bias and switches are drawn, each by its own Magic script. The top level, Ci,
the reference array, the comparator and the SAR are not drawn yet, so we give no total area
for the macro. The areas below are the bounding boxes that the sign-off measured in the CI run
of 1470dfe.

| Cell | Area | Size | Picture |
|---|---|---|---|
| opamp | 52,249 um2 | 243.9 x 214.3 um | [layout_opamp.png](layout_opamp.png) |
| bias | 4,069 um2 | 106.7 x 38.2 um | [layout_bias.png](layout_bias.png) |
| switches | 4,368 um2 | 73.3 x 59.6 um | [layout_switches.png](layout_switches.png) |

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
above VB, so the residual is one-sided, from 0 to +1 code step (4.1 mV) plus the comparator's
offset.

## Model figures

These rows belong to the Python model of the channel, which is not built yet. They are left
open here and no figure is given.

| Parameter | Condition | Limit | Figure | Source |
|---|---|---|---|---|
| Model agreement with the transistors | output step at 321.3 pF | within 1 % | open | model |
| Trim yield, 1,000 Monte Carlo draws | residual within 20 mV | at least 99 % (stretch) | open | model |

## Open items

The items below stand in signoff/pending. We give no figure for the first three:

- The model's agreement with the transistors and its Monte Carlo trim yield (above).
- The SAR's OpenROAD flow (routing violations, setup and hold slack) and the SAR's area.
- The comparator's offset under the channel's conditions, with its strobe from the switches,
  VOUT from the op-amp and VB through its source. Only the comparator alone has been measured.
- At ff and -40 C the bias draws 25.5 uA (extracted, startup bench), under the plan's budget
  of 30 to 50 uA. This is a budget of the plan, not a limit of the specification.
