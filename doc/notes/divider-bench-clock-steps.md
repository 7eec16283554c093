# Divider bench: sine clock source lets the integrator skip edges

To save run time, DIVCK was once driven from a sine source into the kit inverters instead of a pulse. The sine has no breakpoints, so the trapezoidal integrator took steps of the full tp/8 limit (156 ps at 800 MHz), DIVCK rang between -0.15 and 1.96 V, and the divider's waveforms were wrong even though the run finished in half the time.

The bench keeps the pulse source, whose four breakpoints a period restart the step at every input edge. Run time is cut instead with KLU and device bypass (`.options klu bypass=1`), which together take about a third off and move edge times by less than 1 ps.
