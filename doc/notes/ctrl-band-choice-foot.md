# The neighbour step put ratio 25 on the foot of band 0 at ss, -40 C, 1.71 V

Calibration at ss, -40 C, 1.71 V with passives high marked ratio 25 invalid. The loop then closed at ratio 16
and refused every request whose path crossed 25, so 625 to 800 MHz were out of reach there.

The band search ends between the slowest band that counts at least 128 FB edges in 128 reference cycles at
pump_i's HOLD preset and the next slower one. The neighbour step kept whichever count lay nearer 128. At this
crossing the preset is 0.809 V, and the foot of each band's VI curve, where its slope collapses, lies only about
0.1 V below it (band 0 of the loop bench's ring table there: 608.7, 639.5 and 688.5 MHz at VI 0.65, 0.75 and
0.85 V). Ratio 25 counted 137 in band 0 and 118 in band 1, so the step kept band 0, and its lock point fell at
VI 0.711 V, where band 0's slope is about a third of that at the preset. The integral count there was 62, and
ICODE 15 needs about 68, so the ratio was marked invalid. Ratios 19 and 22 took lock points of 0.725 and 0.745 V
in the same way and were valid by 1.55 and 1.15 codes of ICODE. Before the model took pump_i's measured preset
it preset VI to 0.85 V, which put ratio 25 in band 1, so no earlier run showed it.

At tt and the fast corners the preset (0.86 to 0.89 V) lies 0.2 V or more above the foot, and a lock point
half a band step below the preset keeps most of its gain.

## Bench

Own row calibration_valid_cold_low: loop_margin at ss_hot with temp -40 (ss, -40 C, 1.71 V, passives high),
every ratio from 16 to 32 calibrated by the model's copy of the controller on that corner's block runs, at
most 0 invalid. On ae3a67b it gives 1 (ratio 25).

## Fix

The neighbour step now weighs the faster band's excess over 128 NEIGHBOUR_WEIGHT = 4 times against the slower
band's shortfall: it keeps the slower band when 4·fast + slow > 5·128. A lock point then lies below the preset
by at most a fifth of the band step, and above it by up to four fifths, where the curve keeps its slope. The
same weighing is calibrate.band_error, which the logic bench's R1 takes for the band it expects.

The foot could also be moved in the circuit, with a HOLD preset in pump_i that follows the ring's threshold
rather than VDD. That would move every corner's lock points, the kick search's reach and the flag reads with
it, and was not tried; the band choice is where the controller decides which side of the preset a lock point
falls on.

## Attempts

Each weight was run through the model's calibration on the block runs of nine corners and crossings: tt,
ss_hot and ff_cold from the tables in tests/cases (make ring-tables), and loop_margin on ae3a67b at ss, -40 C,
1.71 V; ff, 125 C, 1.89 V; the crossings ff_hot_low, ss_low_passives and ff_high_passives; and ff, 125 C,
1.89 V with high passives (signoff sim on the crossings configuration). "ICODE room" is how many code steps of
7.4 % the integral count lies inside ICODE 0's or ICODE 15's outer bin edge. The relock is the longest over
every one-ratio step at the four corners of the trim tolerance.

| Weight | Invalid ratios | Least ICODE room, below 15 / above 0 | Highest lock point | Longest trim relock |
|---|---|---|---|---|
| 1 (as was) | 1 (ss, -40 C: 25) | -1.24 / 0.20 codes | 1.085 V | 2.04 us (ff, 125 C, 1.89 V, high passives) |
| 2 | 0 | 1.75 / 0.68 | 1.085 V | 2.08 us (the same) |
| 3 | 0 | 1.51 / 0.68 | 1.085 V | 2.00 us (ss, -40 C) |
| 4 | 0 | 1.51 / 0.94 | 1.085 V | 2.00 us (ss, -40 C) |
| always the slower band | 0 | 1.38 / 1.17 | 1.149 V | 2.08 us (ff, 125 C, 1.89 V, high passives) |

Always the slower band has no middle: a band one count over its target sends the ratio a whole band step up.
Weight 4 was taken. With it the ratio nearest the tie at each of the nine is valid in either band, with at
least 1.2 codes of ICODE room at either end (ss, -40 C: ratio 26, excess 4 and shortfall 15 counts, 2.20 codes
below 15 in band 0 at 0.774 V, 4.21 in band 1 at 0.962 V). The least room below ICODE 15 (1.51 codes) is at
ff, 125 C, 1.89 V with high passives, which no row runs; the least of the three corners and the four crossings
is 3.05 codes (ss_hot, ratio 27, band 0 at 0.780 V), the same with weights 1 to 4. The 2.00 us at ss, -40 C is the step from 18 to 19
inside band 3 at the trim corner fc x0.94, wc/wz x1.15 (1.60 us with the codes as calibrated); the row for it
runs at tt, ss_hot and ff_cold.

## Results

| Figure (model) | Before | After |
|---|---|---|
| calibration_valid_cold_low | 1 (ratio 25) | 0 |
| ratio 25 at ss, -40 C | band 0, ICODE 15, KICK -2, VI 0.711 V, invalid | band 1, PCODE 7, ICODE 9, KICK +4, VI 0.912 V |
| lowest lock point at ss, -40 C | 0.711 V | 0.799 V |
| least phase margin at ss, -40 C | 59.22 deg | 59.39 deg |

loop_margin at ss_hot with temp -40 before (ae3a67b) and after (22af8d5), signoff sim in scratch clones.

Logic bench on 22af8d5 (SIGNOFF_DIR in a scratch folder): the controller and calibrate.py pick the same tables
and drive the same pins in every case, and calibration of the 17 ratios at tt takes 4293.9 us against 4276.0 us
before (upward kick searches add a trial a half cycle). The listed misses moved with the bands: P2 at ss_hot
with +67 nA of leakage now at ratio 27, which sits at the tie (ICODE 12 against 10.54 at 0.780 V), and with
-67 nA at ratio 24 (ICODE 10 against 11.38), in place of ratio 30; the drawn-steps case at ratios 20, 21, 23,
24, 27, 29 and 32. The planted bug ctrl_farther_band, which reverses the new comparison, is caught by the
ss_hot case (MISS R1).

`make crossings CROSSINGS=ss_cold` on 22af8d5 gives the same calibration at the crossing (every ratio valid,
least phase margin 59.39 deg); its other figures are those of the blocks, which did not change.

In the clean-clone CI run of f5e0701 (model figures at tt, ss_hot and ff_cold, each from that corner's block
runs): calibration_valid_cold_low 0; lock points 0.84 to 0.98, 0.78 to 1.08 and 0.82 to 0.98 V, against 0.81
to 0.92, 0.76 to 1.08 and 0.82 to 0.94 V in the CI run of affb716; trim-corner phase margin 57.4, 55.7 and
57.9 deg (57.5, 56.1 and 58.0); trim-corner relock 1.84, 1.92 and 1.92 us (1.96, 1.96 and 1.92); window
distance from the VI flags 230.4, 79.0 and 272.8 mV (299.1, 79.0 and 280.2). Ratio 32 at ff_cold now takes
band 4 at 0.977 V (band 3 at 0.844 V before), so the lock bench there runs other codes: static phase error
-31.9 ps, agreement 6.6 %, analog power 5.98 mW (S), and the jitter estimate is 11.0 ps (M). tt and ss_hot keep
ratio 32's codes.
