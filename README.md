# hoyden-gauge

hoyden-gauge is a capacitive liquid-level sensing channel, an analog hard macro for a SKY130
microcontroller. It reads an off-chip interdigitated sensor from 63.9 pF in air to 321.3 pF
submerged at 4 mV/pF. A switched-capacitor charge amplifier integrates the difference between
the sensor's charge and that of a trimmed reference capacitor on a 25 pF MIM feedback
capacitor. The reference is set at test by a five-decision SAR search, and the code is then
held through fuse pins.

Every 50 kHz period the integrator is reset, then the sensor drive falls by 0.1 V while the
selected reference bits rise by 1.0 V:

    VOUT = VB + (0.1 V * Cs - 1.0 V * Cref) / Ci,   Cref = 4.8 pF + code * 0.1 pF

Stepping the reference by 1.0 V keeps the array ten times smaller than the sensor range it
cancels. At 321.3 pF and code 16 the output is 1.38 V.

## Block diagram

```
 VEXH VEXL        +--------- Ci 25 pF (five 5 pF MIM plates) ---+
    |  |          |                                              |
  [switches]--SDRV--||Cs (off-chip)--SIN--+--INN-[opamp]--+------+--VOUT--+--> VOUT
    |   phi1/phi2 |                        |  INP=VB       |               |
    |   reset TG  +-----------------------(reset TG: INN to VOUT)         |
    |                                      |                              |
  [refarray]--- bottom plates (VRL/VRH) ---+ top plates on INN            |
    ^ code[4:0]                                                           |
    |                                 [comparator] <-- VOUT, VB ----------+
  [sar] <-- decision, CLK, TRIM, RST_N, FUSE[4:0]; --> CODE[4:0], DONE
  [bias] --> opamp (beta multiplier on res_high_po, static start-up)
```

| Cell | File | Contents |
|---|---|---|
| opamp | cells/opamp.spice | Folded-cascode PMOS-input first stage, NMOS common-source second stage, Miller Cc with a res_high_po nulling resistor |
| bias | cells/bias.spice | Beta multiplier on res_high_po with a start-up that turns itself off |
| switches | cells/switches.spice | Non-overlap clock generator, reset and sensor-drive transmission gates, comparator strobe, reference plate drivers |
| refarray | cells/refarray.spice | 4.8 pF fixed plus five binary bits of 0.1 pF MIM units (typed out by cells/refarray.py) |
| comparator | cells/comparator.spice | StrongARM latch with a PMOS input pair and an SR output latch |
| sar | rtl/sar.sv | Five-decision search, synthesised by Yosys to sky130_fd_sc_hd into build/sar/sar.spice |

The top level, cells/channel.spice, holds Ci and the estimated wire loads. It is not a listed
cell, so the benches include it.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDDA, VDDD | supply | 1.62 to 1.98 V | analog and logic supplies |
| VSS | ground | 0 V | |
| CLK | in | VDDD | 50 kHz clock, high in reset |
| RST_N | in | VDDD | restarts the search |
| TRIM | in | VDDD | 1 runs the search, 0 takes the code from FUSE |
| FUSE[4:0] | in | VDDD | programmed code |
| CODE[4:0], DONE | out | VDDD | search result for fuse programming |
| VB | in | 0.35 V | baseline and comparator reference |
| VEXH, VEXL | in | 0.45 V, 0.35 V | sensor drive levels |
| VRH, VRL | in | 1.35 V, 0.35 V | reference step levels |
| SDRV, SIN | out, in | | sensor drive and sense plates |
| VOUT | out | 0.35 to 1.56 V | output, sampled at the end of phi2 |

## Results

All figures below come from the schematic (transistor level, with junction areas and
estimated wire loads) in ngspice 45 with the SKY130 models. Nothing is drawn or extracted
yet. Every figure is from the sign-off run that `.ci/run` made on a clean clone of commit
2b99b9c, with the bench named in the last column. Where a row has mismatch samples, the
worst of them is given.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function (vout_fs_norm_v) | 1.34 to 1.42 V | 1.3824 | 1.3813 | 1.3819 | transfer |
| slope (normalised) | 3.88 to 4.12 mV/pF | 3.9998 | 3.9997 | 3.9995 | transfer |
| slope, raw | reported | 3.9998 | 4.5112 | 3.5734 | transfer |
| inl | at most 0.2 % | 0.0020 | 0.0019 | 0.0041 | transfer |
| residual, 8 samples | at most 20 mV | 8.21 | 3.02 | 7.71 | trim |
| untrimmed (code 16), 8 samples | reported | 1.9 to 4.2 | 39.7 to 42.1 | -31.5 to -29.1 | trim |
| settle_reset | at most 0.1 % | 0.00004 | 0.00008 | 0.0001 | settling |
| settle_integrate | at most 0.1 % | 0.0020 | 0.0005 | 0.0048 | settling |
| phase_margin, worst of four cases | at least 60 deg | 87.1 | 83.3 | 87.3 | loop |
| rz_gm2 | at least 1 | 39.5 | 33.7 | 44.1 | rz |
| startup, worst ramp | at most 20 us | 0.03 | 0.18 | 0.04 | startup |
| noise | at most 0.5 mV rms | 0.126 | | | noise |
| supply_current | at most 1.2 mA | 0.868 | | | supply |
| comparator_offset, sigma of 30 | reported (budget 4 mV) | 1.27 | | | comp_offset |
| opamp_gain (own stretch row) | at least 80 dB | 110.4 | 90.1 | 103.5 | gain_sweep |
| logic_bench, failures | 0 | 0 | | | sar_tb |
| logic_reset, unknown outputs | 0 | 0 | | | sar_tb |

Both planted faults were caught in the same run. With the start-up pull-down removed the
start-up bench prints no time at tt and ss. With Ci drawn 10 % large the normalised slope at
tt falls to 3.635 mV/pF (a `signoff sim` run of transfer on a patched copy).

The noise figure is an estimate from `.noise` with the integrator frozen in phi2 and no
credit for the reset, because ngspice has no periodic noise analysis. The comparator decides
in at most 6.7 ns at ss (a block deck outside the sign-off), against 10 ns.

## Bench times

One whole-channel clock period takes about 10 s of wall time at tt on one thread, so a
transfer run (14 periods) takes 2.5 to 3.7 minutes. CI prints each bench's wall time, read
from the run folders by tools/bench_times.py.

The table gives the wall times that `.ci/run` printed on a clean clone of commit 2b99b9c,
on 8 cores with one ngspice thread a run:

| Bench | Runs | Total s | Longest run s |
|---|---|---|---|
| trim | 24 (8 samples at 3 corners) | 3787 | 176 |
| transfer | 3 | 505 | 177 |
| settling | 3 | 188 | 68 |
| loop | 12 | 184 | 36 |
| comp_offset | 30 | 103 | 4 |
| rz | 3 | 32 | 17 |
| supply | 1 | 29 | 29 |
| noise | 1 | 17 | 17 |
| startup | 6 | 7 | 1 |
| gain_sweep | 3 | 2 | 1 |
| sar_tb | 1 | under 1 | under 1 |

The sign-off took 756 s, of which the planted faults took 133 s, and the whole CI job took
16 minutes against an aim of 30. The trim row's 24 runs are most of the CPU time.

## Use

Two commands set up the tools and run the main job, the transfer bench at tt, followed by
the project's own tests:

    make setup
    make check

`make signoff` runs the whole sign-off. The project needs `signoff`, its sign-off command,
on the PATH together with ngspice, Yosys and Icarus Verilog. Only a run whose last line is
SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failed item stands in
signoff/pending, which CI prints.

| Target | What it does |
|---|---|
| `make all` | builds the SAR netlist and the gm/ID tables |
| `make check` | transfer bench at tt, then the tests under tests/ |
| `make signoff` | `signoff run signoff/channel.toml` over every corner |
| `make sar-tb` | the self-checking SAR bench in Icarus |
| `make crossings` | the crossings outside CI (crossings/crossings.toml) |
| `make pending` | prints signoff/pending |

## Documents

- doc/design_review.rst holds the review of the plan, with the test or run that covers each
  finding.
- doc/failures.md holds each design failure met so far, with its cause and fix.
