# ICODE off its ideal at the lock point

With the gains counted at the lock point, the logic bench judges PCODE and ICODE against their ideals at the lock point, each within one code of a fractional ideal. PCODE meets that in every case with the recorded pumps. ICODE misses it at a few ratios at ss_hot and in every case whose pump_p steps differ from the calibration's constant weights. The figures are from `signoff sim signoff/lyncet.toml logic --out /work/runs/ctrl22/logic1` (model around the RTL of ff1aa5e, constants of a7e1184). The counts against the table's own were taken from calibrate.Calibration, which drives the same pins as the controller, with the script `/work/runs/ctrl22/diagnose.py` (output in `/work/runs/ctrl22/diag_*.log` and below).

## Integral count at ss_hot

| Case | Ratio | P | Q | Q from the table, centred on the lock point | PCODE (ideal) | ICODE (ideal) |
|---|---|---|---|---|---|---|
| ss_hot | 24 | 320 | 79 | 86.0 | 6 (6.32) | 12 (10.40) |
| r6_leakage +67 nA | 27 | 317 | 80 | 83.8 | 6 (6.45) | 12 (10.54) |
| r6_leakage +67 nA | 28 | 298 | 80 | 84.6 | 7 (7.39) | 12 (10.29) |
| r6_leakage -67 nA | 30 | 250 | 82 | 80.7 | 10 (9.33) | 12 (13.18) |

Q counts about 80 at ss_hot, so one count moves ICODE by about 0.17 code. At ratio 24 without added leakage, window B's four parts count 250, 250, 250 and 249 edges where the table gives 249.27 at their VI, and window A's count 260, 259, 259 and 260 against 259.85. Every part starts from the preset with the same kick, so the FB phase at the start of each part repeats closely and the parts tend to round the same way. The error then adds up over a window instead of averaging out, and Q reads 79 against 84.6 at the windows' own VI. The windows are also centred 10 mV below the lock point, because the first kick is a whole number of half cycles, and the VI slope across them is 2.3 % below the slope at the lock point. Together with the half code that ICODE's own rounding can take, this puts ratio 24 1.6 codes above its ideal.

With 67 nA more leakage, VI drifts about 30 mV down during each 256-cycle part (23.0 pF on the recorded ss_hot Ci). The VI slope of band 0 rises with VI between 0.7 and 0.85 V, so both A and B read a lower slope and Q falls to 80 at ratios 27 and 28. With 67 nA the other way, P reads 250 at ratio 30 against 254.4 from the table, one count under the bin edge between PCODE 9 and 10 (251). PCODE 10 is still within a code of its ideal, but the ideal ICODE for code 10 is two codes higher than for code 9, while the controller's target moves with the under-read count, so ICODE lands 1.18 codes below.

## Drawn pump_p steps

The case t4_drawn_steps runs the tt loop with pump_p's code steps alternating 11 % and 3 %, from its recorded code 0 current. The controller measures P at PCODE 0 only, so its table is the tt case's table exactly, and the whole difference lies in the pump. Against the weights in PCODE_WEIGHTS the drawn codes run up to 5.1 % high at the odd codes (4.3 % at code 5, 5.1 % at code 7). ICODE's target goes with the square of the weight, so a ratio at PCODE 5 or 7 needs about 1.2 codes more ICODE than the controller gives it (24, 25, 29 and 32 miss by 1.2 to 2.1 codes). At ratios 20 and 23 the stronger code 5 would do, and PCODE 6 lies 1.05 and 1.15 codes above its ideal. With the thin step first the odd codes run 2.5 to 4.5 % low instead, and five ratios miss (model, `/work/runs/ctrl22/model2_drawn_thin_first.log`). The controller depends on PCODE_WEIGHTS being the drawn pump's own weights, which the unit-leg repair and the recorded pump files now give.

## Status

Not fixed. The misses are listed in the logic bench. The earlier P2 check judged ICODE against a rounded ideal and the leakage cases against the ss_hot table, so there are no before figures on the same footing. Ways to reduce the integral count's error are longer parts, or a settle length that differs from part to part so the four parts start at spread FB phases. Both are changes to calibrate.py and the controller together.
