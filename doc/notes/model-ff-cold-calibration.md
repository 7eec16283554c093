# Calibration at ff_cold marks most ratios invalid

The loop bench at ff_cold (model, from that corner's block runs on the committed schematics) finds the integral gain above the top of the ICODE bins even at ICODE 0 for every ratio from 19 to 32, so the controller's calibration marks 15 of the 17 ratios invalid. The integral pump gives 39.7 uA at ICODE 0 there against 33.6 uA at tt and 29.5 uA at ss_hot, Ci is 17.8 pF against 20.1 and 22.5 pF, and the ring's VI gain is higher, so Gi spreads by more than the 2.9:1 of the code range across the corners. With ICODE 0 the phase margin is still 58.6 deg or more, so only the code range is short.

Ratio 16 cannot lock at ff_cold at all. Band 15 runs at 415 MHz at VI = 0.45 V with VP at VMID and hardly moves below 0.55 V, so the bench's lock point for 400 MHz extrapolates far below the VI range, and the steps between 16 and 17 do not relock within 5 us.

Both need the circuit: a lower integral unit current or one more ICODE bit, and a ring floor below 400 MHz at ff_cold with VP at VMID.
