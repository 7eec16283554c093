# Pump code steps fall under 2 % at the fast corner and at three crossings

The pump code-step bench (`python3 -m lyncet.pump_codes`) reads the forced currents of both pumps at all 16
codes from the characterisation's pump deck, and prints the least rise from one code to the next of the mean of
forced up and down, in percent of the lower code's current. Calibration and the model use that mean, and their
thresholds assume codes that rise, so the proposed row holds every step at 2 % or more.

The bench was run once at each corner and crossing on the schematic of pump_i.sch and pump_p.sch as committed
in e731303 (scratch configuration of the crossings with the bench added, `signoff sim ... pump_codes --samples 0
-j 1`). The least step fell under 2 % at ff_cold and at three of the four crossings:

| Corner | Least step | Pump and code | pump_p least step | pump_i step 7 to 8 |
|---|---|---|---|---|
| tt | 2.61 % | pump_i, 7 to 8 | 3.09 % (13 to 14) | 2.61 % |
| ss_hot | 2.99 % | pump_p, 13 to 14 | 2.99 % | 5.8 % |
| ff_cold | 0.67 % | pump_i, 7 to 8 | 2.55 % (7 to 8) | 0.67 % |
| ss_cold | 1.71 % | pump_i, 13 to 14 | 1.94 % (13 to 14) | 4.7 % |
| ff_hot_low | 1.68 % | pump_i, 7 to 8 | 2.60 % (7 to 8) | 1.68 % |
| ss_low_passives | 2.95 % | pump_p, 13 to 14 | 2.95 % | 7.4 % |
| ff_high_passives | -1.02 % | pump_i, 7 to 8 | 0.99 % (7 to 8) | -1.02 % |

The ff rows agree with the bit factors in the design note "pump_i's code 8 falls below code 7 at ff, -40 C and
passives high": bit 3 runs weak against the three lower bits together, and more so at -40 C. The ss rows show a second pattern. There the steps
that set bit 1 and clear bit 0 (1 to 2, 5 to 6, 9 to 10 and 13 to 14) are the thin ones, at 1.7 to 2.0 %, so bit
1 runs weak against bit 0. ff_hot_low is ff_cold's corner with 125 C and 1.71 V, so the bench reaches it through
a row's `at`. ff_high_passives has high passives and no `at` reaches it.

The circuit has not been changed here. The mend belongs to the pumps' bit legs (bit 3 above the product of the
lower three, and bit 1 above bit 0, with margin at every corner and crossing).
