# Divider benches: device bypass spoils the operating point

The divider has floating nodes at DC (the TSPC output holds its level dynamically while the clock is low), so ngspice reaches the operating point only by gmin stepping. With `.options bypass=1` the gmin stepping reported success but left the circuit at a state that is no solution: the kit buffers that drive RSTB and the ratio codes sat at 0.8 V with their inputs at the rails. The transient then started from that state, and in the start-up bench a case that began with no retimer latch set had the X latch set before the first DIVCK edge, so it no longer tested what it claimed.

Both divider benches now run without bypass. At a step limit of tp/50 it saved only 5% of the run time anyway, and the figures of the counting bench were the same within 1 ps with and without it.

Without bypass, gmin and source stepping still failed at ss_hot and in three of eight mismatch samples, and ngspice fell back to a transient start. That start ignores `.ic`, so two start-up cases at ss_hot began from other latch states than the ones they name. A 1 Gohm shunt on every node (`.options rshunt=1e9`) gives the floating TSPC nodes a DC level, and the operating point then converges at once, with the `.ic` states in place. The shunts leak 1.7 nA a node, which moves a dynamic node by under 1 mV in half a period.


With the shunts in place the operating point needs no gmin stepping, and bypass no longer moves it, so the counting bench and the front-end bench now run with `bypass=1`. The CI decks of 21 Dec (extracted front end), rerun with bypass as the only change and with signoff's own `.spiceinit`, gave the same time grid and window margins within 0.1 ps: tt 360.3, ss_hot 479.6, ff_cold 277.7, ss_hot at 1 GHz 478.6 and ss_hot sample 3 481.6 ps (divider bench), 358.5 and 479.1 ps (front end alone at tt and ss_hot). Two tt runs side by side took 774 s without bypass and 652 s with it. The start-up bench still runs without bypass, because its cases are defined by the `.ic` states of the operating point.

A deck rerun by hand must read signoff's `.spiceinit` (build/signoff/NAME/spice/, through `SPICE_USERINIT_DIR`), which sets the kit's compatibility mode (`ngbehavior=hsa`). Without it the same lock-bench deck ran its ring 2.6 % faster and a divider sample started from another latch state.
