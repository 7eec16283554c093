# Trim-corner phase margin at ss_hot fell to 54.9 deg with the gain counted at the lock point

With the proportional gain counted at the lock point, ICODE set from the weighted proportional count, the code weights of the recorded pump files and the tuning table's Hermite curve along VI, the old targets (fc 1.9 MHz, wc/wz 4.75) gave a least trim-corner phase margin of 54.93 deg at ss_hot, against 55 deg. It occurs at ratio 16 with fc x1.06 and wc/wz x0.85. Ratio 32 at ss_hot was calibrated to ICODE 15, with no code left above it. tt gave 56.41 deg and ff_cold 57.14 deg. These are model figures from a scratch script that runs the loop bench's calibration, lock points and steps on tests/cases/ring_table_{corner}.csv and tests/cases/pumps_{corner}.csv (ring_table bench on the schematic of commit 27c0b96).

## Cause

The calibration sets PCODE so that G/(2πN) meets TARGET_FC_HZ. The loop crosses unity about 3.5 % above G/(2πN) because the integral path still adds to the loop gain there, and PCODE's rounding adds up to another 3.5 %. At ss_hot, ratio 16 took PCODE 8 and crossed at 2.02 MHz, and at the trim corner at 2.17 MHz, where the half-period sampling delay and the Cp pole take more phase than at 1.9 MHz. The large-signal count of pump_p's forced drop agrees with the small-signal Kvp within 0.4 to 1.7 % at every ratio there, so the count is not the cause.

## Fix

TARGET_FC_HZ is now 1.855 MHz and TARGET_RATIO_CZ 4.85. The other constants, the sequence and the arithmetic are unchanged. The loop bench (schematic block runs, model) then gives these figures:

| corner | trim-corner margin (deg) | trim-corner relock (us) | ICODE at ratio 32 |
| --- | --- | --- | --- |
| tt | 56.83 | 1.88 | 7 |
| ss_hot | 55.89 | 1.96 | 13 |
| ff_cold | 57.93 | 1.88 | 1 |

The runs are `signoff sim signoff/lyncet.toml loop --corner CORNER` at tt, ss_hot and ff_cold on commit a7e1184 with these targets. The search that chose them, and the pairs that failed, are in the note "Trim-corner phase margin with the gain counted at the lock point".

A higher wc/wz alone does not help. At 1.9 MHz, 4.9 moves ratio 32 to ICODE 14 but leaves ratio 16 at 54.93 deg, and 5.05 gives 55.81 deg while the relock at tt with fc x0.94 and wc/wz x1.15 reaches 2.00 us (step 18 to 19, where ratio 19 drops to ICODE 6).
