# Trim-corner phase margin at ss_hot fell below 55 deg with the recentred pumps

With the pumps' code-0 currents lowered (0.75 in pump_i, 0.81 in pump_p), the loop bench at ss_hot gives 54.1 deg at the trim corner with fc x1.06 and wc/wz x0.85, against 55.4 deg for the same circuit with the earlier pump sizes (model, from each run's block runs). The nominal margins are 57.7 and 58.7 deg. Calibration now works at ICODE 11 to 14 and PCODE 7 to 10 there, against ICODE 7 to 9 and PCODE 4 to 7 before, and the codes that it picks give about 5 % more integral current than before for the same proportional current.

Rerunning the model on the ss_hot block runs with the integral unit moved by 4 % either way, or with pump_p back at its earlier size, leaves the trim corner between 53.5 and 54.9 deg. A finer choice of the mirror ratios does not recover it. The cause within the top codes has not been found.
