# Divider layout: unequal wire on the four phase paths

With the front end as first drawn, the divider bench read a quadrature spacing error of 15.0 / 20.2 / 10.4 ps at tt / ss_hot / ff_cold (CI run of de7999b), against 2.6 ps at tt on the schematic. The front bench alone at 1 GHz gave 15.5 / 22.1 / 11.4 ps. Timing every stage from DIVCK to MUXOUT in that bench (tt, extracted) showed no single culprit; the drawing gave each phase path different wire at almost every node:

- The mux paired X with Y and XB with YB, but the select gates of X and XB sit at the left end of row 3 and those of Y and YB at the right. m_y and m_xb ran 11 um to the far NAND2 (6.8 and 6.6 fF), m_x and m_yb 5 um (4.2 and 5.1 fF). Those two phases lost 17 to 23 ps in the NAND2 and the stage after it.
- The NOR2 sat beside the X-side NAND2, so mo_b was 1.6 times as long as mo_a: 8 ps more for Y and YB.
- X runs to the XB twin's flip-flop at the far end of row 1 (22.0 fF against 17.0 fF on XB), c_x runs 1.6 um further than c_xb, and qx_b runs beside D2 and is pulled back by it at the clock edge. XB and YB were 19 and 17 ps faster than X and Y up to the mux.

A test capacitor of 1 fF on one node per phase, one run each, gave the sensitivity of the path delay at tt: about 10 ps/fF on c_*, 7 on the flip-flop nodes q*_b and m_*, 6 on r_*, 9 on mo_a and 2 on the phase nets themselves.

Fix, in layout/divider_front.tcl and the schematic:
- The mux now pairs X with XB and Y with YB, the phases whose select gates are drawn side by side, and the NOR2 stands between the two NAND2s, with the set-select NAND moved to its left. m_* are now 4.3 to 4.8 fF and mo_a, mo_b 4.0 and 4.2 fF. MUXOUT is the OR of the four gated clocks either way.
- The trunks of the faster paths run on past their last pin (`wire ... -reach`), a matching load sized from the sensitivities above and the extracted capacitance: c_xb, qxb_b, r_xb and XB on the XB path; qyb, c_yb, m_yb and YB on the YB path. Each stub stays on its own track, so the script's spacing check covers it.

Front bench on the extracted netlist, 1 GHz, scratch runs of 21 Dec with signoff's .spiceinit: quadrature spacing error 1.5 / 3.3 / 2.0 ps at tt / ss_hot / ff_cold (was 15.5 / 22.1 / 11.4 ps); the clean-clone CI run of dc42383 gives the same through the new row front_quadrature. The area is unchanged.

When the per-phase path was made four times larger against mismatch (see the note on quadrature spacing under mismatch), row 1 was redrawn and its stubs (qxb_b, XB, YB and qyb) were left out, because the front bench on that extraction reads 2.2 ps at tt and ss_hot without them. The stubs of rows 2 to 4 are kept as sized here.
