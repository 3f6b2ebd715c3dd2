Design review
=============

The plan was reviewed before design, and the findings R1 to R8 changed it. The first circuits
then changed the architecture in four places (the degenerated core, the M4-family copies, the
start-up kick and start device, and the steered trim array), and those changes went through the same kind of
review (A1 to A6). Cases C1 and C2 came from a second reading of the plan and were simulated on
the first-cut circuit. Each line names the failing case, its severity, what was done and the
test or run that covers it. Rows are the specification's rows in ``signoff/pietrim.limits.toml``
and the project's own rows in ``signoff/pietrim.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - A diode clamp from py to loop_out needs about 2.24 V to pass 10 nA at slow_cold 2.2 V
       and passes tens of nA at fast_hot 3.6 V in operation.
     - High
     - The clamp runs from the start node st to loop_out. A 700 um pull-up holds st high at
       zero current and the kill device (two copies of M5) pulls it low once the core runs, so
       the clamp is reverse biased in operation.
     - Rows loop_one, loop_gap (the clamp is a DC part of the loop), zero_settle at slow_cold,
       the clamp current printed by the headroom bench. The planted clamp fault is not built
       yet (pending).
   * - R2
     - Copies of I1 and I5 agree during start-up, so a flag built on them is ready at once.
     - High
     - The flag compares the fast side (a sink of the M4 family, gate on loop_in) with the slow
       side (a PMOS copy on pq), with the sink at (1 - d) of the copy so that the PMOS side wins
       in steady state. The decision node is high for ready and reaches rdy through an inverter
       and a NOR, which also holds rdy low while st or a power-on node is high. (An odd count
       fits only a node that is low for ready.)
     - Rows ramp_ready, ramp_ready_low, zero_ready, zero_ready_low; project row ramp_rdy_early.
   * - R3
     - G = 0.5 leaves 25 mV of gap at 50 mV from the crossing and no headroom for M4.
     - High
     - The undegenerated core measured G = 0.30 to 0.42 (A1). M4 is degenerated, which brings G
       to 0.10 to 0.20 over corners, temperature ends and supply ends. gap_mv is the vertical
       distance, defined once in ``pietrim.crossings``.
     - Rows loop_gap, loop_slope, headroom; pytest case of a line of slope 0.6 (gap 20 mV).
   * - R4
     - The inverse Widlar current is CTAT, about -1 %/K whatever its sizes.
     - High
     - Measured +32 % and -40 % at 0 and 70 C for the M1 branch. The trim reference copies the
       degenerated M4 branch instead, which is nearly flat, and a small positive-TC share in
       the trim block trims the residual (A2).
     - Rows drift and drift_stretch at every corner.
   * - R5
     - Fifty to seventy trim units on pq load the slowest node, and Nb = 34 leaves no margin
       on the LSB.
     - High
     - The array has its own reference diode, Nb = 40, units of 16 um2. The feed is two M4
       fingers, so a unit carries about 1.8 nA and tref slews twice as fast.
     - Rows trim_lsb, trim_range, and the ramp and zero rows at codes -16, 0 and +15.
   * - R6
     - A binary pin sweep hides the centre carry and cover_lsb could not go negative.
     - Medium
     - Every trim figure is on the signed axis; cover_lsb = min(c + 16, 15 - c).
     - pytest cases of an out-of-range die and of an error on the centre carry.
   * - R7
     - The trim bench as 32 separate transients a run would take hours of CI.
     - Medium
     - One transient a run steps the pins through the codes; faults aim at short benches.
     - The CI run time, printed for each bench.
   * - R8
     - The trim procedure turned impossible currents (negative, inf, nA read as A) into codes.
     - Medium
     - The CSV header names the unit; a current that is not finite, not positive or outside
       30 to 300 nA is an error with a non-zero exit and nothing is written.
     - pytest cases for each input.
   * - A1
     - Without degeneration G is 2 (gm/I of M1)/(gm/I of M2), 0.30 to 0.42 here, and the gap
       falls to 27.5 mV at fast_hot 70 C.
     - High
     - A kit rhigh of 250 um (about 0.74 MOhm) under M4. Its spread moves I4 by -13 % (ss, wcs)
       and +19 % (ff, bcs), which the trim range covers.
     - Rows loop_gap, loop_slope, trim_range.
   * - A2
     - The trim feed and the flag sinks share the degeneration node tail, so a flag sink that
       leaves saturation while not ready moves the core's operating point.
     - Medium
     - Every tail sink is sized against one W/L of M4 in total; the effect only acts while the
       flag reads not ready, before the outputs count.
     - Rows ramp_settle and zero_settle, whose final values come after the flag settles.
   * - A3
     - The grounded-gate pull-up alone charges st and its 70-device stack in 30 to 50 us from a
       10 us supply ramp, and at slow_cold the clamp's few nA take 30 us more to turn the loop.
     - Medium
     - Two 100 um2 PMOS gates from vdd to st lift st during the ramp (no DC current, so the
       sweep does not see them), and a start device on py, gated by st, turns M1 on directly.
       It is off once the kill device holds st low, and the sweep covers it as a DC part.
     - Rows ramp_settle and ramp_ready at slow_cold.
   * - A4
     - Inside a common-gate stack (M1, the pull-up) every device but the drain-end one is in
       triode by construction, and the kill device is a switch in triode.
     - Low
     - The headroom bench judges the drain-end device of each stack and leaves out stack
       members and the kill device by name. The flag is not a bias device.
     - Row headroom.
   * - A5
     - The broken-loop DC sweep failed to converge at one point at slow_cold 2.2 V 0 C, which
       read as two extra crossings.
     - High
     - 10 TOhm shunts (0.1 pA at 1 V) and 200 DC iterations in the loop deck.
     - Row loop_one at every corner and sample.
   * - A6
     - Gear integration with the shunts stalls when the zero-current state is released.
     - Medium
     - Transient decks run gear without shunts.
     - Rows zero_settle, zero_ready.
   * - C1
     - Loading s = -1 after ready switches 15 segment gates from vdd onto tref, which shares
       charge and dips the outputs while a flag that watches only the core stays high.
     - High
     - Simulated on the gate-switched array: itrim fell by 83 % for 16 us at tt. The array now
       keeps every unit on tref and steers segment drains to itrim or to a dump diode, so tref
       sees no charge. The worst dip is now 93 % of the lower final, for under 1 us.
     - Project row retrim_ready_low (codes -1, -16 and +15 loaded at 300 us, judged against
       the lower of the finals before and after the load).
   * - C2
     - tref carries the largest gate area of the macro and settles after the core, so a flag
       that watches the core rises early.
     - High
     - A second comparison: a sink of the M4 family against a PMOS copy on tref, ready only
       when both agree and st is low.
     - Rows ramp_ready_low and zero_ready_low at codes -16, 0 and +15.
   * - A7
     - A steered array keeps every unit on, so the off segments' current (up to 31 units, about
       55 nA at s = -16) flows in the dump, and an off drain at vss had to be recharged when it
       joined.
     - Low
     - The dump is a diode like the distribution input, so an off drain stays near the itrim
       level. The dumped current is counted in the quiescent current at the centre code.
     - Rows iq_typ and retrim_ready_low.
   * - A8
     - The flag's sinks share tail with the trim feed, so their size moves the core's operating
       point and the centre of the trim range.
     - Low
     - The resistor under M4 was set with every tail load present (215 um for 0.3 % at tt).
     - Row function_typ, and iout_trim and trim_range at every corner.

