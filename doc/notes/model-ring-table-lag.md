# Ring tuning table taken from VI ramps lagged by a tenth of a volt

The first tuning tables came from one VI ramp per VP point and band, each ramp six to eight ring periods long, with the ring's lag taken out as a first-order time constant fitted at the end of the ramp. Against settled dwells the table read 1 % low at VI = 0.85 V in band 0 at tt, and the lag itself reached 0.1 to 0.2 V near the bottom of the range. The VI input reaches the ring through a diode-connected mirror whose large gate capacitance is driven by a small current at low VI, so the ring follows VI through a pole that slows down as VI falls, and no single time constant describes it.

The table is now a staircase of settled dwells: nine VI points at VP = VMID, and VP at -0.2 and +0.2 V about VMID at VI = 0.85 and 1.25 V, interpolated in VI between them and extended below. Each dwell is held 2.4 ns before it is measured (3.2 ns after a VP step, 4.5 ns after a step of VP down), and a dwell that still moves by more than 1 % over its window fails the bench. The hold times grow with the ring's period at slow corners. VP is not stepped at the bottom of the VI range, because with VP below VMID both inputs are nearly cut off there and the ring took over 9 ns to settle at ss_hot.
