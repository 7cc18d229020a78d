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
    |   reset     +-----------------(reset NMOS: INN to VOUT)             |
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
| bias | cells/bias.spice | Constant-gm beta multiplier on res_high_po with a start-up that turns itself off, 10 uA out |
| switches | cells/switches.spice | Non-overlap clock generator, reset NMOS switch, sensor-drive transmission gates, comparator strobe |
| refarray | cells/refarray.spice | 4.8 pF fixed plus five binary bits of 0.1 pF MIM units (typed out by cells/refarray.py) |
| comparator | cells/comparator.spice | StrongARM latch with a PMOS input pair and an SR output latch |
| sar | rtl/sar.sv | TRIM synchroniser and five-decision search, synthesised by Yosys to sky130_fd_sc_hd into build/sar/sar.spice |

The top level, cells/channel.spice, holds Ci and the estimated wire loads. It is not a listed
cell, so the benches include it. Its subcircuit channel_analog holds every analog block and Ci,
channel_core adds the SAR, and channel ties the op-amp's output to VOUT. The channel's
configuration simulates the SAR's standard cells extracted from the kit's layouts, so the
logic carries its junctions and wiring like the drawn blocks.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDDA, VDDD | supply | 1.62 to 1.98 V | analog and logic supplies |
| VSS | ground | 0 V | |
| CLK | in | VDDD | 50 kHz clock, high in reset |
| RST_N | in | VDDD | restarts the search |
| TRIM | in | VDDD | 1 runs the search, 0 takes the code from FUSE; synchronised on two falling edges |
| FUSE[4:0] | in | VDDD | programmed code |
| CODE[4:0], DONE | out | VDDD | search result for fuse programming; DONE falls with TRIM |
| VB | in | 0.35 V | baseline and comparator reference |
| VEXH, VEXL | in | 0.45 V, 0.35 V | sensor drive levels |
| VRH, VRL | in | 1.35 V, 0.35 V | reference step levels |
| SDRV, SIN | out, in | | sensor drive and sense plates |
| VOUT | out | 0.35 to 1.56 V | output, sampled at the end of phi2 |

## Trim search

TRIM and the release of RST_N pass two flip-flops on the falling edge before the search sees
them. A search sets the MSB on the third falling edge after RST_N is released or TRIM rises,
keeps or clears one bit on each of the next five falling edges, and raises DONE after the
fifth decision, eight periods in all. A low TRIM clears the search register, so a search that
TRIM or RST_N interrupted starts again from the MSB and never ends on a decision taken from a
period integrated with the FUSE code. DONE and the array's code select follow the
synchronised TRIM, so DONE falls two falling edges after TRIM.

## Model

model/channel.py is the channel's behavioural model. It builds one period's output step from
the charge equation, then adds the finite gain along the output swing (integrated over the
step, with the feedback factor of the input node), slewing and the loop's exponential in
both phases, the op-amp's offset and the reset switch's injection. It runs the trim search
with the comparator's offset, one-sided as the logic is, and scales the output noise from
`.noise` by the noise gain. Every parameter is printed by one of its block decks:

| Deck | Blocks | Parameters |
|---|---|---|
| model/gain.spice | op-amp, bias; MIM replicas | gain at nine output levels, unit and plate capacitance, VB |
| model/slew.spice | op-amp, bias | rising and falling slew rate as a follower |
| model/loop.spice | analog channel, phases frozen | feedback capacitance with the layout's coupling, feedback factor, loop unity-gain frequency in reset and in integration, `.noise` |
| model/injection.spice | analog channel, clocked | op-amp offset, reset injection, phase delays |
| model/step.spice | whole channel | the transistor step at 321.3 pF with the code that cancels 63.9 pF |

The `model` bench runs the five decks at its corner through the sign-off's header and
netlist and prints step_error_pct, the model's step against the transistors' as a share of
the step (VOUT at the end of phi2 minus VB). The `mc` bench runs the first four at tt and draws
1,000 channels with a fixed seed. Each draw takes the comparator's trip point (mean 2.37 mV,
sigma 1.40 mV, from `comp_offset` over 30 samples at tt on commit f356369), the op-amp's
offset (sigma 0.848 mV) and the injection's spread (0.003 mV) from 30 mismatch samples of
the injection deck at tt, and each MIM unit and plate from the kit's mismatch figure for
cap_mim_m3_1 (a sigma of 2.8 % divided by the side in um), then trims and reads the residual at 63.9 pF.
`make check` runs the model's tests (tests/test_model.py).

## Comparator in the channel

The comparator's strobe kicks both of its inputs. VB, fed through the board's 50 ohm, rises
about 14 mV in the first 0.2 ns of a decision and VOUT, held by Ci, about 5 mV, so with no
mismatch the comparator trips at VOUT 1.9 to 2.5 mV above VB, where it trips at 0.00 mV alone.
`comp_offset` therefore measures the trip point inside channel_analog, with VOUT from the
op-amp, VB through the board's source and the strobe from the switches. It bisects in one run,
seven strobes a period apart, by moving VEXL in each reset phase, and reads VOUT - VB 10 ns
before each strobe. The SAR is left out of that bench, with the code from the fuse sources
and DEC loaded by five gates, because the SAR's cells triple a channel run's time. With no
mismatch it agrees with the whole channel within 0.001 mV. The trip point depends on the
bisection's path by up to 0.6 mV (with no mismatch at tt, 2.45 mV from the bench's +-5 mV
start and 1.87 mV from a +-12 mV start), a memory of earlier strobes whose cause was not found
(doc/failures.md).
benches/comparator_dev.sp keeps the comparator's own deck, with its decision time.

## Logic flow

flow/run.py takes rtl/sar.sv through the stock OpenROAD flow on sky130hd (`make flow`, and
the sign-off's `flow` bench). It times the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C,
1.95 V) libraries together with a 5 % derate, repairs hold to 0.1 ns, and prints the routing
violations, the worst setup and hold slack of the two corners, and the core area. The
constraints (flow/sar.sdc) time DEC from CLK rising (the comparator decides within 10 ns), let
CODE and DONE settle within 10 ns of CLK falling (phi2 gates the array's bits), bound TRIM and
RST_N into the synchroniser without hold checks, and take FUSE as static. The flow
synthesises its own netlist from the same RTL, so its slack belongs to that netlist, not to
the one that rtl/sar.tcl writes for the channel.

## Layout

The op-amp, bias and switches are drawn by one Magic script each under layout/ (`make
layout` writes build/layout/CELL.gds, which is not committed). Each script places Magic's
sky130 device generators and spells out its wiring, and prints the order of its matched
groups. The pictures in doc/ are made by `make layout-png` (tools/layout_png.py).

| Cell | Area | Matched groups, left to right (D dummy) | Picture |
|---|---|---|---|
| opamp | 52,249 um2 (243.9 x 214.3 um) | input pair D A B B A D over D B A A B D; sinks, NMOS cascodes, PMOS cascodes and mirror each D A B B A D; M6 and M7 one row each; Cc eight 25 um MIM units | doc/layout_opamp.png |
| bias | 4,069 um2 (106.7 x 38.2 um) | NMOS row D B B B C B B A B A B A B B C B B B D (A reference, B degenerated, C output), PMOS pair D A B B A D | doc/layout_bias.png |
| switches | 4,368 um2 (73.3 x 59.6 um) | clock generator as one row of inverters and NORs, RC delays below it, reset and drive switches at the pin end | doc/layout_switches.png |

Each cell has a configuration of its own (signoff/opamp.toml, bias.toml, switches.toml) that
holds DRC in the kit's KLayout deck and in Magic, LVS, capacitance extraction, and one row on
the block alone on its extracted netlist: `opamp_loop` (phase margin with the channel's loads
and feedback), `startup`, and `switch_settle` (the switches alone at 50 kHz with the
channel's loads). In signoff/channel.toml the same three cells have their layout keys, so
every channel bench simulates the extracted op-amp, bias and switches together, with the SAR's
standard cells extracted from the kit's own layouts. The top level, Ci, the reference array
and the comparator stay schematic, with the top level's wire estimates in cells/channel.spice.

## Results

Every figure below is from the CI run (`bash .ci/run`) on a clean clone of commit 86e2db1,
in ngspice 45 with the SKY130 models. In the channel's rows the op-amp, bias and switches are
their extracted layouts (Magic, capacitance only) and so are the SAR's standard cells (from
the kit's layouts), while the top level with its wire estimates, Ci, the reference array and
the comparator are schematic. The model's rows come from the model, fed by its block decks on
the same netlists. Where a row has mismatch samples, the range or the worst of them is given.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function (vout_fs_norm_v) | 1.34 to 1.42 V | 1.3819 | 1.3808 | 1.3816 | transfer |
| slope (normalised) | 3.88 to 4.12 mV/pF | 3.9974 | 3.9970 | 3.9974 | transfer |
| slope, raw | reported | 3.9974 | 4.5082 | 3.5715 | transfer |
| inl | at most 0.2 % | 0.0024 | 0.0026 | 0.0052 | transfer |
| residual, 8 samples | at most 20 mV | 3.2 to 8.5 | 0.2 to 7.0 | 4.5 to 8.4 | trim |
| untrimmed (code 16), 8 samples | reported | 3.2 to 5.2 | 40.8 to 42.7 | -29.9 to -28.0 | trim |
| residual_interrupted (own row, TRIM dropped after the first decision) | at most 20 mV | 4.06 | | | trim |
| settle_reset | at most 0.1 % | 0.00018 | 0.00006 | 0.00036 | settling |
| settle_integrate | at most 0.1 % | 0.0028 | 0.0021 | 0.0074 | settling |
| phase_margin, worst of four cases | at least 60 deg | 82.3 | 77.7 | 83.1 | loop |
| rz_gm2 | at least 1 | 39.2 | 32.9 | 43.2 | rz |
| startup, worst ramp | at most 20 us | 0.20 | 0.23 | 0.05 | startup |
| noise, 10 Hz to 25 kHz | at most 0.5 mV rms | 0.129 | | | noise |
| supply_current | at most 1.2 mA | 0.845 | | | supply |
| comparator_offset in the channel, sigma of 30 (mean 2.37 mV) | reported (budget 4 mV) | 1.40 | | | comp_offset |
| model_agreement (model) | at most 1 % | 0.0024 | 0.022 | 0.0066 | model |
| mc_yield, 1,000 draws (model; residual mean 4.36 mV, worst 10.35 mV) | at least 99 % (stretch) | 100 | | | mc |
| opamp_gain (own stretch row) | at least 80 dB | 113.0 | 92.4 | 105.6 | gain_sweep |
| logic_bench, failures | 0 | 0 | | | sar_tb |
| logic_reset, unknown outputs | 0 | 0 | | | sar_tb |
| flow_routing, violations | 0 | 0 | | | flow |
| flow_setup, worst of slow and fast | at least 0 ns | 6.011 | | | flow |
| flow_hold, worst of slow and fast | at least 0 ns | 0.207 | | | flow |
| area_logic, core area | reported | 1,350 um2 | | | flow |

In the model bench the model's step at 321.3 pF was 1.03189, 1.16230 and 0.92162 V against
the transistors' 1.03191, 1.16256 and 0.92168 V at tt, ss and ff. The sign-off noted that the
operating points of comp_offset and noise converged only by ngspice's transient fallback. In
comp_offset the comparator is then reset by its strobe for 10 us before its first decision.

The drawn blocks' own configurations, on their extracted netlists alone, in the same run:

| Configuration | Row | Limit | tt | ss | ff | Verdict |
|---|---|---|---|---|---|---|
| opamp | opamp_loop phase margin, worst of four cases | at least 60 deg | 82.4 | 78.8 | 83.0 | SIGNOFF PASS |
| bias | startup, worst ramp | at most 20 us | 0.20 | 0.23 | 0.05 | SIGNOFF PASS |
| switches | switch_settle error | at most 0.1 % | 0.0024 | 0.0003 | 0.0021 | SIGNOFF PASS |

The channel ended SIGNOFF PASS, with every row met and five planted faults caught across the
configurations:

| Fault | Configuration | Caught by |
|---|---|---|
| start-up kick device removed from the bias's schematic and layout script (tests/faults/no_startup.patch) | bias, channel | startup: no start-up time printed |
| Ci drawn 10 % large (ci_oversize.patch) | channel | function_tt |
| decision's sense inverted in rtl/sar.sv (sar_decision_inverted.patch) | channel | logic_bench |
| one input-pair unit of the op-amp wired to the other side (opamp_input_unit_swapped.patch) | opamp | LVS |
| Cc drawn as two of its eight units (opamp_cc_two_units.patch), which moves the model's loop bandwidth and slew rate | opamp | phase_margin in reset |

The noise figure is an estimate from `.noise` with the integrator frozen in phi2 and no
credit for the reset, because ngspice has no periodic noise analysis.

### Crossings

The crossings configuration that `make crossings` runs was run once on the drawn blocks
(`signoff run crossings/crossings.toml -j 2`, on the sources of commit d635849), with the
op-amp, bias and switches extracted. It ended SIGNOFF PASS in 21 minutes:

| Crossing | function (V) | slope (mV/pF) | inl (%) | startup, worst (us) | opamp_gain (dB) |
|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, cap low | 1.3807 | 3.9967 | 0.0074 | 0.27 | 82.9 |
| ss, 1.62 V, 85 C, cap low | 1.3818 | 3.9970 | 0.0050 | 0.31 | 85.0 |
| ff, 1.98 V, -40 C, cap high | 1.3839 | 3.9974 | 0.0044 | 0.11 | 115.0 |

The first cut gave INL 0.176 % at the first crossing, from the reset switch's PMOS leaking
8.5 nA from VOUT into INN. With that PMOS removed it is 0.0074 %. The bias draws 44.4 uA at the
hot crossings and 25.5 uA at ff and -40 C (signoff/pending, crossing_bias_floor).

## Bench times

CI prints each bench's wall time, read from the run folders by tools/bench_times.py. A
whole-channel period takes about 20 s of one core with the op-amp, bias and switches
extracted (Magic extracts every finger, 271 devices in the op-amp against 27), and the SAR's
standard cells take about two thirds of it, which is why comp_offset leaves the SAR out. The
trim bench steps at 100 ns. The table gives the wall times that `.ci/run` printed on a clean
clone of commit 86e2db1, on 8 cores with one ngspice thread a run:

| Bench | Runs | Total s | Longest run s |
|---|---|---|---|
| trim | 25 (8 samples at 3 corners, one interrupted search) | 6131 | 275 |
| comp_offset | 30 | 1235 | 49 |
| transfer | 3 | 661 | 233 |
| settling | 3 | 482 | 164 |
| loop | 12 | 464 | 100 |
| model | 3 | 185 | 70 |
| supply | 1 | 97 | 97 |
| rz | 3 | 80 | 46 |
| noise | 1 | 70 | 70 |
| flow | 1 | 57 | 57 |
| gain_sweep | 3 | 35 | 17 |
| mc | 1 | 26 | 26 |
| startup | 6 | 11 | 2 |
| sar_tb | 1 | under 1 | under 1 |

The channel's sign-off took 1549 s, of which the planted faults took 138 s. Its last few
minutes ran the interrupted search alone, the longest run, which the sign-off starts last.
The bias's, op-amp's and switches' configurations took 8, 26 and 14 s. The whole CI job took
28.0 minutes (1679 s) against an aim of 30, with the main job (the transfer bench at tt)
running beside the sign-off.

## Use

The first command installs what the project uses, builds the SAR netlist, the gm/ID tables
and the three layouts, and runs the main job (the transfer bench at tt). The second runs the
project's tests:

    make setup
    make check

`make signoff` runs every configuration in signoff/. The project needs `signoff`, its
sign-off command, on the PATH together with ngspice, Magic, Yosys, Icarus Verilog and
OpenROAD, with the OpenROAD flow scripts under FLOW_HOME; tools/install.sh adds pytest,
klayout and matplotlib for Python. Only a
run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that
every failed item stands in signoff/pending, which CI prints.

| Target | What it does |
|---|---|
| `make all` | builds the SAR netlist, the gm/ID tables and the layouts |
| `make transfer` | the main job, the transfer bench at tt |
| `make check` | the tests under tests/ |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make sar-tb` | the self-checking SAR bench in Icarus |
| `make flow` | the SAR through the stock OpenROAD flow, into build/flow |
| `make datasheet-plots` | the datasheet's plots in doc/, from the channel's last sign-off run |
| `make layout`, `make layout-png` | the GDS of the drawn cells, and their pictures in doc/ |
| `make crossings` | the crossings outside CI (crossings/crossings.toml) |
| `make pending` | prints signoff/pending |

## Documents

- doc/design_review.rst holds the review of the plan, with the test or run that covers each
  finding.
- doc/failures.md holds each design failure met so far, with its cause and fix.
- doc/datasheet.md is the channel's datasheet, with its characteristics, plots, layouts and
  the production trim.
