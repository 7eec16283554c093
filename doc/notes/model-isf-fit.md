# Impulse sensitivity fitted to a drifting line came out ten times too large

The first impulse sensitivity fitted every crossing of one transient to a slowly curving line plus a step at each charge kick. Because the kicks are evenly spaced, the sum of the steps is nearly a straight line itself, so the fit traded a common offset of all steps against the period. It gave up to 21 ps/fC at tt and a ring jitter of 80 ps, while the periods next to each kick moved by only about 1.5 ps for 2 fC.

The bench now runs the same transient twice in one ngspice process, with the kicks and without them, and takes each kick's shift as the change of the crossing-time difference across it. The peak sensitivity is then about 1.3 ps/fC at 800 MHz in band 0 at tt.
