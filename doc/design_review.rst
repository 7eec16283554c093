Design review
=============

The plan was reviewed before design work by reviewers who had only the specification, the plan and the
locked limits. They worked concrete cases by arithmetic and small behavioural loop models, and ran no circuit
simulation. A second reading of the plan added cases C1 to C6, also by reading alone. The table keeps each
fault that held, its severity, the fix, and the row or run that covers it. A covering test that is not built
yet is on ``signoff/pending`` under the key given in the last column.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A sign-only band search ends next to the best band, so VI must make up a whole band step and leaves
       its range (ss_hot, ratio 25 needs VI = 0.37 V).
     - serious
     - One more 128-cycle window on the neighbouring band keeps the nearer band. Each band spans at least
       35 % of its centre over VI. A ratio whose residual is beyond reach is marked invalid.
     - Row ``lock_point_vi`` (loop bench, every ratio at every corner), the logic bench's ss_hot case with
       the measured band table, and the fault ``ctrl_farther_band``, which the ss_hot case catches.
   * - R2
     - The lock detector declares lock with VI pinned at a rail and the ring 2.7 % fast.
     - serious
     - Lock needs four 256-cycle windows within one count and VILO and VIHI both low. A VI flag held for a
       window is loss of lock.
     - Logic-bench case ``r2_pinned``: lock is lost within three windows and not declared again.
   * - R3
     - Calibration and relock drive the ring to 916 to 970 MHz at ss_hot, past the divider's tested speed,
       so a swallow is missed and PCODE is calibrated from a miscount.
     - serious
     - Every calibration step moves the ring down. The select settles before the incoming phase rises up
       to 1 GHz. The divider counts right at 1 GHz at ss_hot.
     - Row ``divider_overspeed`` (divider bench at 1000 MHz, ss_hot), and the logic bench's check in its
       tt, ss_hot and ff_cold cases that calibration keeps the ring within 5 % of the higher of its
       band-search frequency and its target (the target itself lies above every band at the VI preset at
       ss_hot, ratio 32).
   * - R4
     - Matched replica delays leave no early-side margin, so mismatch decides whether MUXOUT dips.
     - serious
     - Make-before-break handover. The replica is shortened so that the outgoing select falls at least
       100 ps after the incoming clock rises, and 100 ps stays on the late side.
     - Rows ``divider_window_corners`` and ``divider_window_mismatch``, each the smaller of both sides of
       every switch.
   * - R5
     - The retimer can power up with two phases on the mux, so MUXOUT sticks and FB never toggles.
     - serious
     - An unselected latch clears in its own window once the selected latch is set. RSTB forces the
       pointer and latches one-hot.
     - Row ``divider_startup``, with runs started by ``.ic`` from stuck and doubly selected states.
   * - R6
     - Leakage onto Ci between two 1024-cycle windows corrupts the integral-gain count by 72 %.
     - serious
     - Three equal windows A, B, C with kicks before B and C. (A + C)/2 - B cancels linear drift.
     - Logic-bench cases at ss_hot with 22 nA and 67 nA on VI, both signs: ICODE within one code of the
       leakage-free code. The windows are counted in re-kicked parts, because one long window let 67 nA move
       VI by 0.37 V.
   * - R7
     - A ratio step that changes band starts the ring 12 % off and misses the 2 us relock.
     - serious
     - On a band change HOLD presets VI to VMID for half a cycle and the integral pump runs the stored KICK.
     - Row ``relock`` on the loop bench for every one-ratio step up and down at every corner, and the
       project's row ``relock_trim_corners`` with the codes at the corners of the trim tolerance.
   * - R8
     - Phase margin falls to 54.8 degrees at ss_hot where Rp and Cp are both high.
     - moderate
     - The Cp pole is at least 12 fc at ss_hot. Nominal fc is 1.9 MHz and wc/wz 4.75. Codes are geometric,
       7.4 % a step.
     - Row ``phase_margin`` with the calibrated codes at every ratio and corner, and the project's row
       ``phase_margin_trim_corners``. The fault ``pump_p_cp_multiplier`` (Cp four times too large) moves it.
       The nominal rows are met. With the codes at the trim corners ss_hot gives 54.1 degrees, because there
       the proportional gain lands 19 % low at ratio 32 (pump_p's upper codes fall short of 7.4 % a step, and
       PCODE is measured at the VI preset, where Kvp is 13 % above its value at lock). Two attempts are
       recorded in the design notes, and the row stays open.
   * - R9
     - The spur budget left out the proportional pump's charge at the static offset.
     - moderate
     - The offset inside detector and pumps is budgeted at 15 ps. The pump bench measures the spur at the
       zero-net-charge offset with VI at the 800 MHz lock point and Ci leakage present.
     - Row ``reference_spur`` on the pump bench, which runs at that offset.
   * - R10
     - The plan's bench times add to about 200 CPU minutes, with no slack for CI.
     - moderate
     - The lock bench runs only the characterisation its presets need and a 2 us transistor run.
     - A timed ``signoff run`` on a clean clone, recorded when the corners close
       (``ci-time-all-corners``).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Closing the loop at ratio 32 after calibration can hold UP on for up to 40 ns. VP then reaches its
       full Ip Rp and the ring heads past 1 GHz, where the divider is not tested and may drop counts, so
       the loop runs away.
     - serious
     - The controller closes the loop at ratio 16, where full UP stays near 600 MHz, and then walks to the
       requested ratio. The logic bench checks that the model's ring stays below 1 GHz from every starting
       phase.
     - The case holds for the schematic: the pump bench gives Ip Rp = 0.345 V and Kvp = 1.33 GHz/V at tt,
       so full UP takes the ring from 800 MHz to about 1.26 GHz. The logic bench's tt case closes at 16,
       and the model's ring stays below 1 GHz from 16 starting phases (peak 597 MHz).
   * - C2
     - Codes calibrated at one temperature are never run at the other. A 15 % ring drift needs VI beyond its
       range, and a 25 % fall in pump current or ring gain drops fc below 1.5 MHz.
     - serious
     - For each process corner the model calibrates at one temperature extreme and runs at the other with
       codes held, with rows for VI, bandwidth, phase margin and relock.
     - The ring bench at tt, -40 and 125 C gives 724 and 773 MHz in band 1 at VI = 0.85 V, a 6.7 % spread,
       so the ring's drift stays inside the plan's 8 %. Its VI gain above 0.85 V falls from 562 to
       375 MHz/V from cold to hot, so the loop-gain half of the case holds. The model run
       ``make model-drift`` calibrates at -40 C and runs at 125 C with the codes held, and the reverse,
       outside CI; its figures are in the datasheet.
   * - C3
     - The ratio walk waits for a lock indication that takes 41 us, or for none, so a 16 to 32 walk takes
       0.66 ms or slips cycles.
     - serious
     - Each step waits a fixed 50 reference cycles (2 us), independent of the lock detector. The logic bench
       checks a 16 to 32 walk and its total time.
     - Logic bench, tt case: a 16 to 32 walk at exactly 50 cycles a step.
   * - C4
     - The jitter estimate leaves out the bias block's noise, which reaches the ring through IRING and
       through VMID and Rp, and could add 14 ps.
     - serious
     - The estimate includes the bias output noise from ``.noise`` on IRING, VMID and the pump currents,
       times the ring's measured sensitivity to each, with its own line in the budget.
     - Row ``jitter``, whose printed budget has lines for IRING, VMID, IPU and IIU.
   * - C5
     - The reference spur is judged on nominal devices, while mismatch of 80 ps equivalent offset raises it
       to about -32 dBc.
     - moderate
     - A second reference-spur row takes 8 mismatch samples from the pump bench, with the same -35 dBc
       limit.
     - Row ``reference_spur_mismatch`` in the project's configuration. After the pump repairs of L1 its
       8 tt samples give -47.4 to -35.07 dBc (clean-clone CI run of 7970dc3), so the row is met with 0.07 dB to spare, inside the pump bench's numerical spread of up to 1 dB in some samples.
   * - C6
     - A valid request can walk the tile through a ratio marked invalid.
     - moderate
     - A request is refused if any ratio on the path to it is invalid, and the refusal is reported.
     - Logic-bench case ``c6_invalid_path``: a request across the invalid ratio is refused with
       ``refused`` high, and one short of it is accepted.

Findings on the first landing
-----------------------------

The whole transistor loop, its benches and CI were read as at a design review after the first landing, and two
trial runs checked L1 and L3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Static phase error and reference spur sit at their limits: -111.4 ps at ss_hot in the lock bench,
       -99.5 ps and -34.8 dBc in the worst of 8 tt samples of the pump bench. Most of it is the integral
       pump's up and down charge imbalance at the lock point.
     - serious
     - Both pumps steer always-on sources to their output or to a dump node held at the output's
       voltage, and a replica-bias amplifier holds pump_i's down current equal to its up current at VI. A
       21 fF load on REF inside the detector matches its edge to FB's.
     - Rows ``static_phase_error`` (every corner), ``static_phase_error_mismatch`` and
       ``reference_spur_mismatch``. The pump bench gives +10.2, -15.2 and -14.1 ps, and its 8 tt samples -10.6 to +35.6 ps and -47.4 to -35.07 dBc; the lock bench's whole transistor runs give +7.8, -22.3 and -12.2 ps (CI run of 7970dc3).
   * - L2
     - VMID noise reaches the ring through Kvp, about 9 ps rms alone, because VP is referred to VMID and the
       ring's VP input to VSS.
     - serious
     - The VMID followers' gates are filtered to about 45 kHz, which takes VMID from 52 to 4.5 nV/rtHz at
       1 MHz (bias block alone, .noise at tt). The jitter estimate carries VMID, IRING, IPU and IIU, each
       times the ring's measured sensitivity to it.
     - Row ``jitter``, whose printed budget has a line for each bias output. The estimate is 11.3 to 12.2 ps at the three corners (model, CI run of 7970dc3).
   * - L3
     - The lock transient ran on PCODE = ICODE = 8, which puts the crossover near 2.8 MHz.
     - moderate
     - The lock bench starts from the codes that the controller's calibration picks at that corner, and the
       model runs the same step.
     - Rows ``bandwidth``, ``phase_margin`` and ``model_agreement``. The lock bench starts from the calibrated codes, and the whole transistor loop agrees with the model to 5.6 % (tt), 6.8 % (ss_hot) and 8.8 % (ff_cold) (CI run of 7970dc3).
   * - L4
     - CI took 70 minutes, mostly four whole-transistor lock runs of 33 to 52 minutes listed last.
     - serious
     - The lock bench is listed first and each run ends once its judged cycles are done. Corners whose
       whole-transistor run would take over 30 minutes use the two-run substitute (replaced by a whole run at every corner, see T9).
     - The timed clean-clone CI in the README. The CI run of 7970dc3 started the four whole transistor lock runs 12.3 to 12.8 minutes in and took 51.1 minutes.
   * - L5
     - Three VI points a band miss the curvature of the tuning line, which changes the integral gain by
       up to 2x across a band.
     - moderate
     - The model interpolates a table of at least 9 VI and 3 VP points in every band, taken from one
       transient per band with VI ramped slowly.
     - Rows ``model_agreement``, ``bandwidth`` and ``phase_margin`` at every ratio. 9 VI and 3 VP points in every band, from settled dwells in one transient per band.
   * - L6
     - Only OUTP and OUTN of the ring carried a wire load. With 8 fF on every node the ring's top falls
       from 893 to 844 MHz at ss_hot and the lock point moves past 1.2 V.
     - serious
     - Every ring node carries 6 fF (70 um of met1 from the floorplan), and the VI transconductor's
       mirror is stronger, so band 0 keeps about 12 % above 800 MHz at ss_hot with VI at 1.2 V.
     - Rows ``range_high`` and ``lock_point_vi`` at ss_hot. Band 0 gives 886.8 MHz at ss_hot with VI at 1.2 V, and VI at lock reaches 1.09 V at most (CI run of 7970dc3).
   * - L7
     - The lock rows judged only the FB to REF error, so a divider that miscounts by one every cycle still
       passes.
     - moderate
     - The lock bench counts ring cycles in every judged reference cycle.
     - Rows ``lock_count`` (every corner) and ``lock_count_phase_steps`` (tt, ratio 31). 0 count errors in every reference cycle of the whole transistor runs at every corner (CI run of 7970dc3).
   * - L8
     - A clean clone failed its CI on a slower host, because the lock bench stopped ngspice after 60 minutes
       of wall time.
     - serious
     - No bench holds a wall-clock limit. Runs are bounded by simulated time and steps, and signoff's
       ``minutes`` is the only time-out.
     - The timed clean-clone CI in the README, and ``test_run_sets_no_clock_on_ngspice``.

Findings on the plan for the controller, the model and the corners
------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With calibrated codes a 4 ns step undershoots to about -610 ps and creeps back with a 0.28 us time
       constant, so a run that ends at 1.2 us misreads lock and adds about -50 ps to the static phase error.
     - serious
     - The model, run from the same start, says when the step's residue is below 5 ps. Lock and static
       phase error are judged on the eight cycles after that, and the run ends there.
     - Rows ``lock_typical``, ``lock_corners``, ``static_phase_error`` and ``model_agreement``. A 1 ns step is judged after the model's residue falls below 5 ps (cycle 35 at tt).
   * - P2
     - The integral gain and KICK were measured at VMID but used at the lock point, where the ring's VI
       slope can be twice as steep, so phase margin falls to 50 degrees at ss_hot.
     - serious
     - The integral gain is measured around each ratio's own lock point, and KICK is found again at the
       stored ICODE.
     - Rows ``phase_margin`` and ``relock``, and the logic-bench case with the measured curved tuning
       table. The logic bench's P2 case passes, and the phase margin is at least 57.7 degrees at every ratio and corner (model).
   * - P3
     - A fault caught by the loop bench reruns it at every corner on a share of the cores, and a tuning
       table of separate transients costs 27 minutes a corner.
     - serious
     - The loop bench takes one transient per band with VI ramped, and stays under 5 minutes a corner on
       one core.
     - The loop bench's run time in the timed CI. 3.5 to 3.7 minutes a corner on one core.
   * - P4
     - A settling run with a behavioural FB edge would take the static phase error from a path without
       divn's output flip-flop, its wire and its load.
     - moderate
     - The settling run keeps REF's kit buffers and divn's output flip-flop on transistors, and the pump
       bench drives the detector through the same paths. The whole transistor loop now runs at every
       corner (T9), so the lock bench's FB edge is the circuit's own.
     - Row ``static_phase_error``, each figure naming its run. The pump bench gives +10.2, -15.2 and
       -14.1 ps against the lock bench's +7.8, -22.3 and -12.2 ps at tt, ss_hot and ff_cold, within
       7.0 ps (CI run of 7970dc3).
   * - P5
     - HOLD dumped Ci's charge onto VMID at every band change, stepping the ring by up to 28 %.
     - serious
     - HOLD presets VI from a divider of its own inside pump_i through a wide switch, so Ci's charge no
       longer lands on VMID.
     - Row ``relock`` and the recorded transistor run of one band-changing step. Row ``relock`` is met at every corner (model). The transistor run of one band-changing step is not made yet (``run-ratio-step-transistors``).

Findings on the third landing
-----------------------------

The controller, the model, the loop, lock and logic benches, the pumps, the ring, the bias, the drawn front end,
the datasheet and the open items were read after the third landing, with the logs of a clean-clone CI run in
which the lock bench took the whole transistor loop at every corner. The findings were worked by arithmetic from
those figures, and the model was rerun from the lock bench's own block runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The model disagreed with the whole transistor loop by 52 to 56 % of a 1 ns step, because the ring ran
       0.78 to 0.98 % slower at the preset VI than its tuning table said. The table's deck lacked the analog
       top's wire loads (4 fF on each ring output alone moved it 0.89 %), and the open band plates crept.
     - serious
     - The ring's wire loads are one subcircuit (``ring_wires``) that the analog top and every ring deck
       instantiate. The table is taken with pump_p idle on the bias, settled dwells at the loop's time step,
       and VP points at VI 0.75 and 1.15 V. A clamp holds every open band plate. The model also starts from
       the circuit's measured free-running offset.
     - Row ``model_agreement`` on the whole transistor loop at every corner, and the own row
       ``free_running_offset`` (±0.2 %). In the CI run of 7970dc3 the model agrees to 5.6, 6.8 and 8.8 % of the step at tt,
       ss_hot and ff_cold (6.2 % at tt, ratio 31), and the offset is +0.021, -0.078 and +0.083 %.
   * - T2
     - KICK forces both pumps, so VP is pulled too and the model's ring peaks at 1.08 to 1.15 GHz in some
       one-ratio steps, past the divider's 1 GHz.
     - serious
     - Force pins of pump_i's own (KUP, KDN) for KICK and the integral-gain step; VP is left to the detector.
     - Not built yet (``kick-forces-pump-p``). An own row will hold the highest output frequency over every
       one-ratio step below 1000 MHz.
   * - T3
     - pump_p's idle current goes into VMID, which VP is referred to, so its noise reaches the ring through
       Kvp: 8.1 ps of the 11.8 ps jitter estimate at tt.
     - serious, performance
     - As amended by V1.
     - Row ``jitter`` and the stretch row ``jitter_stretch``. Not built yet (``pump-p-idle-into-vmid``). The
       attempt at the stretch row recorded so far is on the model (the design note on the jitter stretch row):
       the idle term four times lower, computed from the same noise runs, gives 8.7 to 9.2 ps.
   * - T4
     - PCODE is counted at the 0.85 V preset, where Kvp is up to 13 % above its value at lock, with code
       thresholds on ideal steps, so phase_margin_trim_corners falls to 54.1 degrees at ss_hot.
     - moderate
     - Measure the proportional gain at the lock point in three windows and set ICODE from the measured G.
     - Row ``phase_margin_trim_corners``, still on ``signoff/pending``, and ``gain-at-lock-point``. The
       tuning table's VP slope at the lock point now reads 0.4 to 1.3 % below the ring's own (was 3.8 to 6.5 %).
   * - T5
     - With K not 0 the phase pointer rotates through all four phases, so each phase's MUXOUT delay returns
       as a spur at a quarter or half the reference frequency: about -34 dBc for the worst ss_hot divider
       sample, which no row sees.
     - serious
     - More device area in the per-phase path, or FB retimed by DIVCK with its setup margin kept.
     - Not built yet (``quadrature-mismatch``, ``fractional-spur-row``).
   * - T6
     - The lock transient plot was from the first landing.
     - minor
     - The plot is redrawn from the latest whole transistor run at tt, and its title names the run.
     - ``doc/plots/lock_transient_tt.png``. Redrawn from the CI run of 7970dc3.
   * - T7
     - The lock bench calibrated ratio 32 alone and took ICODE 6 at tt, where the whole calibration gives 7.
     - moderate
     - The lock bench takes its presets from the whole calibration, ratios 16 to 32, and prints that table
       with the ratio it uses marked.
     - The lock bench's log. At tt, ratio 32 the lock bench now runs ICODE 7, the loop bench's
       code (CI run of 7970dc3).
   * - T8
     - Leftovers: the band-changing step on transistors, the detector's noise, the logic bench's pump
       currents scaled from tt, and the pump bench's static phase error against the lock bench's.
     - moderate
     - Build each as P4, P5 and C4 ask.
     - The comparison of P4 is made (see P4). The rest is not built yet (``run-ratio-step-transistors``,
       ``model-detector-noise``, ``logic-bench-pump-stand-ins``).
   * - T9
     - The lock bench chose its run from the seconds its ten-cycle run took, so the same commit ran the
       whole loop on one host and a behavioural substitute on another, with different verdicts.
     - serious
     - The whole transistor loop runs at every corner. Its length comes from the model's plan, a count,
       bounded by ``--most-cycles`` in the configuration; a longer plan fails the bench.
     - The timed clean-clone CI in the README. The CI run of 7970dc3 ran the whole loop at every corner in 1362 to
       2070 CPU seconds a run and took 51.1 minutes.

Findings on the plan for the loop repairs
-----------------------------------------

One reviewer read the specification, the architecture with the changes for T1 to T5, the findings above, and
the landed blocks, controller, model and notes, and worked cases by arithmetic and with the model on the
recorded tables. Nothing was simulated in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A dump node of its own, held at VMID's level by a follower, sits 3 to 45 mV off VP, and 190 fF of
       pump_p's switch drains turn each mV into 0.19 fC a cycle, which takes the worst tt sample's spur past
       -35 dBc.
     - serious
     - Keep the dump at VP's resting level: dump into VMID with its impedance lowered about fourfold between
       10 kHz and 2 MHz, or into a node that follows VP within about 1 mV.
     - Rows ``reference_spur_mismatch`` and ``jitter``. Not built yet (``pump-p-idle-into-vmid``).
   * - V2
     - A tuning table under the whole divider would add about 14 CPU minutes to each of nine tables in CI.
     - serious
     - The table keeps its light DIVCK load (the whole divider moved the ring by nothing measurable) and takes
       the analog top's wire loads, which cost nothing.
     - Own row ``free_running_offset`` and the timed clean-clone CI. The offset is within ±0.09 % at every corner (CI run of 7970dc3), and the
       characterisation at tt takes about 30 CPU seconds more than before.
   * - V3
     - One kick and three 512-cycle gain windows span 62 us, so at ss_hot VI drifts about 0.19 V with 67 nA of
       leakage and PCODE lands a code low; lock points below 0.85 V read an extrapolated Kvp.
     - moderate
     - Start each window from the preset with the same KICK, and add VP points at VI levels that span every
       lock point.
     - The VP points are at VI 0.75 and 1.15 V. The restarted windows and the logic-bench cases at 22 and
       67 nA are not built yet (``gain-at-lock-point``).
   * - V4
     - Thresholds on the integral count alone leave PCODE's rounding in ωc/ωz, about -16 % at ss_hot,
       ratio 32.
     - moderate
     - Compare the integral count with an integer product of the proportional count and the chosen code's
       measured weight, and centre ICODE so that ss_hot, ratio 32 lands at 14 or lower.
     - Row ``phase_margin_trim_corners``. Not built yet (``gain-at-lock-point``).
   * - V5
     - A slow plate hold is the creep again after every band change that opens a bit: 1 % with a 0.3 to
       1 us time constant keeps the phase beyond 100 ps for up to 1.6 us.
     - moderate
     - The clamp on each open plate lifts the plate's bottom above ground about 5 ns after its bit opens.
     - Own row ``ring_open_bit_drift``: bit 3 opened mid-run, at most 0.1 % from 50 ns on, every corner.
       0.0012, 0.0040 and 0.0001 % in the CI run of 7970dc3, against 0.229, 0.316
       and 0.169 % with the plates floating.
