* Lyncet feedback divider
* divider_front and divn come from their schematics (build/xschem).

.subckt divider VDD VSS RSTB DIVCK DIVN2 DIVN1 DIVN0 DIVK1 DIVK0 MUXOUT FB
xfront VDD VSS RSTB DIVCK SX SY SXB SYB MUXOUT divider_front
xcount VDD VSS RSTB MUXOUT DIVN2 DIVN1 DIVN0 DIVK1 DIVK0 SX SY SXB SYB FB divn
.ends divider
