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
 VEXH VEXL        +--------- Ci 25 pF (36 MIM units) -------------+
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
| comparator | cells/comparator.spice | StrongARM latch with a PMOS input pair and an SR output latch, VB held on 21.8 pF of MIM units in the cell |
| ci | cells/ci.spice | Ci, 36 MIM units of 694.5 fF in a ring of 28 dummies |
| sar | rtl/sar.sv | TRIM synchroniser and five-decision search, synthesised by Yosys to sky130_fd_sc_hd into build/sar/sar.spice |

The top level, cells/channel.spice, holds the wiring between the blocks and the estimated
top-level wire loads. It is not a listed cell, so the benches include it. Its subcircuit
channel_analog holds every analog block, channel_core adds the SAR, and channel ties the
op-amp's output to VOUT. Benches that do not test the search use channel_fused, which takes
the code from the fuse lines and loads DEC as the SAR does, because the SAR's standard cells
are about two thirds of a channel period's run time. The trim bench's search uses
channel_rtl, with the SAR as its RTL in a Verilator model through ngspice's d_cosim
(rtl/sar_cosim.v). The interrupted search, the supply row and the model's step keep the SAR's
standard cells, extracted from the kit's layouts.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDDA, VDDD | supply | 1.62 to 1.98 V | analog and logic supplies |
| VSS | ground | 0 V | |
| CLK | in | VDDD | 50 kHz clock, high in reset |
| RST_N | in | VDDD | restarts the search. Hold RST_N low while the supplies come up; otherwise the first output after power-up is not valid. |
| TRIM | in | VDDD | 1 runs the search, 0 takes the code from FUSE; synchronised on two falling edges |
| FUSE[4:0] | in | VDDD | programmed code |
| CODE[4:0], DONE | out | VDDD | search result for fuse programming; DONE falls with TRIM |
| VB | in | 0.35 V | baseline and comparator reference |
| VEXH, VEXL | in | 0.45 V, 0.35 V | sensor drive levels |
| VRH, VRL | in | 1.35 V, 0.35 V | reference step levels |
| SDRV, SIN | out, in | | sensor drive and sense plates |
| VOUT | out | 0.35 to 1.56 V | output, sampled at the end of phi2, before CLK rises |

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
both phases, the op-amp's offset and the charge that the switches leave on the input node. It
runs the trim search with the comparator's offset, one-sided as the logic is, and scales the
output noise from `.noise` by the noise gain. Every parameter is printed by one of its block
decks:

| Deck | Blocks | Parameters |
|---|---|---|
| model/gain.spice | op-amp, bias, Ci; MIM replica of one of Ci's units | gain at nine output levels, plate capacitance, VB |
| model/slew.spice | op-amp, bias, Ci | rising and falling slew rate as a follower |
| model/loop.spice | analog channel, phases frozen | feedback capacitance and the array's unit (from steps of the sensor and of the code), feedback factor, loop unity-gain frequency in reset and in integration, `.noise` |
| model/switching.spice | switches, array and Ci with the input node's own capacitance, VOUT held through 70 ohm | charge on the input node after a period with no signal, phase delays |
| model/spread.spice | op-amp and bias as a follower at VB; replica units | op-amp offset; eight replicas each of the array's and Ci's units |
| model/step.spice | whole channel with the SAR's cells | the transistor step at 321.3 pF with the code that cancels 63.9 pF |
| model/code16.spice | channel without the SAR's cells | the transistor output at 63.9 pF with code 16 |

The `model` bench runs these decks at its corner through the sign-off's header and netlist.
It prints step_error_pct, the model's step at 321.3 pF against the transistors' as a share of
the step (VOUT at the end of phi2 minus VB), and code16_error_mv, the model against the
transistors at 63.9 pF with code 16, a figure that no parameter is read from. The charge
equation alone, with the capacitances that the decks read and no term of the op-amp or the
switches, is 0.40, 0.32 and 0.43 % below the transistors' step at 321.3 pF at tt, ss and ff,
so it passes the specification's 1 % row by itself. The code-16 row is the one that tests the
model's smaller terms, and it is not met (signoff/pending).

The `mc` bench draws 1,000 channels at tt with a fixed seed. It simulates the spreads it
draws from in its own run: twelve mismatch samples, each on a seed of its own (1001 to 1012)
through the sign-off's header with the kit's mismatch switch on, of the op-amp's offset, the
switches' charge on the input node at 63.9 pF, the comparator's trip point (the comparator
alone with the channel's source impedances, benches/comparator_decide.sp), and eight replicas
each of the array's and Ci's units. Each draw then trims and reads the residual at 63.9 pF.
`make check` runs the model's tests (tests/test_model.py).

## Comparator in the channel

The comparator's strobe kicks both of its inputs. VB reaches the channel through whatever
source the microcontroller gives that pin, so the comparator holds VB on 21.8 pF of MIM units
inside its cell. On the schematic at tt, the kick on VB fell from 8.0 to 2.5 mV through the
board's 50 ohm and from 29.6 to 5.3 mV through 1 kohm, and the trip point's shift between the
two sources from 16.7 to 0.9 mV (a deck outside the project, VOUT as 67 ohm and 19 pF). The
trim rows residual_vb_1k_tt and residual_vb_1k hold the residual with VB through 1 kohm.

`comp_offset` measures the trip point inside channel_analog, with VOUT from the op-amp, VB
through the board's source and the strobe from the switches. It bisects in one run, seven
strobes a period apart, by moving VEXL in each reset phase, and reads VOUT - VB 10 ns before
each strobe. `comparator_decide`, in the comparator's own configuration, finds the cell's trip
point by bisection with the channel's source impedances and then times decisions 1 mV either
side of it.

## Logic flow

flow/run.py takes rtl/sar.sv through the stock OpenROAD flow on sky130hd (`make flow`, and
the sign-off's `flow` bench). It times the slow library (ss, -40 C, 1.60 V) and the fast one
(ff, 1.95 V) at 100 C and at -40 C, where hold is worst, with a 5 % derate, repairs hold to
0.1 ns, and prints the routing violations, the worst setup and hold slack of the three
corners with each corner's own, and the core area. It then runs the SAR bench on the flow's
final netlist with the kit's functional Verilog models. The constraints (flow/sar.sdc) time
DEC from CLK rising (the comparator decides within 10 ns), let CODE and DONE settle within
10 ns of CLK falling (phi2 gates the array's bits), bound TRIM and RST_N into the synchroniser
without hold checks, and take FUSE as static.

`make sar-tb` (the sign-off's `sar_tb`) runs the self-checking bench rtl/sar_tb.sv on the RTL
and on the channel's gate netlist (build/sar/sar_gates.v, the same synthesis as
build/sar/sar.spice), through rtl/sar_bench.py. Its 238 cases cover every answer, TRIM and
RST_N interrupting each decision, changes at a falling edge's setup and recovery window, FUSE
moving during a search, TRIM pulses shorter than a period, the clock stopped high or low, and
a comparator model that decides on the code the array held through phi2.

## Layout

Every analog block is drawn by one Magic script under layout/ (`make layout` writes
build/layout/CELL.gds, which is not committed). Each script places Magic's sky130 device
generators, spells out its wiring with the paint helpers of layout/draw.tcl, and prints the
order of its matched groups and a table of its supply and output junctions. The pictures in
doc/ are made by `make layout-png` (tools/layout_png.py).

| Cell | Area | Matched groups (D dummy) | Picture |
|---|---|---|---|
| opamp | 53,492 um2 (249.7 x 214.3 um) | input pair D A B B A D over D B A A B D; sinks, NMOS cascodes, PMOS cascodes and mirror each D A B B A D; M6 and M7 one row each, each in a second ring; Cc eight 25 um MIM units | doc/layout_opamp.png |
| bias | 4,069 um2 (106.7 x 38.2 um) | NMOS row D B B B C B B A B A B A B B C B B B D (A reference, B degenerated, C output), PMOS pair D A B B A D | doc/layout_bias.png |
| switches | 4,404 um2 (73.9 x 59.6 um) | clock generator as one row of inverters and NORs, RC delays below it, reset and drive switches at the pin end | doc/layout_switches.png |
| comparator | 23,605 um2 (184.3 x 128.1 um) | input pair D A B B A D over D B A A B D; latch pairs mirrored about the rows' axis; VB's 21.8 pF as twelve 30 um units | doc/layout_comparator.png |
| refarray | 21,684 um2 (171.3 x 126.6 um) | 79 units in a 9 x 9 grid inside a ring of 40 dummies, each bit symmetric about the centre (bit 0 at the centre), TOP on metal4, bit switches in a row along the bottom edge | doc/layout_refarray.png |
| ci | 27,297 um2 (171.1 x 159.5 um) | 36 units of 18.48 x 18.49 um in a 6 x 6 grid inside a ring of 28 dummies | doc/layout_ci.png |

Every junction where a supply or output current changes layer is a via array for twice its
current at ff and 85 C, against the per-cut limits of the kit's technology LEF at 90 C (0.48 mA
a via2 or via3). The largest are the op-amp's output stage, 0.90 mA through 18 via3 on each
riser and 0.45 mA through 6 via2 on each strap. Each script writes its table beside the GDS,
and tests/test_vias.py counts the cuts in each GDS (tools/vias.py) and holds them to twice the
current. Every guard ring is contacted on all four sides short of the corners and strapped to
its rail on both sides, and the op-amp's output stage has a second ring (P+ on VSS around M7's
well, N-well on VDDA around M6). The MIM units of Ci and the array take the generator's
narrowest top contact, because Magic counts metal4 over capm as metal4 over metal3 and the
full contact made both 5 % too large on extraction.

Each cell has a configuration of its own (signoff/CELL.toml) that holds DRC in the kit's
KLayout deck and in Magic, LVS, capacitance extraction, and its row on the block alone on its
extracted netlist: `opamp_loop` (phase margin with the channel's loads and feedback),
`startup`, `switch_settle` (the switches alone at 50 kHz with the channel's loads),
`comparator_decide` (decision time 1 mV either side of the cell's own trip point),
`refarray_dnl` (charge of each of the 32 codes, with TOP held at VB) and `ci_value` (Ci over
the corner's MIM scale from a replica of its unit). In signoff/channel.toml all six cells have
their layout keys, so every channel bench simulates every analog block extracted. The top
level is not drawn yet, and its wire estimates stay in cells/channel.spice.

## Results

Every figure below is from the CI run (`bash .ci/run`) on a clean clone of commit 34ec0f7,
pinned to two cores, in ngspice 45 with the SKY130 models. In the channel's rows every analog
block (op-amp, bias, switches, comparator, reference array and Ci) is its extracted layout
(Magic, capacitance only), with the top level's wire estimates from cells/channel.spice. The
SAR's standard cells, extracted from the kit's layouts, are in trim_gates, supply and the
model's step; the trim bench's searches take the SAR as its RTL in d_cosim, and the other
benches take the code from the fuse lines. The model's rows come from the model, fed by its
block decks on the same netlists. Where a row has mismatch samples, the range or the worst of
them is given.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| function (vout_fs_norm_v) | 1.34 to 1.42 V | 1.3732 | 1.3703 | 1.3742 | transfer |
| slope (normalised) | 3.88 to 4.12 mV/pF | 3.9752 | 3.9719 | 3.9776 | transfer |
| slope, raw | reported | 3.9752 | 4.5086 | 3.5313 | transfer |
| inl | at most 0.2 % | 0.0020 | 0.0025 | 0.0039 | transfer |
| residual, 8 samples | at most 20 mV | 0.26 to 3.00 | 0.38 to 3.52 | 0.04 to 3.50 | trim |
| untrimmed (code 16), 8 samples | reported | -1.26 to 1.04 | 36.1 to 38.4 | -33.7 to -31.4 | trim |
| residual_interrupted (own row, TRIM dropped after the first decision) | at most 20 mV | 0.04 | | | trim_gates |
| residual_vb_1k_tt and residual_vb_1k (own rows, VB through 1 kohm; 3 samples at tt) | at most 20 mV | 2.82 to 5.03 | 1.59 | 4.40 | trim |
| settle_reset | at most 0.1 % | under 0.00001 | under 0.00001 | under 0.00001 | settling |
| settle_integrate | at most 0.1 % | 0.0022 | 0.0022 | 0.0063 | settling |
| phase_margin, worst of six cases | at least 60 deg | 82.2 | 77.7 | 83.1 | loop |
| rz_gm2 | at least 1 | 39.2 | 32.9 | 43.1 | rz |
| startup, worst ramp | at most 20 us | 0.21 | 0.18 | 0.06 | startup |
| noise, 10 Hz to 25 kHz | at most 0.5 mV rms | 0.129 | | | noise |
| supply_current | at most 1.2 mA | 0.846 | | | supply |
| comparator_offset in the channel, sigma of 30 (mean -0.92 mV) | reported (budget 4 mV) | 1.20 | | | comp_offset |
| model_agreement (model) | at most 1 % | 0.085 | 0.071 | 0.098 | model |
| model_code16 (own row, model) | at most 0.5 mV | 0.81 | 0.40 | 0.74 | model |
| mc_yield, 1,000 draws (model; residual mean 1.82 mV, worst 7.37 mV) | at least 99 % (stretch) | 100 | | | mc |
| opamp_gain (own stretch row) | at least 80 dB | 113.0 | 90.8 | 105.6 | gain_sweep |
| logic_bench, failures (RTL and the channel's netlist) | 0 | 0 | | | sar_tb |
| logic_reset, unknown outputs | 0 | 0 | | | sar_tb |
| logic_netlist and logic_netlist_reset (own rows, flow's final netlist) | 0 | 0 and 0 | | | flow |
| flow_routing, violations | 0 | 0 | | | flow |
| flow_setup, worst of three corners | at least 0 ns | 6.011 | | | flow |
| flow_hold, worst of three corners (ff at -40 C) | at least 0 ns | 0.194 | | | flow |
| area_logic, core area | reported | 1,350 um2 | | | flow |

The settling bench prints seven digits, and the reset phase's end agreed with the stretched
reset to all of them at every corner. The channel ended SIGNOFF OPEN: every row of the
specification is met, and one row of the project's own, model_code16, is missed after three
attempts and stands in signoff/pending. The model's step at 321.3 pF was 1.02230, 1.15731 and
0.90839 V against the transistors' 1.02317, 1.15814 and 0.90928 V at tt, ss and ff. At 63.9 pF
with code 16 the model gave -0.85, 36.93 and -33.22 mV against the transistors' -0.04, 37.33
and -32.48 mV. The mc bench's own spreads over its twelve samples were an op-amp offset sigma
of 1.28 mV, a comparator trip point of -0.29 mV mean and 1.46 mV sigma, a reset charge sigma
of 0.06 fC, and unit sigmas of 0.064 % (array) and 0.025 % (Ci). The sign-off noted that the
operating point of comp_offset converged only by ngspice's transient fallback; the comparator
is then reset by its strobe for 10 us before its first decision.

The drawn blocks' own configurations, on their extracted netlists alone, in the same run:

| Configuration | Row | Limit | tt | ss | ff | Verdict |
|---|---|---|---|---|---|---|
| opamp | opamp_loop phase margin, worst of six cases | at least 60 deg | 82.4 | 78.8 | 83.0 | SIGNOFF PASS |
| bias | startup, worst ramp | at most 20 us | 0.21 | 0.18 | 0.06 | SIGNOFF PASS |
| switches | switch_settle error | at most 0.1 % | 0.00028 | 0.00013 | 0.00044 | SIGNOFF PASS |
| comparator | comparator_decide, worst of +1 and -1 mV | at most 10 ns | 3.86 | 9.49 | 2.82 | SIGNOFF PASS |
| refarray | refarray_dnl | at most 0.25 LSB | 0.010 | 0.010 | 0.005 | SIGNOFF PASS |
| ci | ci_value, normalised | 24.75 to 25.25 pF | 25.140 | 25.159 | 25.125 | SIGNOFF PASS |

Six planted faults were caught across the configurations:

| Fault | Configuration | Caught by |
|---|---|---|
| start-up kick device removed from the bias's schematic and layout script (tests/faults/no_startup.patch) | bias, channel | startup: no start-up time printed |
| every Ci unit drawn 10 % large in its schematic and layout script (ci_oversize.patch) | channel | function_tt |
| decision's sense inverted in rtl/sar.sv (sar_decision_inverted.patch) | channel | logic_bench |
| one input-pair unit of the op-amp wired to the other side (opamp_input_unit_swapped.patch) | opamp | LVS |
| Cc drawn as two of its eight units (opamp_cc_two_units.patch), which moves the model's loop bandwidth and slew rate | opamp | phase_margin in reset |
| bit 4's bottom-plate line of the reference array run under TOP's metal4 strap, about 35 fF into the summing node (refarray_bitline_under_top.patch) | refarray | dnl (0.30 to 0.41 LSB) |

The noise figure is an estimate from `.noise` with the integrator frozen in phi2. It covers
the integration phase alone. The op-amp's wideband noise that the reset switch samples onto
the input node is not in it, so it is not a bound on the noise of one VOUT sample.
doc/convergence.md shows each channel bench's figures at tt with a halved time step and with
reltol 1e-4.

### Crossings

The crossings configuration that `make crossings` runs was run once on all six drawn blocks
(`make crossings JOBS=2`, on the sources of commit 5eb6fe9), with every analog block
extracted. It ended SIGNOFF PASS, its rows taking 255 s on two cores:

| Crossing | function (V) | slope (mV/pF) | inl (%) | startup, worst (us) | opamp_gain (dB) |
|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, cap low | 1.3705 | 3.9715 | 0.0072 | 0.28 | 81.5 |
| ss, 1.62 V, 85 C, cap low | 1.3706 | 3.9718 | 0.0039 | 0.33 | 83.6 |
| ff, 1.98 V, -40 C, cap high | 1.3750 | 3.9778 | 0.0041 | 0.11 | 115.0 |

The first cut gave INL 0.176 % at the first crossing, from the reset switch's PMOS leaking
8.5 nA from VOUT into INN. With that PMOS removed it is 0.0072 %. The bias draws 44.4 uA at the
hot crossings and 25.5 uA at ff and -40 C (signoff/pending, crossing_bias_floor).

## Bench times

CI prints each bench's wall time, read from the run folders by tools/bench_times.py. A
channel period takes about 11 s of one core with every analog block extracted and without
the SAR's standard cells, which would triple it; trim_gates keeps them for its ten periods.
The table gives the wall times that `.ci/run` printed on a clean clone of commit 34ec0f7,
pinned to two cores (`taskset -c 0,1`) with one ngspice thread a run:

| Bench | Runs | Total s | Longest run s |
|---|---|---|---|
| trim | 29 (8 samples at 3 corners, 3 samples and 2 corners with VB through 1 kohm) | 3554 | 155 |
| comp_offset | 30 | 1600 | 68 |
| trim_gates | 1 | 327 | 327 |
| model | 3 | 242 | 88 |
| settling | 3 | 234 | 82 |
| transfer | 3 | 197 | 74 |
| mc | 1 | 192 | 192 |
| supply | 1 | 94 | 94 |
| loop | 12 | 82 | 13 |
| flow | 1 | 64 | 64 |
| gain_sweep | 3 | 33 | 15 |
| rz | 3 | 18 | 7 |
| startup | 6 | 10 | 2 |
| noise | 1 | 4 | 4 |
| sar_tb | 1 | under 1 | under 1 |

The channel's sign-off took 3470 s, of which the planted faults took 97 s. The other
configurations took 29 s (bias), 5 s (ci), 24 s (comparator), 64 s (opamp), 142 s (refarray)
and 26 s (switches). The whole CI job took 64.3 minutes (3857 s) of the 75 that a two-core
machine allows it, with the main job (the transfer bench at tt) running beside the sign-off.

## Use

The first command installs what the project uses, builds the SAR netlists and its Verilator
model, the gm/ID tables and the six layouts, and runs the main job (the transfer bench at
tt). The second runs the
project's tests:

    make setup
    make check

`make signoff` runs every configuration in signoff/. The project needs `signoff`, its
sign-off command, on the PATH together with ngspice, Magic, Yosys, Icarus Verilog and
OpenROAD, with the OpenROAD flow scripts under FLOW_HOME; tools/install.sh adds Verilator and
a C++ compiler from Debian's packages where they are missing, and pytest, klayout and
matplotlib for Python. Only a
run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that
every failed item stands in signoff/pending, which CI prints.

| Target | What it does |
|---|---|
| `make all` | builds the SAR netlists and its Verilator model, the gm/ID tables and the layouts |
| `make transfer` | the main job, the transfer bench at tt |
| `make check` | the tests under tests/ |
| `make signoff` | `signoff run` on every configuration in signoff/ |
| `make sar-tb` | the self-checking SAR bench in Icarus, on the RTL and the channel's gate netlist |
| `make flow` | the SAR through the stock OpenROAD flow, into build/flow |
| `make datasheet-plots` | the datasheet's plots in doc/, from the channel's last sign-off run |
| `make layout`, `make layout-png` | the GDS of the drawn cells, and their pictures in doc/ |
| `make crossings` | the crossings outside CI (crossings/crossings.toml) |
| `make convergence` | the channel's decks that read VOUT from the last sign-off run, again with a halved time step and with reltol 1e-4, into build/convergence.md |
| `make pending` | prints signoff/pending |

## Documents

- doc/design_review.rst holds the review of the plan, with the test or run that covers each
  finding.
- doc/failures.md holds each design failure met so far, with its cause and fix.
- doc/convergence.md shows each channel bench's figures at tt converged, with a halved time
  step and with reltol 1e-4 beside CI's own settings.
- doc/datasheet.md is the channel's datasheet, with its characteristics, plots, layouts and
  the production trim.
