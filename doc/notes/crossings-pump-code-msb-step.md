# pump_i's code 8 falls below code 7 at ff, -40 C and passives high

At the crossing ff_high_passives (ff, 1.89 V, -40 C, resistors and capacitors high) the block runs of
loop_margin stopped with "pump_i currents do not rise with the code", so neither the calibration nor the phase
margin has a figure there. The forced currents of pump_i (mean of up and down, schematic) fall by 1.0 % from
code 7 to code 8, and pump_p's rise by only 1.0 % at the same step.

The code is geometric, and each bit should multiply the current by 1.074, 1.153, 1.330 and 1.770. At this
crossing pump_i's bits give 1.110, 1.132, 1.369 and 1.696, so bits 0 and 2 run strong and bits 1 and 3 weak,
and the three lower bits together (1.720) pass bit 3. The other three crossings keep the step positive, at
+4.7, +1.7 and +7.4 % (ss_cold, ff_hot_low and ss_low_passives).

The circuit has not been changed. The proposed mend is to size the bit legs so that bit 3's factor stays above
the product of the lower three, with some margin, at every corner and crossing, for example by trimming bits 0
and 2 toward their design factors. Calibration's thresholds assume codes that rise, so the margin matters more
than the exact weights.

## After the repair

Every code leg of both pumps is now a count of one unit device (the note on the code legs), so each bit factor is
a count ratio at every corner. In the crossings run on commit 5e45983 (the commands of make crossings, schematic)
the least code step of both pumps is 6.52, 5.60, 5.26 and 6.29 % at ss_cold, ff_hot_low, ss_low_passives and
ff_high_passives, and loop_margin's calibration at ff_high_passives marks no ratio invalid, with a least phase
margin of 59.18 deg (model) and ratio 32 at band 1, PCODE 5, ICODE 10.
