# The flag read past the downward gallop refused 400 MHz at ff, 125 C, 1.89 V

Each ratio's calibration ends with three flag reads. A read kicked VI from the preset to the farthest level that
the ratio's windows reached and then a fixed count of ICODE 0 half cycles further, 3 of KUP or 4 of KDN, and a
flag raised at the end marked the ratio invalid. The count stood for a 50 mV margin, but the half cycle follows
pump_i's current and Ci: about 14 mV at ss, -40 C, 1.71 V with high passives and about 38 mV at ff, 125 C,
1.89 V with low passives. The margin was therefore 42 mV at the slow, cold end and about 150 mV at the fast, hot
end.

At ff, 125 C, 1.89 V, 400 MHz lies low in band 15. Ratio 16's first kick search runs downward from the 0.913 V
preset and gallops through 1, 2, 4 and 8 half cycles before it halves the bracket. The 8-half-cycle trial becomes
the lowest reach, and the read below the windows adds 4 more, so VI ends below VILO although every window lies
at least 134 mV inside it. Ratio 16 is marked invalid, CAL_FAIL rises, and a request for 400 MHz is refused. No
run of the project had been made at that crossing.

## Bench

The own row calibration_valid_hot_high runs the short bench loop_margin (block runs on the schematic, then the
controller's calibration on the model) at ff_cold with the temperature at 125 C and asks for no invalid ratio.
On commit 5c65a81 it marks ratio 16 invalid (`signoff sim signoff/lyncet.toml loop_margin --corner ff_cold --at
temp=125`, run folder `/work/runs/i39/lm_ff125`). Ratio 16's operations on the model of that run:

| Operation | Kick, half cycles at ICODE 0 | VI reached | Against VILO (0.472 V) |
|---|---|---|---|
| kick search trials | -1, -2, -4, -8, -6, -5 | 0.874 to 0.607 V | 135 mV inside at -8 |
| integral window B | -7 | 0.645 V | 173 mV inside |
| flag read below the windows | -8, then -4 | 0.455 V | 17 mV below, VILO raised |

## Fix

The circuit now gives the reads a margin in volts. pump_i's ladder has a read tap inside each flag, and a new
pin FLAGM moves both comparators' reference gates from the flag taps to the read taps through pass devices (two
NMOS for the low taps, two PMOS for the high ones, FLAGMB from a kit inverter). The two ladder resistors inside
each flag tap are reshaped so that VILO and VIHI stay at 9/36 and 25/36 of VDD: RD27 and RD26 are 18.48 and
5.52 um (1.5 and 0.5 units), RD12 and RD13 13.95 and 10.05 um (1.15 and 0.85 units), since every unit of the
kit's resistor carries a fixed end resistance as well as its length. Each read margin shares its comparator's
offset with the flag it guards, and the bench pump_i_flags measures it as the move of each comparator's trip
when FLAGM rises, VI ramped through both flags once with FLAGM low and once high.

The controller drives FLAGM high for the whole of each read and no longer kicks past the farthest level. A read
keeps its length (17 cycles, up to 21 behind a reach of more than 17 half cycles, now READ_REACH and
read_delay()), so the reads end where they did. FLAG_UP_HALVES, FLAG_DOWN_HALVES and MARGIN_CYCLE are gone. The
model's Controls carry flagm, and the model moves its flags inward by READ_TAP_LOW_UNITS (1.5) and
READ_TAP_HIGH_UNITS (1.15) of the 16 ladder units between them. The gallop stays: at this crossing its 8-half-
cycle trial (0.607 V on the model) lies 56 mV above the model's low read tap (0.551 V).

## Attempts

1. A margin counted at start-up, from the half cycles that take VI from the preset to each flag, was worked
   through on paper and not built. The preset lies at 0.468 to 0.483 of VDD over the corners and each comparator
   adds its own offset, so a count sure of 50 mV needed 4 half cycles at ss_hot (about 68 mV), past ratio 32's
   highest window there (61.2 mV under VIHI in the loop bench of the clean-clone CI run of ce90db1).
2. A downward search one half cycle at a time, without the gallop, was worked through on the model trace above
   and not built. The read below window B would end 11 half cycles down, at 0.493 V on the model, 21 mV above
   its VILO, and the schematic's VILO comparator trips about 40 mV above its ladder level at this crossing.
3. Read taps 1.15 units inside both flags. On the model alone (flags moved inward during the reads by a script
   outside the project) every ratio calibrated at the three corners and at this crossing. On the schematic the
   high side kept 54.3 to 60.1 mV, but the low side only 47.1 mV at ff, 125 C, 1.89 V and 41.8 mV at 1.71 V.
   The VILO comparator's output must climb to its inverter's threshold while its PMOS pair's tail sits only
   about 0.15 V above it, so its trip lies about 40 mV above VILO's tap when fast and hot, and about 27 mV above
   the read tap, whose higher level gives the pair more headroom. Not taken.
4. The low tap moved further in, taken. At ff, 125 C, 1.71 V a low tap of 1.4, 1.5 and 1.6 units gave 51.5,
   55.5 and 59.5 mV (and 58.2, 62.7 and 67.2 mV at 1.89 V); 1.5 units was kept.

## Results

pump_i_flags on the schematic, `signoff sim signoff/lyncet.toml pump_i_flags` on the tree of this change, run
folders `/work/runs/i39/flags_*`:

| Run | VILO trip, FLAGM low and high | VIHI trip, FLAGM low and high | Low margin | High margin |
|---|---|---|---|---|
| tt | 0.4563, 0.5308 V | 1.2433, 1.1861 V | 74.5 mV | 57.2 mV |
| ss_hot | 0.4378, 0.5071 V | 1.1803, 1.1259 V | 69.4 mV | 54.3 mV |
| ff_cold | 0.4777, 0.5561 V | 1.3056, 1.2455 V | 78.4 mV | 60.1 mV |
| ff, 125 C, 1.89 V | 0.5126, 0.5753 V | 1.2995, 1.2397 V | 62.7 mV | 59.8 mV |
| ff, 125 C, 1.71 V | 0.4678, 0.5233 V | 1.1764, 1.1222 V | 55.5 mV | 54.3 mV |
| ss, -40 C, 1.71 V, passives high | 0.4291, 0.5003 V | 1.1842, 1.1297 V | 71.2 mV | 54.5 mV |
| tt, 125 C | 0.4709, 0.5392 V | 1.2403, 1.1831 V | 68.3 mV | 57.2 mV |

The pump_i bench at tt gives the same figures as before the change (pulse mismatch -15.084 %, forced mismatch
1.898 %, preset error 0.383 mV, power 0.2087 mW).

loop_margin at ff_cold with 125 C now marks no ratio invalid, least phase margin 60.83 deg
(`/work/runs/i39/lm_ff125_fix`, the change's model and controller on the schematic's block runs). The loop
bench's figures recomputed on the model from the committed tables (tests/cases) by a script outside the
project, before and after:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| invalid ratios | 0, 0 | 0, 0 | 0, 0 |
| least window distance to a flag | 276.2, 299.1 mV | 61.2, 79.0 mV | 280.2, 280.2 mV |
| least phase margin at the trim corners | 57.50, 57.50 deg | 55.79, 56.06 deg | 57.98, 57.98 deg |
| longest relock at the trim corners | 1.96, 1.96 us | 1.92, 1.96 us | 1.92, 1.92 us |

Codes moved at several ratios (tt 20, 21, 28, 30 and 31, ss_hot 21, 22, 24, 25, 27 and 30, ff_cold 18, 21, 23,
24, 26, 27, 28 and 30, mostly ICODE by one to three codes; ff_cold ratio 24 moved from band 7 to band 8), because a read without its margin kick leaves the ring at another phase for the
next ratio's band search, and counts near a bin edge fall the other way. Ratio 32's codes are unchanged at the
three corners; the lock bench's ratio 31 at tt moves from ICODE 7 to 6, and its planned run from 45 to 47
reference cycles. The logic bench keeps 7 listed misses, with the controller and calibrate.py driving the same
pins in every case that compares them; two misses moved (ff_cold ratio 18, ICODE 0 against 1.05, and ss_hot
with -67 nA ratio 30, in place of ss_hot ratio 27 with -22 and +67 nA).

The clean-clone CI run of affb716 gives the same: calibration_valid_hot_high 0, pump_i_read_margin 57.2, 54.3
and 60.1 mV, pump_i_read_margin_hot_high and _hot_low 59.8 and 54.3 mV, window_flag_margin 299.1, 79.0 and
280.2 mV, phase_margin_trim_corners 57.5, 56.1 and 58.0 deg, relock_trim_corners 1.96, 1.96 and 1.92 us, and
the four lock runs lock at ratio 32 (and 31 at tt) with ratio 31 at tt on ICODE 6 over 47 cycles.

## Limits

The reads now guard every window with at least 54 mV on the comparators, so at the slow, cold crossing they are
stricter than the 42 mV that the count gave; loop_margin at ss_cold still calibrates ratio 32 (band 0, PCODE 10,
ICODE 12) and still refuses ratio 25 for its ICODE (`signoff sim signoff/crossings/lyncet.toml loop_margin
--corner ss_cold`, run folder `/work/runs/i39/lm_ss_cold`, least phase margin 59.22 deg). The model takes the
flags and the read taps at their ladder levels, while the schematic's VILO trips up to 40 mV above its tap when
fast and hot; with the read margin measured on the comparators this costs no window its guard, but the model's
window distances at the low flag read that much too far.

At ff and 125 C the VILO comparator has little gain: its flag falls from 90 to 10 % of VDD over 73 mV of VI
with FLAGM low and 43 mV with FLAGM high (3 to 6 mV at the three corners), so the read margin depends on the
level at which the controller's input resolves the flag. At half supply it is 59.8 mV at 1.89 V and 54.3 mV at
1.71 V, between the 10 % points 44.2 and 41.7 mV (pump_i_flags in the clean-clone CI run of affb716). A
comparator stage with room for its output swing is not built; it is on the open items.
