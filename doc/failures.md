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
