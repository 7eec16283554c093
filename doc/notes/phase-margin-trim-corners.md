# Trim-corner phase margin at ss_hot is held down by the proportional gain at ratio 32

With the recentred pump codes the least trim-corner phase margin at ss_hot is 54.1 deg, against a limit of 55 deg (loop bench of the clean-clone sign-off run, model from that run's block runs). It occurs at ratio 32 with fc x1.06 and wc/wz x0.85. There the loop crosses at 1.755 MHz, and the margin is 90 + 71.0 (zero) - 4.7 (Cp pole) - 12.6 (half-period sampling delay) deg.

Code quantisation is not the cause. At ratio 32 the counts ask for PCODE 9.97 and ICODE 14.07, and calibration picks 10 and 14. The proportional gain still falls 19 % short of its target, so the nominal codes give fc 1.63 MHz and wc/wz 3.16 instead of 1.9 MHz and 4.75. The shortfall has two causes:

- pump_p's upper codes give less than 1.074 a step. Code 10 gives 0.917 of 1.074^10 at ss_hot. The recentring moved ss_hot from PCODE 4 to 7 up to PCODE 7 to 10, where the shortfall is largest.
- PCODE is measured with VI held at the 0.85 V preset, where Kvp is 1095 MHz/V. Ratio 32 locks at VI 1.053 V, where Kvp is 967 MHz/V.

ICODE is set against the target ωc rather than the measured one. The integral gain therefore lands within 2.4 % of its target, and wc/wz falls with the square of the proportional shortfall.

## Attempts

Attempt 1 was the recentred pumps themselves, recorded in the note "Trim-corner phase margin at ss_hot fell below 55 deg with the recentred pumps".

Attempt 2 places the PCODE bins on pump_p's measured code weights, which are the mean of the block runs at the three corners. It also sets TARGET_FC_HZ to 1.85 MHz and TARGET_RATIO_CZ to 4.8. The weights correct the first cause, and the lower crossing takes about 0.5 deg off the delay and Cp terms. The loop bench was run at each corner with `--samples 0` (model from each corner's block runs, extracted front end):

| row (limit) | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| phase_margin_trim_corners (at least 55 deg) | 56.95 (56.14) | 55.36 (54.12) | 57.27 (57.68) |
| relock_trim_corners (at most 2 us) | 1.88 (1.76) | 1.96 (1.76) | 1.76 (1.80) |
| bandwidth (1.5 to 2.5 MHz) | 1.82 to 1.98 (1.84 to 1.99) | 1.72 to 2.03 (1.63 to 2.03) | 1.84 to 1.98 (1.90 to 2.13) |
| phase_margin (at least 55 deg) | 60.13 (59.39) | 58.72 (57.66) | 60.46 (60.70) |
| relock (at most 2 us) | 1.56 (1.44) | 1.60 (1.44) | 1.48 (1.44) |
| lock_point_vi (0.5 to 1.2 V) | 0.78 to 0.90 | 0.75 to 1.05 | 0.79 to 0.90 |
| jitter, estimated from simulated sensitivities and device noise (at most 15 ps) | 11.87 (11.83) | 11.46 (11.80) | 12.76 (12.36) |
| calibration_valid (0) | 0 | 0 | 0 |

Figures in parentheses are from the clean-clone sign-off run with the present constants. The VI at lock is the same in both runs.

Every loop row is met at every corner. The logic bench, however, then misses C3 at tt. During the walk from 16 to 32 the ring reaches 1096.6 MHz at the step to 30, above the 1 GHz up to which the divider is tested. The present constants give 954.1 MHz there. The stand-in tt loop drops ratio 30 from ICODE 7 to ICODE 6, and its KICK goes from -1 to -2. pytest passes with the code-bin tests updated. The design was left as it is.

A third attempt was not run, because none was found that meets both rows. The search ran the model on the clean-clone block runs, which reproduces that run's loop figures exactly. ss_hot only reaches 55 deg once ratio 32 drops to ICODE 13, which needs ICODE_CENTRE at or below 188.9. Keeping ratio 30 of the logic bench's tt loop at ICODE 7 needs ICODE_CENTRE above 190.9. None of about 20 pairs tried, with fc from 1.8 to 1.9 MHz and wc/wz from 4.6 to 5.1, met the trim row, the trim relock and the walk together. At 1.8 MHz, and at some pairs near 1.85 MHz, the trim relock at ss_hot reaches 2.04 to 2.08 us. Scaling Cp by 0.75 in the model, with the present constants, gives 55.2 deg at ss_hot (no schematic run).

Both causes can be removed in the controller. Measuring the proportional gain after the kick, at the lock point, takes out the Kvp error. Taking ICODE relative to the measured PCODE keeps wc/wz on target when the proportional gain misses.

## After the pump repairs

With the pumps' code legs drawn from one unit device, pump_p's code steps run 6.3 to 9.5 % at tt where they ran
3 to 11 %, and the row is met at every corner: the clean-clone CI run of 5e45983 printed no failure under it, and
signoff asked for its pending entry to be removed. The controller still counts PCODE at the preset and sets ICODE
against fixed thresholds; measuring both at the lock point is not built (gain-at-lock-point).
