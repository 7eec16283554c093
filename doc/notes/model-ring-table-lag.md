# Ring tuning table taken from VI ramps lagged by a tenth of a volt

The first tuning tables came from one VI ramp per VP point and band, each ramp six to eight ring periods long, with the ring's lag taken out as a first-order time constant fitted at the end of the ramp. Against settled dwells the table read 1 % low at VI = 0.85 V in band 0 at tt, and the lag itself reached 0.1 to 0.2 V near the bottom of the range. The VI input reaches the ring through a diode-connected mirror whose large gate capacitance is driven by a small current at low VI, so the ring follows VI through a pole that slows down as VI falls, and no single time constant describes it.

The table is now a staircase of settled dwells: nine VI points at VP = VMID, and VP at -0.1 and +0.1 V about VMID at VI = 0.75 and 1.15 V, interpolated in VI between them and extended beyond. Each dwell is held 3.6 ns before it is measured, and 4.4 ns after a VP step, and the hold times grow with the ring's period at slow corners. A dwell that still moves by more than 1 % over its window fails the bench, but a window holds only one or two cycles, so that check catches a gross lag only. VP is not stepped at the bottom of the VI range, because with VP below VMID both inputs are nearly cut off there and the ring took over 9 ns to settle at ss_hot.

The holds were first 2.4 ns (3.2 ns after a VP step, 4.5 ns after a step of VP down), and the dwells read up to about 0.1 % below their settled frequency. In runs of the table's deck that step VI by 0.1 V after 50 ns, compared cycle by cycle with the same deck held at the new VI from the start, the ring is 0.94 % short 2.0 ns after the step, 0.19 % at 3.3 ns and 0.03 % at 4.5 ns at ss_hot in band 0 (0.58, 0.08 and 0.01 % at 2.0, 3.2 and 4.5 ns at tt in band 1). A VP step of 0.1 V moves the ring about three times as far and settles alike, so those dwells hold longer. What else the table must match to describe the loop's ring is in the note on the tuning table and the loop's load.
