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
       reset switch leaks about 9 pA at ff and 85 C.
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
       pull-down and fails the row at tt and ss (at ff and 85 C leakage alone starts the core
       within 20 us)
   * - R2
     - Slope and output settling are bound on extracted transistors, but the planned extracted
       configurations hold only phase margin, start-up and the switches' own settling. Layout
       parasitics across Cc could cost the ss settling margin with every planned check green.
     - serious
     - Once the op-amp, bias and switches are drawn, the transfer, settling and loop benches run
       on the whole channel with their extracted netlists at every corner.
     - not built yet, listed in ``signoff/pending``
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
