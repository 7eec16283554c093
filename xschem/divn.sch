v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -1900 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -1870 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -1840 0 0 {name=p3 lab=RSTB}
C {devices/ipin.sym} -600 -1810 0 0 {name=p4 lab=MUXOUT}
C {devices/ipin.sym} -600 -1780 0 0 {name=p5 lab=DIVN2}
C {devices/ipin.sym} -600 -1750 0 0 {name=p6 lab=DIVN1}
C {devices/ipin.sym} -600 -1720 0 0 {name=p7 lab=DIVN0}
C {devices/ipin.sym} -600 -1690 0 0 {name=p8 lab=DIVK1}
C {devices/ipin.sym} -600 -1660 0 0 {name=p9 lab=DIVK0}
C {devices/opin.sym} -600 -1630 0 0 {name=p10 lab=SX}
C {devices/opin.sym} -600 -1600 0 0 {name=p11 lab=SY}
C {devices/opin.sym} -600 -1570 0 0 {name=p12 lab=SXB}
C {devices/opin.sym} -600 -1540 0 0 {name=p13 lab=SYB}
C {devices/opin.sym} -600 -1510 0 0 {name=p14 lab=FB}
T {Down counter C: terminal count TC at C = 0 loads DIVN = N - 1} 0 -110 0 0 0.3 0.3 {}
C {sky130_stdcells/nor3_1.sym} 60 0 0 0 {name=xtc VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 0 -40 0 0 {name=l1 lab=c2}
C {devices/lab_pin.sym} 0 0 0 0 {name=l2 lab=c1}
C {devices/lab_pin.sym} 0 40 0 0 {name=l3 lab=c0}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 lab=tc}
T {TC = (C == 0)} 0 70 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_2.sym} 420 0 0 0 {name=xtcb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 lab=tc}
C {devices/lab_pin.sym} 460 0 0 1 {name=l6 lab=load}
T {load select, six loads} 360 70 0 0 0.15 0.15 {}
C {sky130_stdcells/clkinv_1.sym} 780 0 0 0 {name=xd0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 0 0 0 {name=l7 lab=c0}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=dec0}
T {C - 1} 720 70 0 0 0.15 0.15 {}
C {sky130_stdcells/xnor2_1.sym} 1140 0 0 0 {name=xd1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l9 lab=c1}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l10 lab=c0}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l11 lab=dec1}
C {sky130_stdcells/nor2_1.sym} 1500 0 0 0 {name=xd2n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1440 -20 0 0 {name=l12 lab=c1}
C {devices/lab_pin.sym} 1440 20 0 0 {name=l13 lab=c0}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l14 lab=borrow}
C {sky130_stdcells/xor2_1.sym} 60 200 0 0 {name=xd2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 0 180 0 0 {name=l15 lab=c2}
C {devices/lab_pin.sym} 0 220 0 0 {name=l16 lab=borrow}
C {devices/lab_pin.sym} 120 200 0 1 {name=l17 lab=dec2}
C {sky130_stdcells/mux2_1.sym} 420 200 0 0 {name=xmc0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 180 0 0 {name=l18 lab=dec0}
C {devices/lab_pin.sym} 380 220 0 0 {name=l19 lab=DIVN0}
C {devices/lab_pin.sym} 380 260 0 0 {name=l20 lab=load}
C {devices/lab_pin.sym} 460 200 0 1 {name=l21 lab=nc0}
T {DIVN only at TC} 360 270 0 0 0.15 0.15 {}
C {sky130_stdcells/mux2_1.sym} 780 200 0 0 {name=xmc1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 180 0 0 {name=l22 lab=dec1}
C {devices/lab_pin.sym} 740 220 0 0 {name=l23 lab=DIVN1}
C {devices/lab_pin.sym} 740 260 0 0 {name=l24 lab=load}
C {devices/lab_pin.sym} 820 200 0 1 {name=l25 lab=nc1}
C {sky130_stdcells/mux2_1.sym} 1140 200 0 0 {name=xmc2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1100 180 0 0 {name=l26 lab=dec2}
C {devices/lab_pin.sym} 1100 220 0 0 {name=l27 lab=DIVN2}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l28 lab=load}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l29 lab=nc2}
C {sky130_stdcells/dfrtp_1.sym} 1500 200 0 0 {name=xc0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 180 0 0 {name=l30 lab=MUXOUT}
C {devices/lab_pin.sym} 1410 200 0 0 {name=l31 lab=nc0}
C {devices/lab_pin.sym} 1410 220 0 0 {name=l32 lab=RSTB}
C {devices/lab_pin.sym} 1590 180 0 1 {name=l33 lab=c0}
C {sky130_stdcells/dfrtp_1.sym} 60 400 0 0 {name=xc1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -30 380 0 0 {name=l34 lab=MUXOUT}
C {devices/lab_pin.sym} -30 400 0 0 {name=l35 lab=nc1}
C {devices/lab_pin.sym} -30 420 0 0 {name=l36 lab=RSTB}
C {devices/lab_pin.sym} 150 380 0 1 {name=l37 lab=c1}
C {sky130_stdcells/dfrtp_1.sym} 420 400 0 0 {name=xc2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 330 380 0 0 {name=l38 lab=MUXOUT}
C {devices/lab_pin.sym} 330 400 0 0 {name=l39 lab=nc2}
C {devices/lab_pin.sym} 330 420 0 0 {name=l40 lab=RSTB}
C {devices/lab_pin.sym} 510 380 0 1 {name=l41 lab=c2}
T {K counter: counts DIVK down to 0, ADV high in the first K cycles} 0 610 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 60 720 0 0 {name=xk1d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 0 700 0 0 {name=l42 lab=k1}
C {devices/lab_pin.sym} 0 740 0 0 {name=l43 lab=k0}
C {devices/lab_pin.sym} 120 720 0 1 {name=l44 lab=kdec1}
T {K - 1, held at 0} 0 790 0 0 0.15 0.15 {}
C {sky130_stdcells/and2b_1.sym} 420 720 0 0 {name=xk0d VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 700 0 0 {name=l45 lab=k0}
C {devices/lab_pin.sym} 360 740 0 0 {name=l46 lab=k1}
C {devices/lab_pin.sym} 480 720 0 1 {name=l47 lab=kdec0}
C {sky130_stdcells/mux2_1.sym} 780 720 0 0 {name=xmk0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 700 0 0 {name=l48 lab=kdec0}
C {devices/lab_pin.sym} 740 740 0 0 {name=l49 lab=DIVK0}
C {devices/lab_pin.sym} 740 780 0 0 {name=l50 lab=load}
C {devices/lab_pin.sym} 820 720 0 1 {name=l51 lab=nk0}
T {DIVK only at TC} 720 790 0 0 0.15 0.15 {}
C {sky130_stdcells/mux2_1.sym} 1140 720 0 0 {name=xmk1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1100 700 0 0 {name=l52 lab=kdec1}
C {devices/lab_pin.sym} 1100 740 0 0 {name=l53 lab=DIVK1}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l54 lab=load}
C {devices/lab_pin.sym} 1180 720 0 1 {name=l55 lab=nk1}
C {sky130_stdcells/dfrtp_1.sym} 1500 720 0 0 {name=xk0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 700 0 0 {name=l56 lab=MUXOUT}
C {devices/lab_pin.sym} 1410 720 0 0 {name=l57 lab=nk0}
C {devices/lab_pin.sym} 1410 740 0 0 {name=l58 lab=RSTB}
C {devices/lab_pin.sym} 1590 700 0 1 {name=l59 lab=k0}
C {sky130_stdcells/dfrtp_1.sym} 60 920 0 0 {name=xk1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -30 900 0 0 {name=l60 lab=MUXOUT}
C {devices/lab_pin.sym} -30 920 0 0 {name=l61 lab=nk1}
C {devices/lab_pin.sym} -30 940 0 0 {name=l62 lab=RSTB}
C {devices/lab_pin.sym} 150 900 0 1 {name=l63 lab=k1}
C {sky130_stdcells/or2_1.sym} 420 920 0 0 {name=xadv VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 900 0 0 {name=l64 lab=k1}
C {devices/lab_pin.sym} 360 940 0 0 {name=l65 lab=k0}
C {devices/lab_pin.sym} 480 920 0 1 {name=l66 lab=adv}
T {advance the pointer this cycle} 360 990 0 0 0.15 0.15 {}
T {Phase pointer (Johnson, X 00 Y 01 XB 11 YB 10) on MUXOUT falling, decoder} 0 1130 0 0 0.3 0.3 {}
C {sky130_stdcells/clkinv_1.sym} 60 1240 0 0 {name=xp1n VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 20 1240 0 0 {name=l67 lab=p1}
C {devices/lab_pin.sym} 100 1240 0 1 {name=l68 lab=p1n}
C {sky130_stdcells/mux2_1.sym} 420 1240 0 0 {name=xmp0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 380 1220 0 0 {name=l69 lab=p0}
C {devices/lab_pin.sym} 380 1260 0 0 {name=l70 lab=p1n}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l71 lab=adv}
C {devices/lab_pin.sym} 460 1240 0 1 {name=l72 lab=np0}
T {P0 <= not P1} 360 1310 0 0 0.15 0.15 {}
C {sky130_stdcells/mux2_1.sym} 780 1240 0 0 {name=xmp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 1220 0 0 {name=l73 lab=p1}
C {devices/lab_pin.sym} 740 1260 0 0 {name=l74 lab=p0}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l75 lab=adv}
C {devices/lab_pin.sym} 820 1240 0 1 {name=l76 lab=np1}
T {P1 <= P0} 720 1310 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtn_1.sym} 1140 1240 0 0 {name=xp0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1050 1220 0 0 {name=l77 lab=MUXOUT}
C {devices/lab_pin.sym} 1050 1240 0 0 {name=l78 lab=np0}
C {devices/lab_pin.sym} 1050 1260 0 0 {name=l79 lab=RSTB}
C {devices/lab_pin.sym} 1230 1220 0 1 {name=l80 lab=p0}
T {falling edge: 3 DIVCK periods to settle} 1080 1310 0 0 0.15 0.15 {}
C {sky130_stdcells/dfrtn_1.sym} 1500 1240 0 0 {name=xp1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 1220 0 0 {name=l81 lab=MUXOUT}
C {devices/lab_pin.sym} 1410 1240 0 0 {name=l82 lab=np1}
C {devices/lab_pin.sym} 1410 1260 0 0 {name=l83 lab=RSTB}
C {devices/lab_pin.sym} 1590 1220 0 1 {name=l84 lab=p1}
C {sky130_stdcells/nor2_2.sym} 60 1440 0 0 {name=xsx VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 0 1420 0 0 {name=l85 lab=p1}
C {devices/lab_pin.sym} 0 1460 0 0 {name=l86 lab=p0}
C {devices/lab_pin.sym} 120 1440 0 1 {name=l87 lab=SX}
T {one-hot select requests} 0 1510 0 0 0.15 0.15 {}
C {sky130_stdcells/and2b_2.sym} 420 1440 0 0 {name=xsy VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 360 1420 0 0 {name=l88 lab=p1}
C {devices/lab_pin.sym} 360 1460 0 0 {name=l89 lab=p0}
C {devices/lab_pin.sym} 480 1440 0 1 {name=l90 lab=SY}
C {sky130_stdcells/and2_2.sym} 780 1440 0 0 {name=xsxb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 720 1420 0 0 {name=l91 lab=p1}
C {devices/lab_pin.sym} 720 1460 0 0 {name=l92 lab=p0}
C {devices/lab_pin.sym} 840 1440 0 1 {name=l93 lab=SXB}
C {sky130_stdcells/and2b_2.sym} 1140 1440 0 0 {name=xsyb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1080 1420 0 0 {name=l94 lab=p0}
C {devices/lab_pin.sym} 1080 1460 0 0 {name=l95 lab=p1}
C {devices/lab_pin.sym} 1200 1440 0 1 {name=l96 lab=SYB}
C {devices/capa.sym} 1440 1440 0 0 {name=CW1
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 1410 0 0 {name=l97 lab=SX}
C {devices/lab_pin.sym} 1440 1470 0 0 {name=l98 lab=VSS}
T {wire load estimate, select to retimer} 1410 1485 0 0 0.15 0.15 {}
C {devices/capa.sym} 1620 1440 0 0 {name=CW2
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1620 1410 0 0 {name=l99 lab=SY}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l100 lab=VSS}
C {devices/capa.sym} 0 1640 0 0 {name=CW3
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1610 0 0 {name=l101 lab=SXB}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l102 lab=VSS}
C {devices/capa.sym} 180 1640 0 0 {name=CW4
m=1
value=4f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 180 1610 0 0 {name=l103 lab=SYB}
C {devices/lab_pin.sym} 180 1670 0 0 {name=l104 lab=VSS}
T {FB: one flip-flop on MUXOUT} 0 1850 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_2.sym} 60 1960 0 0 {name=xfb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -30 1940 0 0 {name=l105 lab=MUXOUT}
C {devices/lab_pin.sym} -30 1960 0 0 {name=l106 lab=tc}
C {devices/lab_pin.sym} -30 1980 0 0 {name=l107 lab=RSTB}
C {devices/lab_pin.sym} 150 1940 0 1 {name=l108 lab=FB}
T {FB rises at the load edge} 0 2030 0 0 0.15 0.15 {}
