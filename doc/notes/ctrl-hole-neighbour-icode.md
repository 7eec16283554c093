# The hole case's neighbour falls out of the ICODE bins

The logic bench's C6 case moves the stand-in ring's bands apart around ratio 18, so that ratio alone is invalid, and calibrates ratios 16 to 19. Ratio 19 then locks in band 6 at 0.624 V, where the stand-in band's VI slope is about 150 MHz/V against 236 MHz/V at the preset, and needs ICODE 15. Its integral count is one or two counts from the lowest edge of the ICODE bins (65).

With KICK on pump_i alone (KUP and KDN), the count of ratio 19 in that run is 64 (A 1040, B 1008, C 1040), so ratio 19 is marked invalid as well and the check "ratio 18 alone invalid" is a listed miss. The same calibration with KICK on both pumps, at commit 655be05, counted 65 (C 1041) and kept ratio 19 valid. Ratio 19 calibrated alone, from a different starting phase, counts 66. The counts are from calibrate.Calibration on the model. The controller's table in `signoff sim signoff/lyncet.toml logic --out /work/runs/logic/full1` is the same, ratio 19 invalid with ICODE 15.

A part of 256 cycles counts whole FB edges, so its count moves by one with the ring's phase at the start of the part, and the kick through pump_p used to shift that phase. The cause is the stand-in table, whose ratio 19 lies on the edge of the bins. The refusal of a request across ratio 18, the walk to 17 and the lock after it still pass. Not fixed: the case is kept as it is and the miss is listed.
