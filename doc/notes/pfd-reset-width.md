# Detector reset pulse too wide with a nand, an and2 and a delay chain

The first detector reset both dfrtp_1 flip-flops through nand2_1, two inv_1 and an and2_1 that gated EN. At zero offset UP and DN were both high for 352 ps at tt, well above the 200 to 250 ps target. Removing the two inverters still left about 290 ps.

The reset-to-Q path of dfrtp_1 and its clock-to-Q already take most of the budget, so every logic stage in the loop counts. The nand2 and the and2 were merged into one a21oi_1 (A1 = QUP, A2 = QDN, B1 = EN inverted), which resets on both high or on EN low in one stage. The flip-flop and the a21oi now make up the whole reset delay, 234 ps at tt.
