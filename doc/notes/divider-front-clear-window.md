# Divider front end: the extracted retimer missed its clear window at ss_hot

The front bench (front end alone at 1 GHz, a phase switch in every output cycle) passed on the schematic at every corner, but on the extracted layout at ss_hot the outgoing latch often failed to clear. MUXOUT then carried two phases, its cycles lasted 4, 6 or 10 input periods instead of 5, and the bench stopped with a count error. An outgoing latch can clear only in its own window, while its phase and the next are both high, which is one input period (1 ns at 1 GHz). After the incoming phase rises, the clear passes through seven gates: the set gate, the incoming latch, the select AOI, the SELSET NAND, the four-high clear NAND and both gates of the outgoing latch.

The cause was the drawn wire, not the devices. In 40-period runs of the front bench's deck at ss_hot, that chain took 612 ps on the schematic and 1245 ps on the extraction, where X fell 932 ps after Y rose, so the clear never finished. With every wiring capacitor removed from the extracted netlist it took 546 ps. Removing the wire of one group of nets at a time gave the share of each group.

| Nets without wire | Y rise to ON_X fall, ss_hot |
|---|---|
| none (as drawn) | 1245 ps |
| latch, set and clear nodes (ON, ONB, SETB, CLRB) | 744 ps |
| SELSET, SELB1, SELB2 | 920 ps |
| phase lines X, Y, XB, YB | 1071 ps |

The gates of the chain were 0.64 to 0.84 um wide, so their 3 to 9 fF of wire each about doubled their load. Sizing alone within the old row heights left the slack negative, so rows 2 and 4 and the phase buffers were made taller. The latches are 1.5 um throughout, the set and clear NMOS stacks, the select AOIs and the replica NAND3s are 1.5 um, the clear PMOS went down to 0.42 um to unload SELSET and the phases, the SELSET pull-ups are 2.5 um, and the phase buffers are 3 um PMOS and 1.5 um NMOS. The chain now takes 745 ps on the extraction at ss_hot (same 40-period run). The block grew from 1000.9 to 1134.4 um2. The logic is unchanged, so the handover is still make-before-break, and a latch still clears only in its own window.

The retimer window margin bounds the outgoing select's fall by the outgoing clock's next rise, not by the end of the clear window, so it did not see the fault. The front bench therefore prints clear_slack_ps beside it, and the row front_clear_slack now requires at least 100 ps. The front bench (signoff sim of bench front, one corner at a time) gave these figures after the change.

| Corner | Clear slack, extracted | Window margin, extracted | Clear slack, schematic | Window margin, schematic |
|---|---|---|---|---|
| tt | 363.2 ps | 358.5 ps | 593.9 ps | 243.8 ps |
| ss_hot | 168.8 ps | 479.1 ps | 469.5 ps | 322.2 ps |
| ff_cold | 501.2 ps | 277.0 ps | 683.3 ps | 186.7 ps |

Every run counted 27 switches with no miscount. The faster clear also shortens the early side of the window (from the handover to the outgoing select's fall), which sets the window margin at every corner, so on the schematic at ff_cold the margin fell from 251.8 to 186.7 ps. The front end's power at tt rose from 0.624 to 0.687 mW on the extraction.

The phase buffers, replicas and mux gates were later made about four times larger against mismatch (see the note on quadrature spacing under mismatch), and the block grew to 1758.3 um2. The clear slack at ss_hot is 209.7 ps on that extraction (front bench, signoff run of the front end on 20ee348).
