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
     - One more 128-cycle window on the neighbouring band keeps the slower band unless the faster one lies
       within a fifth of the band step above the target (X10). Each band spans at least 35 % of its centre over
       VI. A ratio whose residual is beyond reach is marked invalid.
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
     - Row ``relock`` (model, every corner) and the transistor run of one band-changing step, ``make
       band-step``: at tt, ratio 29 to 30 (band 2 to 1, KICK -1), the whole transistor loop relocks in
       1.00 us against the model's 0.60 us, and its highest ring period is 802.7 MHz against 770.4 MHz, in
       the period in which BAND switches (schematic with the extracted front end, 5b554e2). The difference
       comes from VI preset 9 mV high, a KDN half cycle 13 % short and a 3.5 mV dip of VMID after HOLD,
       none of which the model has (the note on the band step's transistor run, ``model-band-step-kick``).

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
     - Own row ``step_peak`` (loop bench, model, every corner): the highest output frequency over every
       one-ratio step up and down, band changes with HOLD and KICK included, below 1000 MHz; 890.9, 869.5 and 918.3 MHz at tt, ss_hot and ff_cold in the
       clean-clone CI run of 1c2c974. KUP and KDN are built (see W5).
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
     - Row ``phase_margin_trim_corners``: 56.83, 55.89 and 57.93 deg at tt, ss_hot and ff_cold (model,
       loop bench on a7e1184), with the proportional gain counted at the lock point in three windows (A, B
       and C, each from the preset with the first KICK, FDN at PCODE 0 in B) and ICODE set against the
       measured gain. The logic bench's case t4_drawn_steps runs pump_p with steps of 3 to 11 % (the note
       on the controller's gains at the lock point).
   * - T5
     - With K not 0 the phase pointer rotates through all four phases, so each phase's MUXOUT delay returns
       as a spur at a quarter or half the reference frequency: about -34 dBc for the worst ss_hot divider
       sample, which no row sees.
     - serious
     - More device area in the per-phase path, or FB retimed by DIVCK with its setup margin kept.
     - Rows ``fractional_spur`` and ``fractional_spur_mismatch`` (divider bench, every corner, 8 samples a
       corner), from each phase's MUXOUT delay through the closed loop at its most gain over fc 1.5 to
       2.2 MHz and wc/wz 3.2 to 5.6. The per-phase path is four times larger: the worst sample went
       from -33.0 to -45.2 dBc at ss_hot on the extracted front end (the note on quadrature spacing
       under mismatch).
   * - T6
     - The lock transient plot was from the first landing.
     - minor
     - The plot is redrawn from the latest whole transistor run at tt, and its title names the run.
     - ``doc/plots/lock_transient_tt.png``. Redrawn from the clean-clone CI run of 33a69e6.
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
     - The comparison of P4 is made (see P4), and the band-changing step on transistors is run (see P5).
       The logic bench's pumps are each corner's own, recorded by ``make ring-tables`` into
       ``tests/cases/pumps_*.csv`` with the ring tables. The detector's noise is not in the estimate yet
       (``model-detector-noise``).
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
     - The VP points are at VI 0.75 and 1.15 V, and every gain window starts from the preset with the
       first KICK. The logic bench's leakage cases at ss_hot (+22, -22, +67 and -67 nA, ratios 24 to 32)
       judge PCODE and ICODE against their ideals at the lock point: within one step with 22 nA, and
       three ratios beyond it with 67 nA (listed misses on ``signoff/pending``).
   * - V4
     - Thresholds on the integral count alone leave PCODE's rounding in ωc/ωz, about -16 % at ss_hot,
       ratio 32.
     - moderate
     - Compare the integral count with an integer product of the proportional count and the chosen code's
       measured weight, and centre ICODE so that ss_hot, ratio 32 lands at 14 or lower.
     - Row ``phase_margin_trim_corners`` (see T4). The controller forms G = P·PCODE_WEIGHTS[PCODE] and
       compares Q·ICODE_FACTORS[k] with G² >> 18, one bin edge a cycle over a 16-cycle pause, with both
       weights on the pump deck's recorded code currents. ss_hot ratio 32 lands at ICODE 13 in the loop
       bench and 12 in the logic bench (a7e1184, cb42815).
   * - V5
     - A slow plate hold is the creep again after every band change that opens a bit: 1 % with a 0.3 to
       1 us time constant keeps the phase beyond 100 ps for up to 1.6 us.
     - moderate
     - The clamp on each open plate lifts the plate's bottom above ground about 5 ns after its bit opens.
     - Own row ``ring_open_bit_drift``: bit 3 opened mid-run, at most 0.1 % from 50 ns on, every corner.
       0.0012, 0.0040 and 0.0001 % in the CI run of 7970dc3, against 0.229, 0.316
       and 0.169 % with the plates floating.

Findings on the fourth landing
------------------------------

The netlists of pump_i and the ring's plate hold, the flow, the crossings' notes and table, the DVFS plot, the
lock transient, the open items and the configuration were read after the fourth landing, with a clean-clone CI
run. The whole loop met 37 of its 38 rows at the three corners; the findings lie between the corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - With HOLD low both switches of pump_i's preset divider were off, the preset node floated to 1.50 V,
       and the hold gate's off lvt PMOS carried 140 nA into Ci at ff, 125 °C, 1.71 V: static phase error
       -117.5 ps and reference spur -29.7 dBc with ratio 32's codes.
     - serious
     - While HOLD is low the preset node is tied to the output of pump_i's own follower, which sits within a
       few mV of VI; break-before-make from kit nor2b cells; a 200 um hvt top switch; a stronger preset that
       reaches its level within 20 ns (the design note on the hold tie).
     - Own rows ``static_phase_error_hot_low`` and ``reference_spur_hot_low`` (pump bench at ff_cold with
       125 °C, 1.71 V and ratio 32's codes there, PCODE 5 and ICODE 3), ``pump_i_leakage_hot_low`` (±10 nA)
       and ``pump_i_preset`` (±10 mV after 20 ns). Leakage -139.38 to +1.42 nA, and -117.5 ps, -29.67 dBc to
       -25.3 ps, -52.94 dBc (pump_i and pump benches, schematic of 1e5e0fd); the same figures in the clean-clone
       CI run of 1c2c974.
   * - W2
     - At ss, -40 °C, 1.71 V with high passives pump_i's down pulses carried about 15 % less charge than its
       up pulses, and the reference spur was -32.0 dBc.
     - serious
     - lvt NMOS halves in every steering and forcing gate, narrower pulse gates, wider always-on gates (the
       design note on pump_i's down pulses, with five attempts that did not close the rest).
     - Own rows ``static_phase_error_cold`` and ``reference_spur_cold`` (pump bench at ss_hot with -40 °C and
       ratio 32's codes there, PCODE 8 and ICODE 13): +24.4 ps, -44.17 dBc (schematic of 1e5e0fd);
       the same figures in the clean-clone CI run of 1c2c974. The 5 % match of up and down charge over VI 0.5 to
       1.2 V (own row ``pump_i_pulse_match``) is not met: -15.1 % at tt, -22.2 % at ff_cold, -22.3 % at ss,
       -40 °C (VI 1.2 V), and the inner offset there is 24.4 ps against its 15 ps budget; it stays on
       ``signoff/pending`` (``lyncet:spec:pump_i_pulse_match``).
   * - W3
     - pump_i's code 8 gave 1.0 % less current than code 7 at ff, -40 °C, 1.89 V with high passives, so
       calibration stopped there.
     - serious
     - Every code leg of both pumps, its stage diode and the reference diode are counts of one 0.5 by 1 um
       unit device, so each bit factor is a count ratio at every corner (the design note on the code legs).
     - Own rows ``pump_code_step`` (every corner) and ``pump_code_step_hot_low`` (ff with 125 °C, 1.71 V), at
       least 2 % from one code to the next: 6.33, 6.17 and 6.35 % at tt, ss_hot and ff_cold (pump_codes bench,
       schematic of 1e5e0fd), the same figures in the clean-clone CI run of 1c2c974. The high-passives
       crossing, which no ``at`` reaches: 6.29 % at ff_high_passives (make crossings on 5e45983).
   * - W4
     - Band 0 at VI 1.2 V gave 886.8 MHz at ss_hot against the own row's 880 MHz, and 861.2 MHz at ss,
       -40 °C, 1.71 V, so the ring has no headroom for the wire its layout will add.
     - serious, for the next drawn block
     - Headroom in the ring before it is drawn.
     - Not built (``crossings-ring-top-ss-cold``, with its figure, 860.7 MHz on the ring bench at ss_cold).
   * - W5
     - In the DVFS sequence on the model, one-ratio steps took the output up to 1051 MHz at tt, because KICK
       drove both pumps (T2).
     - moderate
     - KUP and KDN, force pins of pump_i's own; lyncet_ctrl and the model kick pump_i alone, and FUP and FDN
       stay on pump_p for the proportional-gain window. The loop and DVFS benches print each step's excess
       over the higher of its two frequencies.
     - Own row ``step_peak`` below 1000 MHz (890.9, 869.5 and 918.3 MHz at tt, ss_hot and ff_cold in the clean-clone CI run of 1c2c974), the
       excess printed beside it (own stretch row ``step_excess``, 5 % goal, on ``signoff/pending`` as
       ``step-excess-goal``), and the logic bench's walk cases held below the divider's 1 GHz.
   * - W6
     - The lock rows stood after the block rows, so the four whole transistor runs started 28 to 34 minutes
       into CI and set its end (80 to 88 minutes).
     - serious
     - The locked limits list the lock rows first, and the project's copy follows them.
     - The timed clean-clone CI in the README: the clean-clone CI run of 1c2c974 took 42.3 minutes, with the four lock runs started within the first minute and ended 28.9 to 39.9 minutes in.

Findings on the plan for the pump repairs
-----------------------------------------

One reviewer read the specification, the amended architecture, W1 to W6 and the work items that carry them,
and checked the landed pump_i netlist, the crossings' notes and the controller.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The pump bench's own codes (PCODE 8, ICODE 8) read -80.0 ps at ff, 125 °C, 1.71 V before the repair,
       inside the limit, while ratio 32's calibrated codes there gave -117.5 ps; an offset from leakage grows
       as 1/Ii.
     - serious
     - Each crossing row runs at the codes that calibration picks for ratio 32 at that crossing, passed
       through the row's ``at`` (the pump bench reads SIGNOFF_PCODE and SIGNOFF_ICODE).
     - The four crossing rows of W1 and W2, at PCODE 5, ICODE 3 and PCODE 8, ICODE 13, the codes that
       loop_margin picked for ratio 32 at those crossings on the repaired pumps.
   * - X2
     - With the lock rows first the longest lock run with its block runs still set about 55 to 60 minutes,
       and the runs outside the lock runs took about 275 worker-minutes.
     - serious
     - Each bench's CPU-minutes are tabulated after every sign-off run (``make run-cost``); the divider decks
       save only the vectors they read and take a coarser maximum step (11 % fewer iterations, figures within
       about 1 ps); the loop benches run their block characterisations one process at a time; the front
       end's configuration runs one worker beside the loop's (the design notes on the run cost).
     - The timed clean-clone CI with its CPU-minutes by bench in the README: the clean-clone CI run of 1c2c974 took 42.3 minutes, with the four lock runs started within the first minute and ended 28.9 to 39.9 minutes in.
   * - X3
     - pump_i's ladder puts VIHI at 25/36 of VDD, 1.19 V at 1.71 V, while the model and the logic bench used
       1.25 V, so a lock point just under 1.2 V could hold VIHI up and the loop would never declare lock.
     - moderate
     - The model and the logic bench take VILO and VIHI as 9/36 and 25/36 of each corner's VDD, and
       calibration ends each ratio with three flag reads at its farthest windows, with pump_i's comparators
       at read taps inside the flags, and marks the ratio invalid if a flag rises (the design notes on the
       flag reads).
     - Own rows ``vi_flag_margin`` (every lock point) and ``window_flag_margin`` (every calibration
       counting window), each at least 50 mV inside the flags: 327.7, 102.8 and 320.7 mV, and 285.4, 70.2
       and 253.7 mV at tt, ss_hot and ff_cold (model, loop bench on a7e1184); the logic bench's case
       x3_near_flag.
   * - X4
     - The ring bench read every run from 10 ns, and at ss, -40 °C band 15 leaves its balanced point only at
       13.5 ns, so the run gave no figure.
     - moderate
     - The ring and ring_floor benches read each run 8 cycles after the outputs' difference first reaches
       0.4 V.
     - make crossings on 5e45983: ss_cold gives 860.7 MHz for band 0 at VI 1.2 V; the row stays on
       ``signoff/pending`` (``crossings-ring-top-ss-cold``) until the ring has its headroom (W4).
   * - X5
     - A code-step row at the three corners alone missed the thinnest steps: +1.7 % at ff, 125 °C, 1.71 V
       and -1.0 % at ff, -40 °C, 1.89 V with high passives.
     - moderate
     - The code-step row also runs at ff with 125 °C and 1.71 V through ``at``; make crossings judges the
       high-passives crossing.
     - Own row ``pump_code_step_hot_low`` (5.60 % in the clean-clone CI run of 1c2c974)
       and make crossings (6.29 % at ff_high_passives, make crossings on 5e45983).
   * - X6
     - The architecture's integral-gain step gave three 1024-cycle windows with two-cycle nudges, a scheme
       measured two to five codes off with 67 nA of leakage; the controller counts four 256-cycle parts a
       window, each from the preset with the same kick.
     - moderate
     - The architecture's step now describes the landed scheme, and the datasheet's calibration steps say
       the same.
     - The logic bench's leakage cases (R6, ICODE within one step of the leakage-free code at 22 and 67 nA).
   * - X7
     - At ss, -40 °C, 1.71 V the upward kick search stopped after 15 half cycles with band 0 at 786 MHz, so
       ratio 32 was refused.
     - serious
     - Upward limit 23; the model takes pump_i's measured preset.
     - Own rows ``kick_reach`` and ``kick_reach_cold``.
   * - X8
     - At ff, 125 °C, 1.89 V the flag read's four KDN half cycles made 150 mV and refused ratio 16.
     - serious
     - Reads at pump_i read taps inside the flags, selected by FLAGM.
     - Own rows ``calibration_valid_hot_high``, ``pump_i_read_margin``.
   * - X9
     - The datasheet did not say that codes calibrated at one supply need not hold at another within 1.71 to
       1.89 V, and the controller never calibrates again.
     - moderate
     - The datasheet tells the user to reset after a supply change.
     - Datasheet only, no run.
   * - X10
     - At ss, -40 °C, 1.71 V ratio 25 locked on band 0's flat foot (0.711 V), beyond ICODE 15; 625 to
       800 MHz were refused.
     - serious
     - The neighbour step weighs the faster band's excess four times.
     - Own row ``calibration_valid_cold_low``.
