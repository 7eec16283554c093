# The band-change kick on pump_i alone

On a band change the controller presets VI for half a reference cycle and then runs the integral pump for KICK half cycles. While FUP and FDN drove both pumps, the kick also held VP away from VMID, the ring's phase fell behind, and the loop's correction then added to the kick. In the model the ring reached 1051.0 MHz at tt (30 to 29) and 1012.5 MHz at ff_cold (30 to 31) in the loop bench of the CI run of 7970dc3, past the 1 GHz at which the divider is held to count right. pump_i now has force pins of its own (KUP and KDN), the model's controls keep the kick apart from pump_p's force, and calibration puts every KICK on the kick, so VP is left to the detector while VI moves.

## Figures

The after figures come from the loop bench (`signoff sim signoff/lyncet.toml loop --corner CORNER --schematic`) on the tree of 9a50f5c, with block runs on the committed schematics and the model for everything else. The divider front end takes no part in the loop bench's block runs, so `--schematic` changes none of its figures. The before figures at ss_hot and the excesses before come from a replay of the same runs' block data (`ring_table.csv` and `pumps.log`) with the kick forcing both pumps again, calibrated and stepped with the loop bench's own functions. That replay gives the 1051.0 and 1012.5 MHz of the CI run exactly, so the two columns differ by the kick alone.

| Corner | Highest in a step, before | Highest in a step, after | Largest excess, before | Largest excess, after |
| --- | --- | --- | --- | --- |
| tt | 1051.0 MHz (30 to 29) | 894.7 MHz (31 to 32) | 40.1 % (30 to 29) | 18.0 % (17 to 18) |
| ss_hot | 952.4 MHz (26 to 27) | 867.7 MHz (31 to 32) | 41.1 % (26 to 27) | 13.4 % (18 to 19) |
| ff_cold | 1012.5 MHz (30 to 31) | 920.3 MHz (31 to 32) | 47.5 % (17 to 18) | 19.5 % (21 to 22) |

The DVFS bench (`signoff sim signoff/lyncet.toml dvfs --schematic`, lyncet_ctrl of a7d8d44 in Icarus around the model) finds the same code tables at every corner and the same figures in its walks: the highest frequency is 894.8, 867.7 and 920.2 MHz and the largest excess 18.0, 13.4 and 19.5 %, against 1051.0 MHz at tt and 1012.6 MHz at ff_cold in the DVFS run of b6c7977.

The excess is the step's highest frequency over the higher of its two frequencies. It is zero for a step whose peak stays at or below that frequency, which every step down does. Relock is 1.48 us at worst at every corner (1.52 us at tt before). The trim-corner relock is 1.84, 1.88 and 1.84 us (1.88, 1.76 and 1.84 us before).

## What remains

The highest frequency now comes in steps up inside a band, where no kick runs. The divider takes the new ratio before the ring moves, FB falls up to 3.7 ns behind REF (tt, 17 to 18), and pump_p lifts the ring by about 100 MHz for the length of each UP pulse, so a few ring periods in each reference cycle are up to 18 % shorter than the new ratio's. Band changes stay within 4.7 % at tt and ss_hot and reach 6.9 % at ff_cold (22 to 23). A kick inside a band by the difference of the two stored kicks, as in attempt 5 of the note "Relock within 1 us after a ratio step", brought the highest frequency to 838, 829 and 842 MHz there, and is not built.

The trim-corner relock at ss_hot grew from 1.76 to 1.88 us in the step from 21 to 20. Ratio 20's ICODE moved from 12 to 11, because its integral count (A + C - 2B) moved from 83 to 88 against the bin edge at 87. Two of B's 256-cycle parts counted one FB edge fewer and one of C's one more, since the ring's phase at the start of each part no longer carries the forced VP of the kick. A count that sits within a few edges of a bin edge can fall either way, so each ICODE carries about one code of quantisation.
