# Design failures

Each failure met while building the channel, with its cause and the fix taken. Figures are
from the schematic unless a line says otherwise.

## Benches

- **Transfer sweep lost its sensor value.** The first transfer run stopped with
  "&value: no such variable" after the first sensor step. A `let` vector belongs to the current
  plot, and `reset` and every `tran` open a new one, so the value was gone when it was echoed.
  The sweep value is now copied into a shell variable (`set value = "$&value"`) before the
  reset.
- **Noise bench lost its level.** The same cause stopped the noise bench at its operating-point
  guard ("vector level is not available"). The level is now carried in a shell variable too.
- **Noise analysis stopped with a convergence message.** ngspice 45 printed "Too many
  iterations without convergence" for `.noise` although `op` and `ac` converged on the same
  circuit. The real cause was the warning just before it: the input source `vb_src` had no AC
  value, and ngspice maps that refusal to the wrong message. The bench now gives the source
  `ac 1` before the analysis.
- **Noise analysis reaches its operating point only by the transient fallback.** The `op`
  run just before it converges by gmin stepping, with VOUT within 0.2 mV of its level, while
  the operating point inside `.noise` fails gmin and source stepping on the same circuit. Running
  `.noise` first, with a separate zero-volt input source, or with more iterations changed
  nothing. The figure agrees within 0.03 % whichever analysis runs first (0.1258 mV rms), and
  the sign-off run notes the fallback. This stays open.
- **Noise figure far too low through the 1 Tohm path.** With two 1 Tohm resistors as the
  bench-only DC path, picoampere leakage moved VOUT 25 mV off its level and the noise run
  reported 0.3 uV rms, far below the first stage's thermal noise. The path is now 2 Gohm, and
  VOUT sits within 0.2 mV of its level. The op-amp was resized between the two runs, so the
  low figure is not shown to come from the path alone.
- **Switch settling read simulator tolerance.** The first `switch_settle` figure at tt,
  0.024 %, moved with the time step. With reltol 1e-4 in the deck it is 0.002 %.
- **The switches' bench could not share the board.** signoff refused a deck that included
  benches/board.spice for the switches alone, because the board's CODE and DONE loads hang on
  nets that nothing else uses there. The bench has its own sources with the same impedances.
- **CI over its 30 minute aim on the drawn blocks.** The first clean-clone CI run with the
  op-amp, bias and switches extracted took 36.4 minutes, 34.5 of them the channel's sign-off.
  Magic extracts every finger as its own device, so the op-amp went from 27 devices to 271 and
  a whole-channel run took about 1.5 times as long as on the schematic. Against a 5 ns
  reference, the trim bench's 20 ns step was within 5 uV and a 50 ns step within 0.08 mV at
  the first three phase ends, at two thirds of the run time, so the trim bench now steps at
  50 ns. The first period of a transfer step agreed with the second within 8 uV, and a trim
  hold within 2 uV, so both now read the first period. The main job runs beside the sign-off
  in CI.
- **Comparator offset measured away from the channel.** The first comparator bench ramped the
  comparator alone between two 50 ohm sources and gave a sigma of 1.27 mV at tt, while a trim
  run decided low with VOUT 4.19 mV above VB. In the channel the strobe's kickback lifts VB by
  14 mV through the board's 50 ohm and VOUT by only 5 mV, because Ci holds it, so with no
  mismatch the comparator trips at VOUT 1.9 to 2.5 mV above VB (its own bench: 0.00 mV). A sample
  number did not name the same comparator in both benches either, because the kit draws
  mismatch in netlist order. The bench now bisects the trip point inside the channel's analog
  blocks, one strobe a period (the comparator's own deck later became comparator_decide, in the
  comparator's configuration). Left open: the trip point depends
  on the bisection's path by up to 0.6 mV, although each bracket closes to 0.2 mV. With no
  mismatch at tt it is 1.87 mV from a +-12 mV start in eight strobes and 2.45 mV from the
  bench's +-5 mV in seven, so the comparator keeps some memory of earlier strobes, whose cause
  was not found. With the same bisection, the bench (which leaves out the SAR) agreed with the
  whole channel within 0.001 mV with no mismatch, within 0.02 mV in two of three samples at tt,
  and was 0.45 mV lower in the third.
- **Noise band stopped short.** The noise sweep at 20 points a decade from 10 Hz to 25 kHz ends
  on its last point below 25 kHz, which is 22.4 kHz, so the figure left out the top of the
  band (0.126 mV against 0.129 mV over the whole band, at tt). The datasheet's plot script
  found it when it checked the spectrum's span. The sweep now stops at 25.2 kHz, whose last
  point is 25.1 kHz.
- **Settling error read to six digits.** The settling bench carried each phase end across
  the stretched run in a shell variable, which keeps six digits, about 0.001 % of the step.
  At tt the integration error read 0.0023 % against 0.0028 % from the waveform. The phase
  ends are now read from the first run's plot by name, at the seven digits that meas keeps.
- **Icarus in d_cosim saw no ports, then lost them after a reset.** With rtl/sar.sv's ANSI
  `logic` ports, d_cosim with Icarus found 0 of 9 inputs and 0 of 6 outputs. A wrapper with
  plain ports worked for the first run, but after `reset` the held and untrimmed runs again
  found no ports, and their code lines read 0 (residual 68 mV at tt). The trim bench's search
  now runs the RTL as a Verilator model (rtl/sar_cosim.v, one input and one output vector),
  which survives a reset. An `.if` that kept the SAR out of the held runs broke the kit's
  parameter parsing ("Undefined parameter [crdlm1]") and was dropped.
- **The RTL model's code lines stayed at 0 in the held run.** d_cosim passes a change of an
  input to the outputs, but the fuse lines were steady from time zero, so CODE never left 0.
  The board's fuse sources now rise after the first nanosecond, like pins set after power-up.
- **Reset charge read before phi2 was the drive switch's.** The first switching deck read INN
  just before phi2 rose and found -1.79 pC at 321.3 pF. Most of it was the drive switch's
  charge on SDRV, coupled through the sensor, which phi2's drive takes back. The deck now reads
  INN late in phi2 (-90 fC at tt, 3.6 mV at the output).
## Circuits

- **Reset switch leaked at the top of the swing.** At fast and hot on 1.62 V with cap low,
  the reset switch's PMOS (gate at VDDA through PHI1B) leaked 8.5 nA from VOUT into INN with
  VOUT at 1.51 V, about 3.4 mV of droop over one integration, and the loop bench's full-scale
  point sat 170 mV off its level. That PMOS never conducts at VB, where both sides of the
  switch sit in reset, and it balanced only 1.3 % of the NMOS's injected charge. It was
  removed. The leak is now 12 pA of junction current (a development deck of the switches,
  schematic and extracted).
- **INL at the fast, hot, low-supply crossing came from that leak, not from gain.** The first
  cut gave INL 0.176 % there. Raising the op-amp's gain at the top of the swing by 5.4 dB
  moved it to 0.175 %, while removing the reset PMOS brought it to 0.0087 % with the old
  op-amp. The gain was still raised by 2.5 dB, because the crossing's own gain figure cleared
  80 dB by only 0.45 dB.
- **Longer cascodes cost phase margin.** NMOS cascodes at L = 6 and PMOS cascodes at L = 4
  gave 5.4 dB more gain but took 9 to 16 degrees from the reset phase margin, because the
  folding poles came down. Only the NMOS cascodes were lengthened, to L = 4 (2.5 dB, about
  3.5 degrees).
- **A twice-wide M7 broke the well-tap rule.** Its 40 um fingers put diffusion more than
  15 um from a well tap, for 1.4 dB of gain. M7 went back to 1920 um, drawn as 80 fingers of
  24 um.
- **Drawn finger counts moved the op-amp's mirror.** The bias diode and the load reference
  were drawn as two fingers against one in the schematic. LVS merged them, but gm6 at ff fell
  to 14.5 mS. Both are drawn as single fingers again, and gm6 at ff is 15.8 mS.
- **Bias draw over the plan at the crossings.** The constant-gm bias drew 54 uA at ss and
  85 C for 13.5 uA out, and 30.4 uA at ff and -40 C. Its current goes as VT ln 4 over the
  resistor, a 1.75:1 spread that no mirror ratio fits into a 30 to 50 uA window. A first fix
  made the degenerated units lvt, so that the resistor carries the threshold difference too
  (35 to 47.5 uA). A review of that change found that the kit spreads the two thresholds
  independently from wafer to wafer, so the output moves by about 14 % at 3 sigma and no
  longer follows the resistor that Rz is made of. The core went back to a constant-gm beta
  multiplier of standard NMOS, and the current that it draws for its output was cut instead:
  about 12 uA a branch, with two W = 20 output units against three W = 16 reference units, so
  the draw is 3.3 times the 10 uA output where it was 4 times. The draw is now 25.5 to
  44.4 uA over the corners and crossings (extracted). Its floor at ff and -40 C stays under
  the plan's 30 uA, which a constant-gm core with a 1.74:1 spread cannot hold together with
  the 50 uA ceiling.
- **Output units off the contact pitch.** The wider output units, placed 2.00 um lower than
  their neighbours, put the ring contacts on shared sides off each other's 0.34 um pitch
  (192 licon.2 errors in each deck). They sit 2.04 um lower, six pitches.
- **Start-up device stayed on at ff and -40 C.** With the start-up sense device at W = 2 the
  start-up node sat at 63 mV, and in a trial with wider reference units it rose to 0.76 V with
  the kick device left on. The sense device is W = 4, which holds the node near 12 mV.

## Layout

- **Via enclosures.** Vias drawn at minimum size lacked the metal enclosure that the rules ask
  for on two sides (Magic and KLayout). Every via1 and via2 now has its own metal pad.
- **Labels moved off metal.** Magic moved labels placed on contact cuts onto the contact
  layer, and one port label into empty space. Labels now sit on plain metal beside the cuts.
- **Gates left apart by the generator.** At l = 0.15 Magic's generator alternates the gate
  contacts of a multi-finger device between its two ends and leaves the gates unjoined. Poly
  bars along both ends join them.
- **Guard-ring contacts collided at the corners.** Ring contacts on all four sides gave
  contact spacing and metal width errors where they met. Ring metal is drawn on the left and
  right sides only.
- **Minimum metal area at short gates.** At L = 0.3 the isolated gate pads of M6 fell under
  the minimum metal1 area. A metal1 bar joins them.
- **Cc units shorted comp to OUT.** The unit array was placed from M7's right edge, so it
  landed on Rz once M7 became narrower. It is anchored to its own column now.
- **Extracted reference array 5.5 % large.** The array's mean step was 105.5 fF at tt
  against 99.97 fF on the schematic, so the trim ended four codes low (13 against 17) and the
  transfer's baseline sat 14 mV low. Magic counts metal4 over capm as metal4 over metal3,
  although capm shields it, and the units had the generator's full top contact under 5.5 um
  strips of TOP. The units now take the narrowest contact (ccov 1) and TOP a 0.4 um strip over
  it; the step is 101.5 fF (1.5 % over the schematic). Ci had the same error (1.2 pF) and was
  drawn the same way from the start.
- **Reference array LVS: two units' top plates open.** After the narrow strips went in, the
  joins of the outer columns under the spare places still started at the old strips' edges.
  They now start at the contact's strip.
- **Comparator decided high at every input after extraction.** The dp spine ran beside the
  clkb spine (6 fF against 2 fF on dn). VSS and VDDA shield spines now run around the sn/sp
  and dn/dp pairs, and track orders read the same from either end with A and B swapped, which
  took the extracted offset from 11 to 16 mV down to -0.2 to 1.8 mV.
- **Comparator at ss took 11 to 12 ns on the extracted netlist** (5.0 ns on the schematic),
  from 30 to 55 fF of spine wiring on nodes driven by 0.5 to 1 um devices. Spines are cut to
  the span they serve and the buffers, SR latch and output inverter are larger (9.5 ns).
- **Comparator LVS.** Three metal2 tracks over 0.5 um of diffusion shorted dnb and dpb to VSS,
  and rows under 2 um reached their sources only through the well. Single-device rows carry
  only their drain track, and a body track with both ring sides tied runs under each row.
- **Reference array LVS: one PMOS too many.** Magic names generated cells by a hash of their
  parameters, and "w 3.0 nf 2" got the cell of "w 4.0 nf 6". Finger widths are written with
  two decimals.
- **Reference array LVS: VRH and VRL open on the PMOS side, and a NAND wired differently.**
  The reference riser stopped at its metal3 track below the PMOS bar, and the clock phase
  drove the VSS-side NMOS. The riser runs to the higher bar and the phase takes the
  output-side input.
- **Ci extracted 5 % large** with the generator's full top contact (1.23 pF of INN to VOUT that
  the chip does not have, as for the array). The contact is drawn at its minimum width.
- **New ring ties failed DRC** (KLayout m2.5, Magic via.5a) in the op-amp, where bare via1
  squares on the generator's 0.23 um ring bars missed the enclosure on two adjacent sides. They
  use the script's widened stripe vias now.
- **Junction vias painted as bare contacts failed m2.5 and via2.5** in the reference array.
  Each junction now has its metal pads.
- **Planted faults no longer applied** after the op-amp's, bias's and switches' scripts were
  rewritten for the via arrays and rings. The patches were rebased, and the bias's patch takes
  the sense ring's top from the device that stays.
## Logic

- **An interrupted search resumed.** With TRIM dropped for one period after a decision, the
  first cut's search froze and then went on from its register, so its next decision came from
  a period integrated with the FUSE code. In an RTL sweep of TRIM drops and RST_N pulses, 7 of
  40 cases ended with DONE high on a wrong code, and in transistors at tt a held code 8 LSB off
  left VOUT 28 mV below VB. A low TRIM now clears the search, so it starts again from the MSB
  once TRIM is back, and DONE falls with TRIM. `sar_tb` sweeps those 40 cases and checks the
  restart from the MSB, and the trim bench runs one interrupted search in transistors
  (`residual_interrupted`).
- **TRIM and RST_N reached the search flip-flops raw.** A TRIM edge inside a falling edge's
  setup window could set the probe bit without the result bit, so a period was integrated
  with code 0 and the MSB was never tried (about 43 mV off at ss, by the review's reading of the plan).
  TRIM now passes two flip-flops on the falling edge, RST_N clears them, and the search, DONE
  and the code select use the synchronised TRIM. `sar_tb` places TRIM and RST_N changes 1 ps
  before, at, and 1 ps after a falling edge. The trim bench's search now ends at 150 us, two
  periods later.
- **SAR bench printed picoseconds as nanoseconds.** A failed check printed `%0t ns`, which
  Icarus formats in the 1 ps precision, so 110.1 us read as 110100000 ns. It prints `$time`
  in the bench's 1 ns unit now.
- **Flow constraints left the asynchronous inputs unconstrained.** The first SDC gave TRIM,
  RST_N and FUSE no input delay, so OpenSTA's check_setup reported the synchroniser's first
  flip-flop as unconstrained. They now have a zero input delay ahead of their exceptions
  (a bounded delay into the synchroniser for TRIM and RST_N, a false path for FUSE).
- **Yosys renumbered the channel's SAR netlist** when rtl/sar.tcl first wrote the gate-level
  Verilog before the SPICE netlist, since `write_verilog` sorts the cells. The Verilog is
  written last, and build/sar/sar.spice is unchanged.
- **The SAR bench's new cases did not compile** (`before` is a SystemVerilog keyword), vvp
  could not open its compiled file from a relative run folder, and a 1 ns TRIM pulse ended
  exactly on a falling edge. The variable was renamed, the folder made absolute, and the pulse
  is 2 ns, 1 ns either side of the edge.
## Model

- **Gain read 30 dB low at ff.** The model's gain deck first read 75.6 dB at ff against
  105.6 dB from `gain_sweep`. Its AC drive was on INP, so the op-amp's common-mode gain mixed
  into v(out)/(v(inp) - v(inn)). The drive now enters through the DC path's source and INP
  stays still.
- **Model step high by 0.05 to 0.07 % at every corner.** About 15 to 20 fF joins INN to VOUT
  besides Ci, most of it 14.9 fF of wiring in the extracted switches, and the replica plate
  does not see it. The loop deck now measures the whole feedback capacitance (the reference's
  charge over VOUT's step at 1 kHz), and the error fell to 0.002 to 0.022 %.
- **Monte Carlo stopped outside the gain sweep.** A search's trial codes drive VOUT below VB,
  under the bottom of the sweep, and the model refused to extrapolate. The sweep now starts
  100 mV below VB.
- **Half of Cc is no fault.** The planted compensation fault was first to draw four of Cc's
  eight units, but the op-amp alone still kept 65.9 deg at worst on the schematic, so half of
  Cc meets the 60 deg limit. The fault draws two of the eight.
- **Model step 1.8 % off with the drawn array.** The model took the array's unit from a
  schematic replica (99.97 fF) while the extracted array's is 101.5 fF, and so read Ci 0.9 %
  low from the reference gain. The loop deck now also drives the sensor (VOUT/VEXL gives all
  that joins INN to VOUT), and the array's unit comes from the reference gain against that.
- **The switches' charge did not converge at ngspice's default tolerances.** INN moves by a
  fraction of a millivolt in all, and the node's capacitance was read from a 27 uV probe
  step, so at 321.3 pF the charge read -89.9 fC at CI's settings, -85.9 fC with a halved step
  and -85.3 fC with reltol 1e-4. The deck now runs at reltol 1e-5 with a one-volt probe step
  and reads -84.45 fC, unmoved by either tighter setting (doc/convergence.md).
- **Model 0.57 to 0.80 mV off the transistors at 63.9 pF and code 16, against 0.5 mV**
  (model_code16, a row of the project's own, at tt; 0.81, 0.40 and 0.74 mV at tt, ss and ff in
  the clean-clone CI of 34ec0f7). Three attempts, each a run of the model
  bench at tt: the switches' charge taken at 321.3 pF (0.574 mV); taken at 63.9 pF, where the
  figure is read (0.785 mV); and with the feedback capacitance and the array's unit from
  differences that cancel the wiring of the VRH and VEXL lines (0.799 mV). The static charge
  balance agrees (Ci 25.16 pF, unit 101.5 fF in both ways of reading them), so the model's
  switch charge is short of the channel's. A run outside the project of the channel without
  the SAR's cells, at 63.9 pF with no signal (vexc 0, VRH at VB), ended its first period
  4.10 mV above VB, an injection of 4.15 mV (104 fC), where the switching deck gives 3.36 mV
  (85 fC). The switching deck holds VOUT through 70 ohm, while in the channel the op-amp's
  reset loop holds INN as the reset switch turns off, which moves its channel charge towards
  INN. Left open in signoff/pending with its best figure.