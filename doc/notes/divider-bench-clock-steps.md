# Divider bench: sine clock source lets the integrator skip edges

To save run time, DIVCK was once driven from a sine source into the kit inverters instead of a pulse. The sine has no breakpoints, so the trapezoidal integrator took steps of the full tp/8 limit (156 ps at 800 MHz), DIVCK rang between -0.15 and 1.96 V, and the divider's waveforms were wrong even though the run finished in half the time.

The bench keeps the pulse source and limits the step to tp/50. A limit of tp/8 or tp/16 also gave wrong stage delays (about 5% long, 30 to 60 ps over the chain from DIVCK to FB, and up to 18 ps of scatter between MUXOUT edges), and it cost more time than tp/50 because about one step in eight was rejected for want of Newton convergence. With tp/50 and KLU a whole run at tt takes about four minutes.
