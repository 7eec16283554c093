# Pump codes crowded the bottom of their range

The loop bench (model, fitted to each corner's block runs) picked PCODE 3 to 4 and ICODE 2 to 3 at tt, PCODE 4 to 7 and ICODE 6 to 8 at ss_hot, and at ff_cold PCODE 0 to 3 with the integral gain above the ICODE bins even at ICODE 0 for ratios 19 to 32. Calibration then marked 15 of the 17 ratios invalid at ff_cold. The code-0 currents were set too high for a geometric code of 1.074 a step to cover the spread of the pump currents, Ci and the ring gain across the corners.

The last chain unit of each pump (MD with its extra leg MDX) is now a reduced copy of its stage diode: 0.75 of it in pump_i and 0.81 in pump_p, both legs scaled together so the code weights stay put. This moves the integral codes up by about four steps and the proportional codes by about three. The output devices are still whole copies of their diodes, so the up and down matching is unchanged.

At 0.7 in pump_i the integral codes ran from 2 to 4 at ff_cold and from 12 to 15 at ss_hot, where ratio 32 fell off the top and calibration marked it invalid. The integral pump of the steered design gives about 11 % less current at ss_hot than the earlier one, so its corners spread wider than the codes' 2.9:1. At 0.75 the loop bench (model, from each corner's block runs) picks ICODE 1 to 3 at ff_cold, 5 to 7 at tt and 11 to 14 at ss_hot, and PCODE 4 to 5, 6 to 7 and 7 to 10, with no ratio invalid. That leaves one code of room at each end of the integral range, which is all that the spread allows.
