# The upward kick search ended short of 800 MHz at ss, -40 C, 1.71 V

The first KICK search of a ratio whose lock point lies above the preset adds one KUP half cycle a trial at
ICODE 0, each trial from the HOLD preset, and stopped at 15. A 128-cycle window counts 128 FB edges for every
reference phase once the ring runs at 800 MHz, and for none below 793.75 MHz. On the schematic the fifteenth
trial left band 0 at 786.3 MHz at ss, -40 C, 1.71 V (passives high) and at 799.3 MHz at ss_hot, so ratio 32
was marked invalid at the cold crossing and calibrated at ss_hot only for some reference phases.

pump_i presets VI from its own divider, which follows VDD, so at 1.71 V the preset is 0.807 V at -40 C and
0.822 V at 125 C. ICODE 0's half cycle there is 14.3 mV, falling to 13.9 mV by the fifteenth, and 17.3 to
17.0 mV at ss_hot. Fifteen of them took VI to 1.020 V, where band 0 needs about 1.047 V. The model held the
preset at a fixed 0.85 V and drove every kick with the current that the pump deck measures at VI 0.85 V, so
its calibration crossed with room (the thirteenth trial at ss_hot) and loop_margin at the crossing ss_cold
marked no ratio invalid (make crossings on 5e45983). No transistor run performed a kick search.

## Bench

The kick_reach bench runs one upward trial at the search's limit on the schematics of bias, both pumps, ring
and clock buffer, connected as the analog top connects them, with the detector's outputs off, HOLD, KUP and
BAND driven through kit buf_2 cells from 0.1 ns edges, and the ring counted at DIVCK where the window counts.
Its rows kick_reach (ss_hot) and kick_reach_cold (ss_hot at -40 C) ask for 800 MHz.

| Half cycles | ss_hot | ss, -40 C, 1.71 V | VI after the kick at -40 C |
|---|---|---|---|
| 15 | 799.3 MHz | 786.3 MHz | 1.020 V |
| 18 | 820.0 MHz | 809.9 MHz | 1.061 V |
| 21 | 840.3 MHz | 833.3 MHz | 1.102 V |
| 23 | 853.5 MHz | 848.6 MHz | 1.130 V |

## Fix

The model now takes pump_i's preset from the pump deck at each corner, an operating point with HOLD high and
VI's hold opened: 0.859, 0.823 and 0.885 V at tt, ss_hot and ff_cold. With that alone, loop_margin at the
crossing ss_cold marked ratios 25 and 32 invalid.

The upward search now runs to KICK_UP_LIMIT = 23 half cycles. That is where the first flag read (the reach,
two half cycles more for the integral windows and three of margin) comes to VIHI at ss, -40 C, 1.71 V, so
there the flags decide whether a ratio stands, not the search. The downward search keeps its bracket below 16
(KICK_DOWN_LIMIT = 15).

A kick of more than 17 half cycles would still run when the band leaves its park after KICK_SLOT, or run into
a flag read's margin kick at MARGIN_CYCLE. The slot of such a kick is lengthened until a cycle after the kick
has ended, a read's margin and its end move back behind a long reach, and the close waits for the closing
kick in the same way. Kicks of up to 17 half cycles keep their old timing, so every ratio that the old search
reached calibrates exactly as before. KICK in the code table now takes 6 bits, and read_entry 19.

## Attempts

1. KICK_SLOT, MARGIN_CYCLE and FLAG_SLOT lengthened for every window, to 14, 16 and 10 cycles. Both rows
   met, but every window started four cycles later, which moved the ring's phase at the start of each count.
   12 of ss_hot's 17 table entries moved by one code (the quantisation of the integral count), and the
   step from 16 to 17 at the trim corner fc x0.94, wc/wz x1.15 relocked in 2.04 us against 2 us (loop bench,
   model). Not taken.
2. The slot and the read lengthened only behind a long kick, as above. Taken.

## Results

| Figure | Before | After |
|---|---|---|
| kick_reach, ss_hot (S) | 799.3 MHz | 853.5 MHz |
| kick_reach_cold, ss, -40 C, 1.71 V (S) | 786.3 MHz | 848.6 MHz |
| calibration_valid, tt, ss_hot, ff_cold (M) | 0, 0, 0 | 0, 0, 0 |
| window_flag_margin, ss_hot (M) | 70.2 mV | 61.2 mV |
| phase_margin_trim_corners, ss_hot (M) | 55.9 deg | 55.8 deg |
| relock_trim_corners, worst corner (M) | 1.96 us | 1.96 us |
| logic bench, listed misses | 7 | 7 |

The before column comes from the clean-clone CI run of 71c6c92, the after column from the loop bench
(`signoff sim signoff/lyncet.toml loop --corner tt,ss_hot,ff_cold`) and the kick_reach bench on the tree
of this change. The window margin at ss_hot fell by 9 mV. It belongs to ratio 32's integral window A, which
sits two half cycles above the kick nearest the lock point, and that kick, counted in half cycles from the
lower preset, now lands higher. The logic bench's ss_hot leakage cases
trade one miss for another: with the measured preset ratio 27 lands 1.5 codes of ICODE off its ideal at
-22 nA, and the -67 nA case passes.

make crossings at ss_cold alone on the tree of this change calibrates ratio 32 there to band 0, PCODE 10,
ICODE 12 and KICK 7 (loop_margin, model on that crossing's block runs). It marks ratio 25 invalid instead. From
the measured preset of 0.807 V the band search keeps band 0, 7 % fast, the lock point lies at VI 0.711 V where
band 0's VI gain is low, and the integral count (64) needs more than ICODE 15. The same block runs with the
preset held at 0.85 V put ratio 25 in band 1 and calibrate every ratio, so the fixed preset had hidden this too.
It is on signoff/pending.

## Limits

The model still drives every kick with pump_i's current at VI 0.85 V. On the schematic ICODE 0's half cycle
falls by about 5 % from the preset to 1.13 V, so the model's upward reach is a few percent long near the top.
The kick_reach rows judge the circuit's own reach at the slow corner.
