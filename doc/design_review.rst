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
     - Row ``lock_point_vi`` (loop bench) and a logic-bench case with the ss_hot band table. Both are not
       built yet (``lyncet:spec:lock_point_vi``, ``logic-case-r1-band-table``).
   * - R2
     - The lock detector declares lock with VI pinned at a rail and the ring 2.7 % fast.
     - serious
     - Lock needs four 256-cycle windows within one count and VILO and VIHI both low. A VI flag held for a
       window is loss of lock.
     - Logic-bench case with the ring model pinned 2.7 % fast. Not built yet (``logic-case-r2-pinned-vi``).
   * - R3
     - Calibration and relock drive the ring to 916 to 970 MHz at ss_hot, past the divider's tested speed,
       so a swallow is missed and PCODE is calibrated from a miscount.
     - serious
     - Every calibration step moves the ring down. The select settles before the incoming phase rises up
       to 1 GHz. The divider counts right at 1 GHz at ss_hot.
     - Row ``divider_overspeed`` (divider bench at 1000 MHz, ss_hot). The logic-bench check that
       calibration never raises the ring is not built yet (``logic-case-r3-calibration-down``).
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
     - Logic-bench case at ss_hot with 22 nA and 67 nA on VI. Not built yet (``logic-case-r6-leakage``).
   * - R7
     - A ratio step that changes band starts the ring 12 % off and misses the 2 us relock.
     - serious
     - On a band change HOLD presets VI to VMID for half a cycle and the integral pump runs the stored KICK.
     - Row ``relock`` on the loop bench for every one-ratio step. Not built yet (``lyncet:spec:relock``).
   * - R8
     - Phase margin falls to 54.8 degrees at ss_hot where Rp and Cp are both high.
     - moderate
     - The Cp pole is at least 12 fc at ss_hot. Nominal fc is 1.9 MHz and wc/wz 4.75. Codes are geometric,
       7.4 % a step.
     - Row ``phase_margin`` with the calibrated codes. Not built yet (``lyncet:spec:phase_margin``).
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
       so full UP takes the ring from 800 MHz to about 1.26 GHz. Not built yet
       (``logic-case-c1-close-at-16``). The lock bench starts from a 4 ns error only.
   * - C2
     - Codes calibrated at one temperature are never run at the other. A 15 % ring drift needs VI beyond its
       range, and a 25 % fall in pump current or ring gain drops fc below 1.5 MHz.
     - serious
     - For each process corner the model calibrates at one temperature extreme and runs at the other with
       codes held, with rows for VI, bandwidth, phase margin and relock.
     - The ring bench at tt, -40 and 125 C gives 724 and 773 MHz in band 1 at VI = 0.85 V, a 6.7 % spread,
       so the ring's drift stays inside the plan's 8 %. Its VI gain above 0.85 V falls from 562 to
       375 MHz/V from cold to hot, so the loop-gain half of the case holds. Not built yet
       (``model-case-c2-temperature-drift``).
   * - C3
     - The ratio walk waits for a lock indication that takes 41 us, or for none, so a 16 to 32 walk takes
       0.66 ms or slips cycles.
     - serious
     - Each step waits a fixed 50 reference cycles (2 us), independent of the lock detector. The logic bench
       checks a 16 to 32 walk and its total time.
     - Not built yet (``logic-case-c3-walk-timing``).
   * - C4
     - The jitter estimate leaves out the bias block's noise, which reaches the ring through IRING and
       through VMID and Rp, and could add 14 ps.
     - serious
     - The estimate includes the bias output noise from ``.noise`` on IRING, VMID and the pump currents,
       times the ring's measured sensitivity to each, with its own line in the budget.
     - Not built yet (``model-case-c4-bias-noise``).
   * - C5
     - The reference spur is judged on nominal devices, while mismatch of 80 ps equivalent offset raises it
       to about -32 dBc.
     - moderate
     - A second reference-spur row takes 8 mismatch samples from the pump bench, with the same -35 dBc
       limit.
     - Row ``reference_spur_mismatch`` in the project's configuration. It holds: of 8 samples at tt the
       spur spans -67.1 to -34.8 dBc, and one sample misses the limit, so the row is open.
   * - C6
     - A valid request can walk the tile through a ratio marked invalid.
     - moderate
     - A request is refused if any ratio on the path to it is invalid, and the refusal is reported.
     - Not built yet (``logic-case-c6-invalid-path``).
