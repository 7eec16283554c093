# Divider benches: device bypass spoils the operating point

The divider has floating nodes at DC (the TSPC output holds its level dynamically while the clock is low), so ngspice reaches the operating point only by gmin stepping. With `.options bypass=1` the gmin stepping reported success but left the circuit at a state that is no solution: the kit buffers that drive RSTB and the ratio codes sat at 0.8 V with their inputs at the rails. The transient then started from that state, and in the start-up bench a case that began with no retimer latch set had the X latch set before the first DIVCK edge, so it no longer tested what it claimed.

Both divider benches now run with KLU alone. At a step limit of tp/50 the bypass saved only 5% of the run time anyway, and the figures of the counting bench were the same within 1 ps with and without it.
