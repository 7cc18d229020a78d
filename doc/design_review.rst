Design review
=============

The plan of the channel was read against the specification before design work began, and
the faults below were shown by working concrete cases through it. Each row gives the failing
case, its severity, the fix taken into the design, and the test or run that covers it. A second
reading of the plan added R1 to R3. Nothing in this table eased a limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Cap low on a 1.62 V supply puts full scale near 1.51 V, leaving about 0.1 V across the
       output stage's PMOS load. The second stage's gain collapses and INL grows to a few per
       cent. The first corner set paired cap low with 1.98 V, so it never showed.
     - serious
     - The ss corner carries res and cap low on 1.62 V at -40 C. The op-amp's first stage is a
       folded cascode that carries at least 60 dB, and the loop gain is held at 80 dB up to
       each corner's full scale plus 30 mV.
     - ``transfer`` (function, slope, inl) at ss in CI; the stretch row ``opamp_gain`` from
       ``gain_sweep`` at every corner; the fast-and-hot crossing at 1.62 V with cap low in
       ``make crossings``
   * - DR2
     - INL was budgeted with a flat gain. With 70 dB at the top of the swing and 90 dB at
       mid-swing, the endpoint INL is 0.28 % of span.
     - serious
     - INL is budgeted from the gain-versus-VOUT curve, with at least 80 dB at every output
       level up to full scale.
     - ``transfer.inl_pct`` at every corner; ``gain_sweep``
   * - DR3
     - The cap corners move both the MIM area density and the edge bias, so a 0.1 pF unit and a
       5 pF plate scale differently. Normalising by a small unit while Ci is built of large
       plates reads 3.88 mV/pF at cap low.
     - serious
     - Ci is five identical 5 pF plates. The transfer bench measures a replica plate for the
       slope and a replica unit for the cancelling code. The code range holds 8 to 26 plus
       offsets.
     - ``transfer.slope_mv_per_pf`` and ``vout_fs_norm_v`` at ss and ff; ``trim.residual_mv``
   * - DR4
     - With phi2 frozen INN has no DC path, so about 1 pA of leakage sets VOUT and the
       amplifier rails. A loop or noise bench would then measure a railed amplifier.
     - serious
     - The loop, noise and rz benches add a bench-only path of two resistors that sets VOUT
       to the level under test, and print no figure unless the operating point of VOUT is
       within 50 mV of it. The resistors are 2 Gohm, not the planned 1 Tohm, because the off
       reset switch leaks about 12 pA at ff and 85 C.
     - ``loop.pm_deg``, ``noise.vout_mv`` and ``rz.rz_gm2``, each behind its guard
   * - DR5
     - A comparator strobed after phi2 sees VOUT already reset, so every decision follows its
       offset and the search ends at code 0 or 31.
     - serious as first written
     - The strobe is CLK rising. phi2 stays high at least 20 ns after it, then a gap of at
       least 10 ns comes before phi1.
     - ``trim.residual_mv`` at every corner with 8 mismatch samples; the switches' hold and
       gap times in their development bench
   * - DR6
     - The reset-pole budget did not close, it left out C1, and it allowed Rz = 1/gm6, which
       removes the LHP zero that the margin relies on.
     - minor
     - gm6 of at least 15 mS at every corner, the reset NMOS at most 20 ohm at ss, C1 at most
       3 pF, and Rz = 1/gm6 + 1/(2.5 gm1).
     - ``loop.pm_deg`` in reset at 63.9 and 321.3 pF; ``rz.rz_gm2``
   * - DR7
     - The search keeps a bit while VOUT > VB, so it ends on the largest code above VB and the
       quantisation is one-sided, up to one LSB (4.1 mV).
     - minor
     - The residual budget takes a whole LSB, and comparator sigma of at most 4 mV leaves 3.9
       sigma against 20 mV.
     - ``trim.residual_mv`` with 8 samples per corner; ``comp_offset.offset_mv``; the model's
       Monte Carlo (pending)
   * - DR8
     - CPU time was estimated, not shown, and the SAR's standard-cell transistors are most of
       the devices.
     - minor
     - One whole-channel period at tt was timed before the run plan was set, and each bench's
       wall time is recorded.
     - the bench times in the README, from the CI log
   * - R1
     - A bias whose start-up device fails stays at leakage current. Timed against its own final
       value, it is "within 1 %" at once and passes the 20 us row.
     - serious
     - The start-up bench takes its reference from a second copy of the bias in the same run,
       held on by a bench current that is then released, and prints no time when the ramped
       copy never comes within 1 % of that current. The start-up itself is static, so it also
       acts when the supply is already up and an operating point lands at zero current.
     - ``startup.time_us``; the planted fault ``no_startup.patch``, which removes the start-up
       pull-down from the schematic and the layout script and fails the row at tt and ss (at
       ff and 85 C leakage alone starts the extracted core within 8 us)
   * - R2
     - Slope and output settling are bound on extracted transistors, but the planned extracted
       configurations hold only phase margin, start-up and the switches' own settling. Layout
       parasitics across Cc could cost the ss settling margin with every planned check green.
     - serious
     - Once the op-amp, bias and switches are drawn, the transfer, settling and loop benches run
       on the whole channel with their extracted netlists at every corner.
     - every channel bench at tt, ss and ff in ``signoff/channel.toml``, with the layout keys
       of the op-amp, bias and switches
   * - R3
     - Normalising by a replica of Ci's own plate hides a wrongly sized Ci, because the replica
       carries the same error.
     - serious
     - k is the replica's capacitance at the corner divided by its capacitance at tt (5.000 pF,
       typed into the bench), so k is 1 at tt. The replica is drawn in the bench at the
       intended plate size, not taken from Ci's instances, so a sizing error in Ci stays in
       the figures.
     - ``transfer.slope_mv_per_pf`` and ``vout_fs_norm_v`` (``benches/mim_scale.spice``); the
       planted fault ``ci_oversize.patch``, which draws Ci 10 % large and must fail the slope
       row

Review of the first cut
-----------------------

The first cut was read again as at a design review and run against cases of its own outside
CI: an RTL sweep of interrupted searches, trim runs with TRIM dropped and with reltol 1e-4,
and the crossings target. The plan was then revised for the drawn core and read once more.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR9
     - TRIM dropped for one period after a decision of a search whose answer is 16: the search
       resumed with a decision from a period integrated with the FUSE code and ended with CODE
       24 and DONE high, 28 mV below VB in transistors. 7 of 40 interruptions in an RTL sweep
       ended with DONE on a wrong code.
     - serious
     - A low TRIM clears the search, so it starts again from the MSB once TRIM is back and
       after RST_N is released. DONE falls with TRIM.
     - ``sar_tb``: 40 interruptions (TRIM drop and RST_N pulse, after each of the five
       decisions, in each CLK half, answers 16 and 5), each checked for the restart from the
       MSB, the answer and no DONE on a wrong code; ``residual_interrupted``, a transistor
       trim run with TRIM dropped after the first decision, held to 20 mV
   * - DR10
     - TRIM and the release of RST_N reached the search flip-flops raw. A change inside a
       falling edge's setup window could set the probe bit without the result bit, so the MSB
       was never tried and the search ended about 43 mV off at ss.
     - serious
     - TRIM passes two flip-flops on the falling edge and RST_N clears them. The search, DONE
       and the code select use the synchronised TRIM. The trim bench allows two more periods.
     - ``sar_tb``: TRIM rising, TRIM falling and RST_N released 1 ps before, at and 1 ps after
       a falling edge, answers 16 and 5; ``trim.residual_mv`` at every corner
   * - DR11
     - CI's trim run of the first cut at tt, sample 3, decided low with VOUT 4.19 mV above VB,
       while the comparator's own bench gave a sigma of 1.27 mV. In the drawn channel, with no
       mismatch, the comparator trips at VOUT 1.9 to 2.5 mV above VB, where its own bench gives
       0.00 mV. The strobe kicks both inputs in the first 0.2 ns of the decision: VB, fed
       through the board's 50 ohm, rises 14 mV and VOUT, held by Ci, 5 mV. A sample number
       also names a different comparator in two benches whose netlists differ, since the kit
       draws mismatch in netlist order.
     - minor
     - ``comp_offset`` measures the comparator inside the channel's analog blocks (VOUT from
       the op-amp, VB through the board's source, the strobe from the switches) by bisection
       in one run, seven strobes, one a period, moving VEXL in each reset phase. The SAR is
       left out, with the code from the fuse sources and DEC into five gate loads, because it
       triples the run time. With no mismatch this agrees with the whole channel within
       0.001 mV. The trip point moves up to 0.6 mV with the bisection's path, a memory of
       earlier strobes whose cause was not found (listed in doc/failures.md). No design
       change: the shift is inside the trim's budget.
     - ``comp_offset.offset_mv`` over 30 samples (``comparator_offset``) and the model's
       Monte Carlo (``mc``), which takes its mean and sigma
   * - DR12
     - At fast and hot on 1.62 V with cap low, INL was 0.176 % and the op-amp's gain 80.45 dB
       at the top of the swing, and the reset switch's PMOS leaked 8.5 nA from VOUT into INN.
     - serious
     - The reset switch's PMOS is removed, since it never conducts at VB. That leak, not the
       gain, set the INL there: without it the first-cut op-amp gave 0.0087 %. The NMOS
       cascodes were still lengthened for 2.5 dB more gain at the top of the swing.
     - ``make crossings`` on the drawn blocks, recorded in the README
   * - DR13
     - The planted start-up fault patched the bias schematic only. With the bias drawn, the
       channel simulates the drawn bias, which kept the start-up device, and the fault would
       no longer be caught.
     - serious
     - The patch removes the kick device from the layout script as well, and the fault's build
       step redraws the bias.
     - ``no_startup.patch`` in ``signoff/bias.toml`` and ``signoff/channel.toml``, both in CI
   * - DR14
     - Magic's MIM generator clamps a plate to 30 um a side, so the op-amp's two 50 um Cc
       plates would come out 3.65 pF against 10.08 pF.
     - serious
     - Cc is eight 25 um units in the schematic and the layout.
     - LVS of the op-amp; ``rz`` and ``loop`` on the extracted op-amp in the channel,
       ``opamp_loop`` in ``signoff/opamp.toml``
   * - DR15
     - An ABAB row is not common-centroid, so a linear gradient is not cancelled, and no DRC,
       LVS or bench looks at placement.
     - serious
     - The sinks, the PMOS mirror and each cascode pair are placed ABBA with dummies, the input
       pair ABBA over BAAB, and the bias's PMOS pair as two units each, ABBA.
     - the finger order that each layout script prints, and the layout pictures in doc/

Review of the block changes
---------------------------

Two changes of this round depart from the plan: the reset switch lost its PMOS, and the bias
was first given lvt degenerated units to hold its draw inside 30 to 50 uA. Both were read by a
reviewer who had no part in them, against the specification and the plan, with block
simulations of the reviewer's own on the kit's models. The bias was then changed back.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The kit spreads the thresholds of nfet_01v8 and nfet_01v8_lvt independently from wafer
       to wafer (sigma 6 mV each), so the lvt bias's output moves about 14 % at 3 sigma of
       their difference, and its draw spans 27 to 55 uA. No CI corner shows it, and at ff
       with -3 sigma the op-amp's input gm falls to 0.72 of tt.
     - serious
     - The core is a constant-gm beta multiplier of standard NMOS again. Its draw was cut to
       3.3 times the output, so it stays at most 44.4 uA over the corners and crossings. The
       floor at ff and -40 C (25.5 uA) stays under the plan's 30 uA, listed in
       ``signoff/pending``.
     - ``startup`` (prints ``draw_ua``) at every corner and crossing
   * - B2
     - With the lvt bias the current no longer followed the resistor, so gm times Rz spread
       0.87 to 1.25 of tt, and the plan's reason for making Rz of the same resistor no longer
       held.
     - minor
     - Fixed with B1.
     - ``rz`` and ``loop`` at every corner
   * - B3
     - The lone NMOS reset switch puts a 3.24 mV step on VOUT, and it moves about 3.3 mV per
       volt of supply, since PHI1 swings to VDDA. Held from 27 C and 1.8 V, it drifts 0.59 to
       0.72 mV at the corners against the plan's 0.5 mV for all drift, so the 20 mV residual
       keeps 3.8 sigma of a 4 mV comparator instead of 3.9.
     - minor
     - No fix is taken, because the measured residuals keep a wide margin against 20 mV (see
       the README). A half-size dummy switch on INN clocked by PHI1B would cut the drift to
       0.28 mV by the reviewer's bench.
     - ``trim.residual_mv`` at every corner with 8 samples

Review of the drawn core
------------------------

The channel as it stood with the specification met (op-amp, bias and switches drawn, model,
flow and datasheet built) was read against its sources, layouts and a clean-clone CI run, with
short runs outside the project. The logic and its timing were found sound. The faults below
were then mended, and the comparator, the reference array and Ci were drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR16
     - The op-amp's output stage reached each rail through one via3 while M7 carries 0.81 to
       0.90 mA, against about 0.48 mA a via3 at 90 C in the kit's technology LEF. M6's via2s
       ran at 85 to 94 % of their limit. No sign-off check looks at electromigration.
     - serious
     - Every junction of a DC supply or output path in the drawn blocks is a via array sized
       for twice its current at ff and 85 C (18 via3 on each output-stage riser, 6 via2 on
       each strap). The layout scripts draw them with ``junction`` from layout/draw.tcl and
       print a table of each junction's cuts and current, written beside the GDS.
     - tests/test_vias.py runs tools/vias.py on every drawn block: it counts the cuts in the
       GDS itself and holds them to twice the current against the technology LEF's limits
   * - DR17
     - Every guard ring was contacted on two sides and tied to its rail by one via on one
       side. M7's N-well ring reached VDDA at one end only, about 4 kohm through li1 from the
       other, around the devices that drive the VOUT pin.
     - serious
     - Rings are contacted on all four sides short of the corners and strapped to their rails
       on both sides. A P+ ring on VSS surrounds M7's well and an N-well ring on VDDA
       surrounds M6. The switches' tap rows turn into contacted columns at both cell edges.
     - the layout scripts and the pictures in doc/; DRC and LVS of each block
   * - DR18
     - The model's agreement row was met by the charge equation plus an injection read from
       the same clocked channel as the step it was compared with. The charge equation alone
       is 0.32 % off, inside the 1 % row.
     - serious
     - The switches' charge on the input node comes from the switches alone with the node's
       own capacitance (model/switching.spice), not from the clocked channel. The model is
       also held to a figure it is not built from, the output at 63.9 pF with code 16, in a
       row of the project's own. The README says that the ideal charge equation alone passes
       the 1 % row.
     - ``model.step_error_pct`` (model_agreement) and ``model.code16_error_mv``
       (model_code16, at most 0.5 mV) at every corner
   * - DR19
     - The channel's benches were not converged at CI's settings: the model's step deck read
       2.986 mV above VB at tt against 4.147 mV with the clock-edge breakpoints, the transfer
       bench had none, and its mid-point moved 1.9 mV with the clock's duty cycle. In the
       settling bench at ff, VOUT in reset alternated by 19 uV from step to step, the
       trapezoidal rule's ringing.
     - serious
     - Every channel deck that reads VOUT includes benches/edge_steps.spice, which holds the
       clock-edge breakpoints and sets Gear integration.
     - doc/convergence.md, made by ``make convergence`` from a sign-off run at tt: each
       figure with a halved time step and with reltol 1e-4 beside CI's own
   * - DR20
     - The Monte Carlo drew from constants typed into the model (the comparator's mean and
       sigma, the op-amp's offset sigma, the injection's spread), so a change to a block
       would not move the yield.
     - serious
     - The mc bench simulates its spreads in its own run, over twelve mismatch samples on
       seeds of its own through the sign-off's header with the kit's mismatch switched on:
       the op-amp's offset, the switches' charge on the input node, the comparator's trip
       point with the channel's source impedances, and replicas of the array's and Ci's
       units.
     - ``mc`` (mc_yield), which prints each spread
   * - DR21
     - The flow's fast corner was ff at 100 C, while hold is worst at ff and -40 C
       (0.1937 ns against 0.2065 ns).
     - minor
     - The flow times the fast library at -40 C as a third corner.
     - ``flow`` (flow_hold, worst of three corners)
   * - DR22
     - The channel simulated a second synthesis of the RTL while the flow placed another;
       nothing tied them.
     - minor
     - sar_tb runs its self-checking cases on the RTL and on the channel's gate netlist, and
       the flow bench runs them on its final netlist, each with the kit's functional models.
       New cases: FUSE changing during a search, TRIM pulses shorter than a period, the clock
       stopped in each phase, and a comparator model that decides on the code held through
       phi2.
     - ``sar_tb`` (logic_bench, logic_reset) and ``flow`` (logic_netlist,
       logic_netlist_reset)
   * - DR23
     - With VB fed through 200 ohm the search at tt ended three codes low (residual 15.9 mV),
       and through 1 kohm five to seven codes low (28.6 to 31.8 mV). The comparator's strobe
       kicked VB by 8 mV through 50 ohm and 30 mV through 1 kohm, and its trip point moved by
       16.7 mV between the two.
     - serious
     - The comparator holds VB on 21.8 pF of MIM units inside its cell, which takes the kick
       to 5.3 mV and the trip point's shift to 0.9 mV between 50 ohm and 1 kohm.
     - ``trim.residual_mv`` with VB through 1 kohm: residual_vb_1k_tt (3 samples at tt) and
       residual_vb_1k (ss and ff)

