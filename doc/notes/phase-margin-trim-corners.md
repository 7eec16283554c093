# Trim-corner phase margin with the gain counted at the lock point

The trim-corner row moves every calibrated ratio's pump currents to the four corners of the trim tolerance (fc x0.94 and x1.06, wc/wz x0.85 and x1.15) and takes the least phase margin over all of them. It is met at every corner with the calibration as it is now built:

- The proportional gain is counted at the lock point. Windows A, B and C each start from the preset with the first KICK, and pump_p is forced down at PCODE 0 in B alone.
- PCODE's bins sit on pump_p's measured code weights, and ICODE is picked from the integral count against the square of the proportional count times the chosen code's weight, in integers. PCODE's rounding then no longer moves wc/wz.
- The code weights are the mean of the three corners' code currents in tests/cases/pumps_{corner}.csv, which the ring_table bench records with the pump deck.
- TARGET_FC_HZ is 1.855 MHz and TARGET_RATIO_CZ is 4.85. The reason is given in the note "Trim-corner phase margin at ss_hot fell to 54.9 deg with the gain counted at the lock point".
- The model's tuning table follows the ring's VI bend with a monotone cubic Hermite curve (note "Tuning table VI slope read low where the curve bends").

## Figures

The loop bench was run once at each corner with the present constants (`signoff sim signoff/lyncet.toml loop --corner CORNER`, schematic block runs, model). The earlier figures are from the clean-clone CI run of 1c2c974, with PCODE counted at the preset.

| row (limit) | tt | ss_hot | ff_cold | tt, ss_hot, ff_cold before |
| --- | --- | --- | --- | --- |
| phase_margin_trim_corners (at least 55 deg) | 56.83 | 55.89 | 57.93 | 56.5, 55.3, 57.4 |
| relock_trim_corners (at most 2 us) | 1.88 | 1.96 | 1.88 | 1.88, 1.84, 1.80 |
| phase_margin (at least 55 deg) | 59.94 | 59.05 | 60.97 | 59.7, 58.6, 60.6 |
| relock (at most 2 us) | 1.52 | 1.56 | 1.48 | 1.52, 1.48, 1.44 |
| bandwidth (1.5 to 2.5 MHz) | 1.85 to 1.98 | 1.84 to 1.97 | 1.85 to 1.97 | |
| step_peak (at most 1000 MHz) | 894.6 | 873.3 | 919.4 | 890.9, 869.5, 918.3 |
| step_excess (goal 5 %) | 17.5 | 14.1 | 19.9 | 17.0, 13.5, 19.1 |
| vi_flag_margin (at least 50 mV) | 327.7 | 102.8 | 320.7 | 328.0, 102.5, 318.2 |
| least calibration window inside a VI flag (mV) | 285.4 | 70.2 | 253.7 | |
| lock_point_vi (0.5 to 1.2 V) | 0.80 to 0.92 | 0.78 to 1.08 | 0.79 to 0.90 | |
| jitter (at most 15 ps) | 11.50 | 10.57 | 12.33 | |
| calibration_valid (0) | 0 | 0 | 0 | 0, 0, 0 |

The least margin lies at fc x1.06 and wc/wz x0.85 at every corner. `signoff sim signoff/lyncet.toml loop_margin --corner ss_hot` gives phase_margin_least 59.05 deg.

At ss_hot the calibration picks these codes:

| ratio | 16 | 20 | 24 | 28 | 30 | 31 | 32 |
| --- | --- | --- | --- | --- | --- | --- | --- |
| band | 6 | 3 | 1 | 0 | 0 | 0 | 0 |
| PCODE | 7 | 7 | 6 | 7 | 9 | 10 | 11 |
| ICODE | 10 | 11 | 9 | 10 | 12 | 12 | 13 |
| KICK | 1 | 0 | -2 | 0 | 3 | 4 | 5 |

Ratio 32 lands at ICODE 13, two codes below the top.

## Attempts

Each attempt was searched on the model with a scratch script. The script runs the loop bench's calibration, lock points, trim corners and steps on the recorded ring tables and pump files of the three corners. The chosen pair was then run in the loop bench.

1. The old targets (1.9 MHz, 4.75) with the gain at the lock point, the recorded weights and the Hermite table gave 56.41, 54.93 and 57.14 deg at tt, ss_hot and ff_cold. Ratio 32 at ss_hot went to ICODE 15.
2. A higher wc/wz at 1.9 MHz was tried next. 4.9 put ratio 32 at ICODE 14 and left ss_hot at 54.93 deg (ratio 16). 5.0 and 5.05 gave 55.81 deg, but the trim relock at tt reached 2.00 us, on the limit.
3. A grid of about 35 pairs was searched, with fc from 1.84 to 1.95 MHz and wc/wz from 4.75 to 5.2. Every pair tried with fc from 1.85 to 1.86 MHz and wc/wz from 4.8 to 4.85 meets both trim rows at all three corners. At 1.865 MHz and 4.85 ratio 16 at ss_hot goes back to ICODE 13 and 54.93 deg. A wc/wz of 4.875 and above brings the tt trim relock to 2.00 us, and so does 1.84 MHz at ff_cold. The middle of the passing region, 1.855 MHz and 4.85, was chosen, and the loop bench figures above are from it.

The search reads the ring tables at 100 Hz resolution, and this alone moves ss_hot ratio 32 between ICODE 12 (search) and 13 (loop bench), with the trim relock 1.88 against 1.96 us. The integral count there lies within a count of a bin edge. The trim margin is the same in both.

## Limits

The trim relock at ss_hot is 40 ns, one reference cycle, under its limit. The relock figures move in steps of one reference cycle, so a small change in the ring or the pumps can take a row to 2.00 us. At ff_cold six ratios calibrate to ICODE 1, one code above the bottom. The logic bench, which runs the RTL controller around the model with these constants, was not run.

## Earlier work

Before the gain was counted at the lock point, ss_hot's trim margin was 54.1 deg after the pumps were recentred. Placing the PCODE bins on measured weights reached 55.36 deg but took the logic bench's walk to 1096.6 MHz at tt, and no pair of targets then met the trim row, the trim relock and the walk together. The pump repairs (code legs of one unit device) brought the row to 56.5, 55.3 and 57.4 deg in the clean-clone CI run of 1c2c974.
