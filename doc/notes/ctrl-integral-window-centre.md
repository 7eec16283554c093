# Integral gain was measured below the lock point

With window A at the lock point and B two cycles of FDN below it, the three-window count measured the VI slope over the 120 mV under the lock point. On a curved tuning table, whose slope rises about threefold from 0.45 to 1.25 V, that set ICODE two codes above the value that is right at the lock point for most ratios at tt. Window A is now kicked half a nudge (CENTRE_HALVES) above the lock point, so A and C sit half a nudge above it and B half a nudge below, and the count measures the slope across the lock point.

Linear drift from Ci leakage still cancels, but the slope is measured where VI has drifted to. With 67 nA pulling VI down at ss_hot, VI falls by about 0.37 V over the three windows, the measurement moves down the curve, and ICODE comes out two codes high at ratio 25. The 22 nA cases and the -67 nA case stay within one code.
