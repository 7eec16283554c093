# Pump codes crowded the bottom of their range

The loop bench (model, fitted to each corner's block runs) picked PCODE 3 to 4 and ICODE 2 to 3 at tt, PCODE 4 to 7 and ICODE 6 to 8 at ss_hot, and at ff_cold PCODE 0 to 3 with the integral gain above the ICODE bins even at ICODE 0 for ratios 19 to 32. Calibration then marked 15 of the 17 ratios invalid at ff_cold. The code-0 currents were set too high for a geometric code of 1.074 a step to cover the spread of the pump currents, Ci and the ring gain across the corners.

The last chain unit of each pump (MD with its extra leg MDX) is now a reduced copy of its stage diode: 0.7 of it in pump_i and 0.81 in pump_p, both legs scaled together so the code weights stay put. This moves the integral codes up by about five steps and the proportional codes by about three. The output devices are still whole copies of their diodes, so the up and down matching is unchanged.
