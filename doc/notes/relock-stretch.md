# Relock within 1 us after a ratio step

A one-ratio step changes the ring's frequency by one reference frequency (25 MHz) and, because the divider takes the new ratio before the ring has moved, steps the FB phase by one ring period. With no feed-forward the loop must integrate the whole frequency step itself. At tt the worst step, 19 to 18 inside band 7, reaches -3.56 ns of phase error 160 ns after the step and then decays by a factor of 0.79 every 80 ns, the loop's slow pole near its zero (about 0.34 us). It crosses 100 ps at 1.52 us. A band change is kicked to its new lock point, but the kick is counted in half reference cycles at the stored ICODE, and one half cycle moves the ring by Gi times 20 ns, about 19 MHz at ratio 32. The quantisation leaves up to half of that, and the slow pole sets how long its tail lasts. These two effects set the relock of every step today (1.52, 1.48 and 1.48 us at tt, ss_hot and ff_cold).

The attempts below ran on the model. Baseline and bench figures come from `signoff sim signoff/lyncet.toml loop --corner CORNER --out /work/runs/stretch/runs/NAME` on a worktree of commit b6c7977 on 22 Dec (schematics, extracted divider front end). Figures marked "replay" come from the same runs' block data (`ring_table.csv` and `pumps.log` of each run), calibrated and stepped again on the model with the loop bench's own functions and no new simulation. The replay gives exactly the bench's figures on the unchanged code. With moved targets a count that sits on a code edge can fall the other way, because the table is read back from its file: at fc 2.1 MHz and wc/wz 5.25 the replay found every ratio valid at ss_hot, and the bench marked ratio 32 invalid.

## Attempts

| Attempt | Relock tt / ss_hot / ff_cold | Other rows |
| --- | --- | --- |
| Baseline (bench, runs base_tt, base_ss_hot, base_ff_cold) | 1.52 / 1.48 / 1.48 us | PM 59.3 / 57.7 / 60.5 deg, trim PM 56.0 / 54.1 / 57.3 deg, trim relock 1.88 / 1.76 / 1.84 us, highest 1051 / 952 / 1012 MHz |
| 1. Targets fc 2.0 MHz, wc/wz 4.75 (replay) | 1.40 / 1.40 / 1.32 us | trim PM 55.6 / 53.3 / 55.7 deg, ss_hot worse than today |
| 1. Targets fc 1.9 MHz, wc/wz 4.25 (replay) | 1.32 / 1.32 / 1.28 us | one ratio invalid at ss_hot |
| 1. Targets fc 2.2 MHz, wc/wz 3.75 (replay) | 0.96 / 1.28 / 0.96 us | PM 53.7 / 56.7 / 54.6 deg, 17 ratios invalid at ss_hot |
| 1. Targets fc 2.1 MHz, wc/wz 5.25 (bench, runs band_*) | 1.44 / 1.36 / 1.40 us | ratio 32 invalid at ss_hot (ICODE 15) |
| 2. HOLD and KICK on every step, both pumps forced (replay, tt) | 1.40 us | highest 1160 MHz |
| 2. HOLD and KICK on every step, pump_i alone (replay) | 0.96 / 1.04 / 1.04 us | trim relock 1.36 / 1.32 / 1.28 us |
| 3. Inside a band, kick by the difference of the stored kicks, no HOLD, pump_i alone (replay) | 1.12 / 1.04 / 1.04 us | |
| 4. Kick counted at ICODE 0, HOLD and KICK on every step, pump_i alone (replay) | 0.84 / 1.12 / 0.92 us | |
| 5. Kick counted at ICODE 0, band changes with HOLD, steps inside a band by the difference without HOLD, pump_i alone (bench, runs relock_*) | 0.96 / 0.84 / 0.96 us | PM 59.3 / 57.7 / 60.5 deg, fc 1.81 to 2.06 / 1.62 to 1.99 / 1.89 to 2.06 MHz, trim PM 56.0 / 54.1 / 57.3 deg, trim relock 1.40 / 1.24 / 1.28 us, highest 838 / 829 / 842 MHz, jitter 11.59 / 11.26 / 12.19 ps |

The calibration's targets (attempt 1) were swept over fc from 1.9 to 2.2 MHz and wc/wz from 3.75 to 5.25 at every corner, with the trim corners. Relock falls by 0.12 to 0.20 us for each 0.5 taken off wc/wz, and the least phase margin by 0.5 to 2.1 deg. Near 1 us (fc 2.1 to 2.2 MHz, wc/wz 3.75) the margin is 53.7 to 55.9 deg at tt and ff_cold, the trim-corner margin 50 to 53 deg, and at ss_hot the integral code runs off the top of its range, so calibration marks ratios invalid. The best pair that kept every met row, fc 2.0 MHz with wc/wz 4.75, gave 1.40, 1.40 and 1.32 us.

Attempts 2 to 5 change the controller's step sequence and need force pins of pump_i's own (KUP and KDN, the fix that the architecture already plans for the kick). With today's shared FUP and FDN, a kick on every step also pulls VP and the loop's correction drives the ring to 1160 MHz, so attempt 2 with both pumps forced is worse than today. With pump_i alone, a kick on every step brings the steps inside a band near 1 us, but the HOLD half cycle and the ramp from the 0.85 V preset cost up to 5 ns of phase at ss_hot, where ratio 32 locks at 1.085 V. Attempt 3 removes that excursion inside a band, and attempt 4 makes the kick finer, because ICODE 0 gives half cycles about 1.5 to 1.7 times smaller than the stored codes at tt, 2.4 to 2.7 times at ss_hot and 1.1 to 1.2 times at ff_cold (nominal code steps). Attempt 5 combines both. The calibration already finds the kick at ICODE 0 (its first kick search), so attempt 5 stores that kick and drops the second search at the stored ICODE.

Attempt 5 meets 1 us at every corner and keeps every loop row as it was (ss_hot's trim-corner margin stays at 54.1 deg, an open row). pytest passes with its tests updated. It was not proposed for landing alone, because the logic bench then misses one check: the controller's table no longer matches calibrate.py's, since lyncet_ctrl still stores the kick at the stored ICODE (`signoff sim signoff/lyncet.toml logic`, run relock_logic, 1 failure). The whole transistor loop was not run with it.

## What the rest takes

Attempt 5 needs three changes that land together: pump_i's own force pins in the schematic and the analog top, lyncet_ctrl storing the kick of its first search and kicking at ICODE_MEASURE, and a step inside a band that kicks by the difference of two table entries (up to 30 half cycles) without HOLD. Its margin is one FB edge at tt and ff_cold (0.96 us against 1 us, read every 40 ns), and at ss_hot ratio 32 needs 13 of the 15 half cycles that KICK_LIMIT allows.

For more margin the kick must be finer still. A kick of exactly the right length (replay, no quantisation) relocks in 0.64, 0.64 and 0.52 us with the steps of attempt 5, and in 0.80, 0.76 and 0.76 us when the kick search's count leaves half a count of its 128-cycle window. A kick much finer than a half cycle at ICODE 0 would therefore leave the count's resolution as the limit, about 0.8 us at every corner. The loop's own bandwidth and zero are not the lever, because the phase margin and the ICODE range run out first.
