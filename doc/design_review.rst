Design review
=============

The plan was reviewed before design, and the findings R1 to R8 changed it. The first circuits
then changed the architecture in four places (the degenerated core, the M4-family copies, the
start-up kick and start device, and the steered trim array), and those changes went through the
same kind of review (A1 to A8). Cases C1 and C2 came from a second reading of the plan and were
simulated on the first-cut circuit. The review of the first cut found R9 to R13. Closing them
changed the architecture again (B1 to B6), and a reviewer who had no part in those changes
worked cases through them on the schematics and the extracted cells (V1 to V3). The review of
the drawn macro found R15 to R20. Closing them changed the flag (push-pull output, falling-edge
detector), the model's start-up and the trim procedure, and a reviewer who had no part in those
changes worked supply dips, brown-outs, slow ramps, hand-edited round files and stimuli the
model was not fitted to through them (E1 to E6). Each line names
the failing case, its severity, what was done and the test or run that covers it. Rows are the
specification's rows in ``signoff/pietrim.limits.toml`` and the project's own rows in
``signoff/pietrim.toml``.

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
       the clamp current printed by the headroom bench, project row st_low at fast_hot, and
       the planted start-path fault (the kill device one copy of M5), which st_low catches.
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
     - A kit rhigh of 215 um (about 0.64 MOhm) under M4. Its spread moves I4 by -13 % (ss, wcs)
       and +19 % (ff, bcs); R9 later showed that the crossed corners fall outside the trim
       range, and B1 replaced it.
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
   * - R9
     - Trim bench at 27 C, 3.3 V: a nominal ff die with wcs passives reads 77.2 nA untrimmed
       and an ss die with bcs passives 137.1 nA, against the 78.9 to 140 nA the array covers.
     - High
     - R4 is rppd (sheet -10 to +10 %) instead of rhigh (-25 to +25 %), and M4 runs in weak
       inversion (W/L 4) to keep the drift near +-10 % (B1). The crossed corners now read 89 and
       119 nA untrimmed.
     - Rows trim_range, iout_trim and trim_lsb at the five corners over 30 samples; the
       crossings study (``doc/crossings.md``).
   * - R10
     - Settled margins over 58 samples at tt: core comparison 3.7 sigma, reference comparison
       3.6 sigma, about 3 sigma at slow_cold.
     - High
     - Area first: M4 400 um2 (its mismatch alone was 2.1 % of the core margin), M2 and M3
       128 um2, the pq copy 346 um2, the sinks 507 and 900 um2, fourteen tref units. Margins
       about 22 and 13 %, each over seven sigma (B2).
     - Project rows flag_core_sigma and flag_ref_sigma (sigma/mean at most 0.2) and
       flag_core_low and flag_ref_low (every sample), match bench, 50 samples, five corners.
   * - R11
     - tt, after start-up: 3.3 to 2.2 V in 10 us dips the outputs to 85 % with rdy high, and
       2.2 to 3.6 V in 1 us overshoots by 68 to 89 % as the kick fires the start path.
     - High
     - The dip came from displacement current: array drains and the feed drain moved with the
       supply. The array is steered onto cascodes held by py, the feed has a cascode, and tref
       and py run between vdd lines (B3, B4); the kick reaches st only while loop_out is low
       (B5). Extracted: 10 us steps at least 95 %, overshoot 3 %; 1 us steps 78.3 % at best
       (CI run at baf7126) after three attempts (``doc/failures.md``), listed in ``signoff/pending``.
     - Project rows step_ready_low (10 us edges) and step_fast_ready_low (1 us edges), step
       bench at tt and slow_cold; the overshoot and the time rdy is low are printed.
   * - R12
     - A curve on the unit-slope line at its first sample and crossing once more counts 1.
     - Medium
     - An end sample within 1 uV of the line is an equilibrium and counts, with its stability
       from the curve beside it.
     - pytest cases with the line met at the first sample, the last, and both.
   * - R13
     - A repeated die gets two codes, an output equal to the input overwrites it, a missing
       output folder ends in a traceback.
     - Medium
     - Each is an error with a non-zero exit and nothing written; a CSV with a byte-order mark
       is read.
     - pytest cases for each, including another spelling of the same path.
   * - R14
     - Noted at the same review: rdy read as high only above 1 V, trim pins driven at the final
       supply from t = 0, 0.1 us print steps.
     - Low
     - rdy is high above half the supply at that moment; the benches drive the pins from a
       register on vdd; the transient decks keep 0.1 us (larger steps stall ngspice on these
       circuits) and the trim sweep is shorter.
     - pytest on the reader; the trim, ramp and zero benches.
   * - B1
     - rppd alone leaves the core about -0.45 %/K: drift -16.6 % at 70 C.
     - High
     - M4 at W/L 4 (weak inversion), with every M4-family device at L = 10 um; R4 0.91 MOhm of
       rppd in 90 drawn segments.
     - Rows drift (and the stretch row, -9.97 % at ff_wcs in the CI run at baf7126), loop rows.
   * - B2
     - Larger flag and core devices load loop_in and pq, which slows start-up.
     - Medium
     - Accepted: ramp settling 42 to 66 us and release 33 to 55 us (CI run at 397a1e1),
       against 100 us; the stretch goals stay open.
     - Rows ramp_settle, zero_settle and their stretch rows.
   * - B3
     - With PMOS steering switches and cascodes, a unit could leave saturation at 2.2 V.
     - Medium
     - The cascodes sit on py, two diode drops under vdd, which leaves the units about 0.55 V;
       the least margin is 167 mV (MF at ff_wcs 70 C, 2.2 V).
     - Row headroom; the crossings study.
   * - B4
     - A cascode bias of its own (4 nA) slowed the ramp to 61 us at slow_cold.
     - Medium
     - The array cascodes use py and the feed cascode's vbf comes from a copy of M2 on pq.
     - Rows ramp_settle, ramp_ready.
   * - B5
     - A kick that only reaches st while the core is off must still start the core from a
       10 us ramp.
     - Medium
     - The switch conducts while loop_out is low; a reset device holds the kick node at ground
       while the core runs.
     - Rows ramp_settle, ramp_ready, ramp_rdy_early; step overshoot printed.
   * - B6
     - The extracted core simulated four to seven times slower than its schematic, which would
       have put CI near two hours: Magic leaves each rppd segment's body as a floating net.
     - Medium
     - The macro's configuration simulates a lighter form of each extraction (``pietrim.lump``):
       bodies folded onto their segments' terminals, supply dummies dropped, parallel units
       merged with m; signoff holds it to the layout and to Magic's capacitance.
     - The bench run times printed by CI; pytest on the reducer.
   * - V1
     - Supply steps with 1 us edges drop rdy for 1 to 10 us (longest at ff_wcs) while the
       outputs stay above 91 % on the schematic.
     - Medium
     - No fix: rdy falling while the supply slews is on the safe side, and 10 us edges do not
       drop it. The step bench prints the time rdy is low after each step.
     - Step bench figures rdy_low_10us_us and rdy_low_1us_us.
   * - V2
     - A die whose flag never asserts prints a margin of about zero, not a negative one, so one
       such die among 50 still passes sigma/mean at most 0.2.
     - Medium
     - Rows on every sample's margin (at least 2 %) beside the sigma rows.
     - Project rows flag_core_low and flag_ref_low.
   * - V3
     - The ramp and headroom decks stopped with 'timestep too small' at ff with both passive
       corners, 0 C, 3.6 V on the first extracted cells.
     - Low
     - The floating resistor bodies of B6 were the cause; with the lighter extraction both
       run (ramp settling 48 us at ff_wcs, 42 us at fast_hot, 0 C, 3.6 V).
     - ``doc/crossings.md`` (headroom and zero at those cases); a ramp run at both.
   * - R15
     - The model row compared the views at 27 C, 3.3 V, where i0 is fitted, so a sign slip in tc1
       or kv1 passed; on a 1 ms ramp at tt the model (vmin fixed at 2.0 V) raised rdy 45 % later
       than the transistors (1.49 V); vsat was not fitted (76 % against 99.7 % at 0.2 V under
       vdd, slow_cold).
     - High
     - err_pct is taken at the corner's own temperature and supply (50 C, 2.7 V at tt). The
       start-up is a start integral above vstart, the reference's slew and an edge, fitted on
       10 us ramps and a slow rise from a held supply and judged on a 1 ms ramp from 0 V; vsat
       is fitted from outputs held under vdd.
     - Rows model_match (off the fit points) and model_ramp_ready (at most 5 % on the 1 ms
       ramp) at tt, slow_cold and fast_hot; pytest on every fit.
   * - R16
     - The trim check passed dies on currents predicted at codes never measured (93 nA at code
       0 passed at a predicted 96.3 nA), and the trim bench ran another procedure.
     - High
     - Trim runs in measured rounds (pick, then check once per round with retry or a final
       status); every status comes from the current measured at the final code, and a die more
       than 1.5 LSB from its pick's expectation fails. The trim, drift and model benches call
       the same functions.
     - Rows iout_trim, trim_range, drift and model_match through the production functions,
       project row trim_status (every sample ends in pass); pytest on the known die, a die that
       does not follow, an overshooting step and every refusal.
   * - R17
     - M3's own n-well on pq had no junction to the substrate in either view (PSP and Magic's
       extraction leave it out): pq 27 to 45 fF light to ground, so the supply-step dip was
       optimistic.
     - Medium
     - The kit's n-well diode of the drawn well's size gives 26 to 33 fF in operation; a 33 fF
       capacitor stands for it at the level above (the diode itself stalled a ramp). A check
       of the simulated netlist finds every PMOS well not at vdd without a junction (it then
       found MDT's in the new flag). pq's route between blocks runs between vdd lines; M3 stays
       in its own well, since the vdd well raised the untrimmed current by 31 % and cut the
       headroom to 170 mV (``doc/failures.md``).
     - Project row well_junctions; the step rows rerun with the junction.
   * - R18
     - On a 1 us fall from 3.6 to 2.2 V the outputs dipped to 77.5 to 79.5 % with rdy high,
       and the step rows ran at two corners only.
     - High
     - A falling-edge detector beside por pulls rdy low when the supply falls faster than about
       0.3 V/us, before any output dips to 80 %; the core comparison's first stage waits about
       12 us so that 10 us edges leave rdy high. The step rows run at the five corners.
     - Rows step_ready_low and step_fast_ready_low, project row step_slow_rdy_low (rdy low at
       most 1 us after a 10 us step), step bench at five corners.
   * - R19
     - rdy's high side was 15 to 20 nA from tref through four PMOS: about 100 us into 1 pF.
     - Medium
     - A keeper gives the NOR's output hysteresis, and a long inverter and a push-pull stage
       drive rdy with no static current.
     - Project rows rdy_edges, rdy_fall_edges (every edge in the step runs, at most 1 us into
       1 pF) and ramp_rdy_rise; iq_typ.
   * - R20
     - Noted at the same review: st_low ran at fast_hot only; line_reg judged the two supply
       ends only; the lighter extraction averaged junction areas by slot when it merged devices
       drawn either way round; a fresh clone's ``make run`` stopped for want of the layout.
     - Low
     - st_low runs at the five corners; the line bench reads six supplies and judges the worst
       slope between neighbours; junction areas are summed per net; ``make run`` and ``make
       test`` install the Python packages and build what they simulate.
     - Rows st_low and line_reg; pytest on the reducer; CI runs ``make run`` first on its clean
       clone.
   * - E1
     - Brown-out: slow_cold, 2.2 V dropped to 0.6 V in 1 us, held 50 us, back in 10 us. In the
       hold the dead inputs let the NOR's output rise and the keeper holds it, so on the way back
       rdy is high from 203.1 to 204.9 us (vdd 1.1 to 1.4 V) with the outputs at 22 to 47 %; the
       same at tt, and after a hold at 0.8 V.
     - High
     - Not fixed. Every window lies below 1.4 V, under the specified 2.2 V and under the supply
       at which the microcontroller leaves reset; a fix needs a supply-level input to the NOR
       with no static current, which is not designed yet. The datasheet says that rdy is
       defined only for a supply inside 2.2 to 3.6 V and must be qualified by the supply
       supervisor after a brown-out. Listed in ``signoff/pending``.
     - Review decks of the brown-out at slow_cold and tt (not in CI).
   * - E2
     - The model bench stopped at tt with 'timestep too small' on its 10 us ramp to 1.45 V once
       the flag had its keeper.
     - High
     - The command benches' decks (trim, drift, model) use chgtol 1e-16 as the zero and step
       decks do; the bench then runs at tt (err_pct -0.114 %).
     - Rows model_match, model_lsb and model_ramp_ready at tt in CI.
   * - E3
     - A sag below the range: slow_cold, 2.2 to 1.0 V in 10 us (0.12 V/us, under the detector's
       trip and shorter than the core stage's 12 us) leaves rdy high with an output at 73 % at
       1.3 V; tt, 3.3 to 1.2 V in 15 us, 72.5 %.
     - Medium
     - Not fixed, for the reason of E1: the dip lies under 1.45 V. Inside 2.2 to 3.6 V every
       slope was covered (10 us and 1 us steps at five corners, 2, 3 and 5 us falls at
       slow_cold, 100 us sags to 1.0 V from the top supply). Listed with E1.
     - Review decks (not in CI); step rows inside the range.
   * - E4
     - A hand-edited round file with a final row that check never writes (pass at 93 nA, or
       out_of_range inside the codes) was carried forward and counted.
     - Medium
     - check refuses a final row whose status is not the one its measured current gives (fail
       aside), or whose code lies more than two codes from the pick, and writes nothing.
     - pytest cases of both edits and of a code too far from the pick.
   * - E5
     - The model after a supply loss: at 0.6 V it gives 9 nA where the transistors give 0.5 nA,
       raises rdy 12 us early on the re-ramp, and never drops rdy on a 1 us fall where the
       transistors drop it for up to 4 us.
     - Medium
     - The datasheet states both limits in the model's section: the start node is not reset by
       a supply loss, and rdy has no falling-edge term.
     - Datasheet text; the model rows judge the start from 0 V only.
   * - E6
     - A step that moved the current the wrong way (103.9 nA at -9, then 106.0 nA at -10 where
       101.7 nA was predicted) was undone, and the die passed on its earlier reading.
     - Low
     - Each step must move the current as its unit predicts, within 1.5 LSB, or the die fails
       at that code.
     - pytest cases of a step against its units either way and of a second step.
