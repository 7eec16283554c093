# FUP in calibration raised the ring through VP

FUP and FDN drive both pumps, so every upward kick and the FUP nudge before window C also pulled VP up by Ip Rp for as long as they lasted, about 25 % of the ring frequency with the bench's pump currents. The controller now parks BAND at the slowest band while FUP is on, and restores the calibrated band one cycle after it, once VP has decayed (Rp Cp is about 5 ns). The kick and nudge slots (KICK_SLOT, NUDGE_SLOT) were lengthened by a cycle for that decay, because 1 mV left on VP still put the ring 0.2 % above its band-search peak.

Parking cannot help where the calibrated band is band 15 itself. On the measured ff_cold table, ratio 18 calibrates in band 15 and an upward kick takes the ring to 652 MHz, 5.3 % above the 619 MHz peak of its band search. The band change of a ratio step in closed loop cannot park the band either, and on the measured tt table its upward kick takes the ring to 967 MHz at the step to ratio 30.
