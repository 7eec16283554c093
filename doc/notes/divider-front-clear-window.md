# Divider front end: the extracted retimer misses its clear window at ss_hot

The front bench (front end alone at 1 GHz, a phase switch in every output cycle) passes on the schematic at every corner, but on the extracted layout at ss_hot the outgoing latch often fails to clear. MUXOUT then carries two phases, its cycles last 4, 6 or 10 input periods instead of 5, and the bench stops with a count error. An outgoing latch can clear only in its own window, while its phase and the next are both high, which is one input period (1 ns at 1 GHz). After the incoming phase rises, the clear passes through five gates (set gate, incoming latch, select NAND, selset, the four-high clear NAND) before the latch flips. In a 40-period diagnostic run at ss_hot, clrb_x fell 428 ps after the raw Y rise on the schematic and 838 ps after it on the extraction, where every stage of the chain took about twice as long. X fell at 932 ps, so clrb_x reached only 0.43 V before the window closed. At tt the extracted clear ends 1.7 ps before the window closes (the post's clear_slack_ps).

The retimer window margin that the divider and front benches share does not see this. It bounds the outgoing select's fall by the outgoing clock's next rise, not by the end of the clear window, so it reports 618.7 ps at tt on the extraction. The front bench therefore prints clear_slack_ps beside it. The fix belongs to the layout and sizing of the clear path (a shorter or stronger selset and clear chain, or less wire on selset, which runs to all four latches), and it is not made yet.
