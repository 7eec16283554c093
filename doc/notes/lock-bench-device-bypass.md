# Device bypass made the locked loop look noisy

With ngspice's device bypass (`.options bypass=1`) the transistor loop at tt acquired lock within six reference cycles and then wandered by about ±100 ps from cycle to cycle, so the lock figure read 0. The same deck with bypass off settled smoothly, 3.85 ns, 1.26 ns, 338 ps, 137 ps, 85 ps and down to -27 ps over 16 cycles. Bypass skips a device's evaluation while its terminal voltages move less than the tolerances, which in a ring clocked at 800 MHz shifts edges by picoseconds at random and the loop integrates them into phase noise that isn't there.

The lock bench keeps KLU, which cut about a quarter of the run time with the same waveforms, and runs with bypass off.
