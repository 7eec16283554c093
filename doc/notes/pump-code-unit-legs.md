# Code legs drawn from one unit device

Both pumps set their current through four cascaded mirror stages, one for each code bit. Each stage has a main leg and an extra leg that its code bit switches in, and the stage factor is the ratio of the two. The legs used to be single devices of different widths (0.5, 0.614, 2.231 and 2.311 um extra legs against 6.75, 4, 6.75 and 3 um main legs). The current per micron of a narrow SKY130 device differs from a wide one's, and by a different amount at each process corner, so the drawn bit factors missed their design (1.074, 1.153, 1.330 and 1.770) by up to 23 % of the extra weight, and the three lower bits together outweighed bit 3 at the fast corner with high passives. pump_i's code 8 fell 1.0 % below code 7 there, and calibration stopped.

Every mirror of the chain, its stage diode and the reference diode on IIU or IPU are now counts of one 0.5 um by 1 um unit, so each ratio is a count ratio at every corner. The extra legs are 1 of 13, 2 of 13, 4 of 12 and 7 of 9 units in pump_i (8 of 10 in pump_p), which gives 1.077, 1.154, 1.333 and 1.778 (1.8). The code switches are unchanged. The drawn bits come out 1 to 3 % of their weight below the count ratios, the same at every corner. Bit 3 stays 7.9 to 10.2 % above the product of the lower three.

| Least code step, mean of forced up and down (pump_codes bench, schematic) | Before | After |
|---|---|---|
| tt | +2.61 % (pump_i 7 to 8) | +6.33 % (pump_p 13 to 14) |
| ss_hot | +2.99 % | +6.17 % |
| ff_cold | +0.67 % (pump_i 7 to 8) | +6.35 % |
| ss_cold (ss, 1.71 V, -40 C, passives high) | +1.71 % | +6.52 % |
| ff_hot_low (ff, 1.71 V, 125 C, passives low) | +1.68 % | +5.60 % |
| ss_low_passives (ss, 1.71 V, 125 C, passives low) | +2.95 % | +5.26 % |
| ff_high_passives (ff, 1.89 V, -40 C, passives high) | -1.02 % (pump_i 7 to 8) | +6.29 % |

At tt pump_i's bits are now 1.069, 1.139, 1.313 and 1.737 and pump_p's 1.067, 1.135, 1.303 and 1.729, against 1.091, 1.123, 1.369 and 1.714 before, so the steps at tt run 6.3 to 9.5 % where they ran 3 to 11 %.

The last stage of pump_i keeps 9 of its diode's 13 units. With 10 of 13 the integral codes that loop_margin picked fell to 0 and 1 at ff, 125 C, 1.71 V, because the code-0 current that the characterisation reads there rose from 29.6 to 34.7 uA, partly from the unit legs and partly because its pump deck no longer reads the down current 12 % low (see the note on the forced windows). With 9 units loop_margin picks ICODE 1 to 3 there, 7 to 8 at tt, 2 to 4 at ff_cold and 11 to 13 at ss_hot, where ratio 32 takes 13.
