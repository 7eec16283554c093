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

The circuit now gives the reads a margin in volts. pump_i's ladder has a read tap 1.15 units of VDD/36 inside
each flag, and a new pin FLAGM switches both comparators' reference gates from the flag taps to the read taps
through pass devices. The two ladder resistors inside each flag tap are 1.15 and 0.85 units long, so VILO and
VIHI stay at 9/36 and 25/36 of VDD. The margin is 54.6 mV at 1.71 V and 60.4 mV at 1.89 V, and it shares each
comparator's offset with the flag it guards.

The controller drives FLAGM high for the whole of each read and no longer kicks past the farthest level. A read
keeps its length (17 cycles, up to 21 behind a reach of more than 17 half cycles, now READ_REACH and
read_delay()), so the reads end where they did. FLAG_UP_HALVES, FLAG_DOWN_HALVES and MARGIN_CYCLE are gone. The
model's Controls carry flagm, and the model moves its flags inward by READ_TAP_UNITS (1.15) of the 16 ladder
units between them. The gallop stays: with the margin in volts its overshoot reads 75 mV inside the read tap at
this crossing on the model.

## Attempts

1. A margin counted at start-up, from the half cycles that take VI from the preset to each flag, was worked
   through on paper and not built. The preset lies at 0.468 to 0.483 of VDD over the corners and each comparator
   adds its own offset, so a count sure of 50 mV needed 4 half cycles at ss_hot (about 68 mV), past ratio 32's
   highest window there (61.2 mV under VIHI in the loop bench of the clean-clone CI run of ce90db1).
2. A downward search one half cycle at a time, without the gallop, was worked through on the model trace above
   and not built. The read below window B would end 11 half cycles down, at 0.493 V on the model, 21 mV above
   its VILO, and the schematic's VILO comparator trips above its ladder level at this crossing.
3. Read taps, taken. They were tried first on the model alone, with the flags moved inward during the reads by a
   script outside the project, then built in pump_i, lyncet_ctrl and the model.

## Results

READ_RESULTS

## Limits

The reads now guard every window with 54.6 to 60.4 mV, so at the slow, cold crossing they are stricter than the
42 mV that the count gave; loop_margin at ss_cold still calibrates ratio 32 (band 0, PCODE 10, ICODE 12) and
still refuses ratio 25 for its ICODE (`signoff sim signoff/crossings/lyncet.toml loop_margin --corner ss_cold`,
run folder `/work/runs/i39/lm_ss_cold`, least phase margin 59.22 deg). The reads shift the ring's phase at the
start of the next ratio's band search, so entries whose counts lie near a bin edge move by a code, as the note
on the hole case's neighbour describes.
