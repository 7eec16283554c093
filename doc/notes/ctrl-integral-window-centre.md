# Integral gain was measured away from the lock point

With window A at the lock point and B two cycles of FDN below it, the three-window count measured the VI slope over the 120 mV under the lock point. On a curved tuning table that set ICODE two codes above the value that is right at the lock point for most ratios at tt. Window A is now kicked half a nudge (CENTRE_HALVES) above the lock point and B half a nudge below it, so the count measures the slope across the lock point.

Leakage onto Ci then still moved the measurement. (A + C)/2 - B cancels a linear drift of the count, but not the change of slope along the way, and 67 nA at ss_hot moves VI by about 0.37 V over three whole windows. On the measured ss_hot table, whose band 1 slope rises from 30 MHz/V below 0.55 V to 350 MHz/V at 0.8 V, that put ICODE two to five codes off at ratios 24, 25 and 28. Each window is now counted in four parts of 256 cycles, and every part starts from the VI preset with the same kick (B's kick is a nudge shorter than A's and C's), so VI never drifts more than about 30 mV from where the part began. The model then keeps ICODE within one code of its leakage-free value at those ratios with 22 and 67 nA of either sign.
