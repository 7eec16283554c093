v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=VI}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=VP}
C {devices/ipin.sym} -400 -300 0 0 {name=p5 lab=BAND3}
C {devices/ipin.sym} -400 -280 0 0 {name=p6 lab=BAND2}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=BAND1}
C {devices/ipin.sym} -400 -240 0 0 {name=p8 lab=BAND0}
C {devices/iopin.sym} -400 -220 0 0 {name=p9 lab=IRING}
C {devices/opin.sym} -400 -200 0 0 {name=p10 lab=OUTP}
C {devices/opin.sym} -400 -180 0 0 {name=p11 lab=OUTN}
T {Ring oscillator: current-fed pseudo-differential ring, 4-bit band bank} -400 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M1
L=0.5
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l1 lab=IRING}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=IRING}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
T {IRING diode: 100 uA at Vsg about 0.75 V} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -600 0 0 {name=M2
L=0.5
W=8
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l5 lab=VR}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l6 lab=IRING}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l8 lab=VDD}
T {fixed 100 uA into VR, keeps the ring running with VI and VP low} 360 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -600 0 0 {name=M3
L=0.5
W=8
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l9 lab=SUM}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l10 lab=SUM}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l12 lab=VDD}
T {sums the VI and VP transconductor currents} 660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -600 0 0 {name=M4
L=0.5
W=8
nf=1
mult=24
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -570 0 1 {name=l13 lab=VR}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l14 lab=SUM}
C {devices/lab_pin.sym} 920 -630 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 920 -600 0 1 {name=l16 lab=VDD}
T {x6 copy of SUM, keeps band 0 over 880 MHz at ss_hot, VI 1.2 V with the wire loads; lvt L=0.5 leaves headroom at VR 1.3 V} 960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M5
L=0.5
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l17 lab=SUM}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l18 lab=VI}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l19 lab=SI}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l20 lab=VSS}
T {VI transconductor, turns on near 0.6 V} 660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -250 0 0 {name=R1
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l21 lab=SI}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l23 lab=VSS}
T {degeneration, about 3.8 kOhm} 650 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -400 0 0 {name=M6
L=0.5
W=8
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -430 0 1 {name=l24 lab=SUM}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l25 lab=VP}
C {devices/lab_pin.sym} 920 -370 0 1 {name=l26 lab=SP}
C {devices/lab_pin.sym} 920 -400 0 1 {name=l27 lab=VSS}
T {VP transconductor, 3x the VI one (Kvp about 3 Kvi)} 960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -250 0 0 {name=R2
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l28 lab=SP}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 900 -250 0 0 {name=l30 lab=VSS}
T {three in parallel, a third of R1; m on the kit resistor is dropped in ngspice} 950 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1020 -250 0 0 {name=R3
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l31 lab=SP}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 1000 -250 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -250 0 0 {name=R4
L=3
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l34 lab=SP}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1100 -250 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -600 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l37 lab=VR}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l38 lab=VSS}
T {VR decoupling, about 0.8 pF} 1330 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M10
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 130 0 1 {name=l39 lab=P1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l40 lab=OUTP}
C {devices/lab_pin.sym} 20 70 0 1 {name=l41 lab=VR}
C {devices/lab_pin.sym} 20 100 0 1 {name=l42 lab=VR}
T {ring inverter: lvt P and 2x min L N, W 16 in 4 fingers} 60 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M11
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l43 lab=P1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l44 lab=OUTP}
C {devices/lab_pin.sym} 20 230 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 100 0 0 {name=M12
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 130 0 1 {name=l47 lab=P2}
C {devices/lab_pin.sym} 280 100 0 0 {name=l48 lab=P1}
C {devices/lab_pin.sym} 320 70 0 1 {name=l49 lab=VR}
C {devices/lab_pin.sym} 320 100 0 1 {name=l50 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M13
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 170 0 1 {name=l51 lab=P2}
C {devices/lab_pin.sym} 280 200 0 0 {name=l52 lab=P1}
C {devices/lab_pin.sym} 320 230 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 320 200 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=M14
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 130 0 1 {name=l55 lab=OUTP}
C {devices/lab_pin.sym} 580 100 0 0 {name=l56 lab=P2}
C {devices/lab_pin.sym} 620 70 0 1 {name=l57 lab=VR}
C {devices/lab_pin.sym} 620 100 0 1 {name=l58 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M15
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l59 lab=OUTP}
C {devices/lab_pin.sym} 580 200 0 0 {name=l60 lab=P2}
C {devices/lab_pin.sym} 620 230 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M16
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 1 {name=l63 lab=N1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l64 lab=OUTN}
C {devices/lab_pin.sym} 20 370 0 1 {name=l65 lab=VR}
C {devices/lab_pin.sym} 20 400 0 1 {name=l66 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M17
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 470 0 1 {name=l67 lab=N1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l68 lab=OUTN}
C {devices/lab_pin.sym} 20 530 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=M18
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 430 0 1 {name=l71 lab=N2}
C {devices/lab_pin.sym} 280 400 0 0 {name=l72 lab=N1}
C {devices/lab_pin.sym} 320 370 0 1 {name=l73 lab=VR}
C {devices/lab_pin.sym} 320 400 0 1 {name=l74 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M19
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 470 0 1 {name=l75 lab=N2}
C {devices/lab_pin.sym} 280 500 0 0 {name=l76 lab=N1}
C {devices/lab_pin.sym} 320 530 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M20
L=0.35
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l79 lab=OUTN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l80 lab=N2}
C {devices/lab_pin.sym} 620 370 0 1 {name=l81 lab=VR}
C {devices/lab_pin.sym} 620 400 0 1 {name=l82 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M21
L=0.3
W=16
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 470 0 1 {name=l83 lab=OUTN}
C {devices/lab_pin.sym} 580 500 0 0 {name=l84 lab=N2}
C {devices/lab_pin.sym} 620 530 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 620 500 0 1 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 100 0 0 {name=M22
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l87 lab=N1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l88 lab=P1}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l89 lab=VR}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l90 lab=VR}
T {weak latch, a quarter of the ring inverter} 1060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M23
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l91 lab=N1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l92 lab=P1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=M24
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l95 lab=P1}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l96 lab=N1}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l97 lab=VR}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l98 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=M25
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l99 lab=P1}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l100 lab=N1}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=M26
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l103 lab=N2}
C {devices/lab_pin.sym} 980 400 0 0 {name=l104 lab=P2}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l105 lab=VR}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l106 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M27
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 470 0 1 {name=l107 lab=N2}
C {devices/lab_pin.sym} 980 500 0 0 {name=l108 lab=P2}
C {devices/lab_pin.sym} 1020 530 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 400 0 0 {name=M28
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l111 lab=P2}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l112 lab=N2}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l113 lab=VR}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l114 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M29
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 470 0 1 {name=l115 lab=P2}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l116 lab=N2}
C {devices/lab_pin.sym} 1320 530 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=M30
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l119 lab=OUTN}
C {devices/lab_pin.sym} 980 700 0 0 {name=l120 lab=OUTP}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l121 lab=VR}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l122 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M31
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l123 lab=OUTN}
C {devices/lab_pin.sym} 980 800 0 0 {name=l124 lab=OUTP}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l125 lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 700 0 0 {name=M32
L=0.35
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l127 lab=OUTP}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l128 lab=OUTN}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l129 lab=VR}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l130 lab=VR}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M33
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l131 lab=OUTP}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l132 lab=OUTN}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l133 lab=VSS}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1100 0 0 {name=C11 model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l135 lab=P1}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l136 lab=TP10}
T {unit 2.8x2.8 um, 18 fF; bit k has 2^k units} 30 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 1200 0 0 {name=M101
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1170 0 1 {name=l137 lab=TP10}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l138 lab=BAND0}
C {devices/lab_pin.sym} 100 1230 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 100 1200 0 1 {name=l140 lab=VSS}
T {switch to VSS keeps Vgs at VDD} 140 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1350 0 0 {name=C12 model=cap_mim_m3_1 W=2.8 L=2.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 1320 0 1 {name=l141 lab=P1}
C {devices/lab_pin.sym} 0 1380 0 1 {name=l142 lab=TP11}
C {sky130_fd_pr/nfet_01v8.sym} 80 1450 0 0 {name=M102
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1420 0 1 {name=l143 lab=TP11}
C {devices/lab_pin.sym} 60 1450 0 0 {name=l144 lab=BAND1}
C {devices/lab_pin.sym} 100 1480 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 100 1450 0 1 {name=l146 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=C13 model=cap_mim_m3_1 W=2.8 L=2.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l147 lab=P1}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l148 lab=TP12}
C {sky130_fd_pr/nfet_01v8.sym} 80 1700 0 0 {name=M103
L=0.15
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1670 0 1 {name=l149 lab=TP12}
C {devices/lab_pin.sym} 60 1700 0 0 {name=l150 lab=BAND2}
C {devices/lab_pin.sym} 100 1730 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 100 1700 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1850 0 0 {name=C14 model=cap_mim_m3_1 W=2.8 L=2.8 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 1820 0 1 {name=l153 lab=P1}
C {devices/lab_pin.sym} 0 1880 0 1 {name=l154 lab=TP13}
C {sky130_fd_pr/nfet_01v8.sym} 80 1950 0 0 {name=M104
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 1920 0 1 {name=l155 lab=TP13}
C {devices/lab_pin.sym} 60 1950 0 0 {name=l156 lab=BAND3}
C {devices/lab_pin.sym} 100 1980 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} 100 1950 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=C15 model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l159 lab=P2}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l160 lab=TP20}
C {sky130_fd_pr/nfet_01v8.sym} 380 1200 0 0 {name=M105
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1170 0 1 {name=l161 lab=TP20}
C {devices/lab_pin.sym} 360 1200 0 0 {name=l162 lab=BAND0}
C {devices/lab_pin.sym} 400 1230 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 400 1200 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1350 0 0 {name=C16 model=cap_mim_m3_1 W=2.8 L=2.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 1320 0 1 {name=l165 lab=P2}
C {devices/lab_pin.sym} 300 1380 0 1 {name=l166 lab=TP21}
C {sky130_fd_pr/nfet_01v8.sym} 380 1450 0 0 {name=M106
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1420 0 1 {name=l167 lab=TP21}
C {devices/lab_pin.sym} 360 1450 0 0 {name=l168 lab=BAND1}
C {devices/lab_pin.sym} 400 1480 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 400 1450 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1600 0 0 {name=C17 model=cap_mim_m3_1 W=2.8 L=2.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 1 {name=l171 lab=P2}
C {devices/lab_pin.sym} 300 1630 0 1 {name=l172 lab=TP22}
C {sky130_fd_pr/nfet_01v8.sym} 380 1700 0 0 {name=M107
L=0.15
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1670 0 1 {name=l173 lab=TP22}
C {devices/lab_pin.sym} 360 1700 0 0 {name=l174 lab=BAND2}
C {devices/lab_pin.sym} 400 1730 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 400 1700 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1850 0 0 {name=C18 model=cap_mim_m3_1 W=2.8 L=2.8 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 300 1820 0 1 {name=l177 lab=P2}
C {devices/lab_pin.sym} 300 1880 0 1 {name=l178 lab=TP23}
C {sky130_fd_pr/nfet_01v8.sym} 380 1950 0 0 {name=M108
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 1920 0 1 {name=l179 lab=TP23}
C {devices/lab_pin.sym} 360 1950 0 0 {name=l180 lab=BAND3}
C {devices/lab_pin.sym} 400 1980 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 400 1950 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1100 0 0 {name=C19 model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l183 lab=OUTP}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l184 lab=TOUTP0}
C {sky130_fd_pr/nfet_01v8.sym} 680 1200 0 0 {name=M109
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l185 lab=TOUTP0}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l186 lab=BAND0}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1350 0 0 {name=C20 model=cap_mim_m3_1 W=2.8 L=2.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 600 1320 0 1 {name=l189 lab=OUTP}
C {devices/lab_pin.sym} 600 1380 0 1 {name=l190 lab=TOUTP1}
C {sky130_fd_pr/nfet_01v8.sym} 680 1450 0 0 {name=M110
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1420 0 1 {name=l191 lab=TOUTP1}
C {devices/lab_pin.sym} 660 1450 0 0 {name=l192 lab=BAND1}
C {devices/lab_pin.sym} 700 1480 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 700 1450 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1600 0 0 {name=C21 model=cap_mim_m3_1 W=2.8 L=2.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 1570 0 1 {name=l195 lab=OUTP}
C {devices/lab_pin.sym} 600 1630 0 1 {name=l196 lab=TOUTP2}
C {sky130_fd_pr/nfet_01v8.sym} 680 1700 0 0 {name=M111
L=0.15
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l197 lab=TOUTP2}
C {devices/lab_pin.sym} 660 1700 0 0 {name=l198 lab=BAND2}
C {devices/lab_pin.sym} 700 1730 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 700 1700 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1850 0 0 {name=C22 model=cap_mim_m3_1 W=2.8 L=2.8 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 600 1820 0 1 {name=l201 lab=OUTP}
C {devices/lab_pin.sym} 600 1880 0 1 {name=l202 lab=TOUTP3}
C {sky130_fd_pr/nfet_01v8.sym} 680 1950 0 0 {name=M112
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 1920 0 1 {name=l203 lab=TOUTP3}
C {devices/lab_pin.sym} 660 1950 0 0 {name=l204 lab=BAND3}
C {devices/lab_pin.sym} 700 1980 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 700 1950 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1100 0 0 {name=C23 model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l207 lab=N1}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l208 lab=TN10}
C {sky130_fd_pr/nfet_01v8.sym} 980 1200 0 0 {name=M113
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1170 0 1 {name=l209 lab=TN10}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l210 lab=BAND0}
C {devices/lab_pin.sym} 1000 1230 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1350 0 0 {name=C24 model=cap_mim_m3_1 W=2.8 L=2.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 900 1320 0 1 {name=l213 lab=N1}
C {devices/lab_pin.sym} 900 1380 0 1 {name=l214 lab=TN11}
C {sky130_fd_pr/nfet_01v8.sym} 980 1450 0 0 {name=M114
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1420 0 1 {name=l215 lab=TN11}
C {devices/lab_pin.sym} 960 1450 0 0 {name=l216 lab=BAND1}
C {devices/lab_pin.sym} 1000 1480 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 1000 1450 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1600 0 0 {name=C25 model=cap_mim_m3_1 W=2.8 L=2.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 900 1570 0 1 {name=l219 lab=N1}
C {devices/lab_pin.sym} 900 1630 0 1 {name=l220 lab=TN12}
C {sky130_fd_pr/nfet_01v8.sym} 980 1700 0 0 {name=M115
L=0.15
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1670 0 1 {name=l221 lab=TN12}
C {devices/lab_pin.sym} 960 1700 0 0 {name=l222 lab=BAND2}
C {devices/lab_pin.sym} 1000 1730 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 1000 1700 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1850 0 0 {name=C26 model=cap_mim_m3_1 W=2.8 L=2.8 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1820 0 1 {name=l225 lab=N1}
C {devices/lab_pin.sym} 900 1880 0 1 {name=l226 lab=TN13}
C {sky130_fd_pr/nfet_01v8.sym} 980 1950 0 0 {name=M116
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 1920 0 1 {name=l227 lab=TN13}
C {devices/lab_pin.sym} 960 1950 0 0 {name=l228 lab=BAND3}
C {devices/lab_pin.sym} 1000 1980 0 1 {name=l229 lab=VSS}
C {devices/lab_pin.sym} 1000 1950 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1100 0 0 {name=C27 model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l231 lab=N2}
C {devices/lab_pin.sym} 1200 1130 0 1 {name=l232 lab=TN20}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1200 0 0 {name=M117
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1170 0 1 {name=l233 lab=TN20}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l234 lab=BAND0}
C {devices/lab_pin.sym} 1300 1230 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1350 0 0 {name=C28 model=cap_mim_m3_1 W=2.8 L=2.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1320 0 1 {name=l237 lab=N2}
C {devices/lab_pin.sym} 1200 1380 0 1 {name=l238 lab=TN21}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1450 0 0 {name=M118
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1420 0 1 {name=l239 lab=TN21}
C {devices/lab_pin.sym} 1260 1450 0 0 {name=l240 lab=BAND1}
C {devices/lab_pin.sym} 1300 1480 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 1300 1450 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1600 0 0 {name=C29 model=cap_mim_m3_1 W=2.8 L=2.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l243 lab=N2}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l244 lab=TN22}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1700 0 0 {name=M119
L=0.15
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1670 0 1 {name=l245 lab=TN22}
C {devices/lab_pin.sym} 1260 1700 0 0 {name=l246 lab=BAND2}
C {devices/lab_pin.sym} 1300 1730 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 1300 1700 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1850 0 0 {name=C30 model=cap_mim_m3_1 W=2.8 L=2.8 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1820 0 1 {name=l249 lab=N2}
C {devices/lab_pin.sym} 1200 1880 0 1 {name=l250 lab=TN23}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1950 0 0 {name=M120
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 1920 0 1 {name=l251 lab=TN23}
C {devices/lab_pin.sym} 1260 1950 0 0 {name=l252 lab=BAND3}
C {devices/lab_pin.sym} 1300 1980 0 1 {name=l253 lab=VSS}
C {devices/lab_pin.sym} 1300 1950 0 1 {name=l254 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1100 0 0 {name=C31 model=cap_mim_m3_1 W=2.8 L=2.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l255 lab=OUTN}
C {devices/lab_pin.sym} 1500 1130 0 1 {name=l256 lab=TOUTN0}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1200 0 0 {name=M121
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 1170 0 1 {name=l257 lab=TOUTN0}
C {devices/lab_pin.sym} 1560 1200 0 0 {name=l258 lab=BAND0}
C {devices/lab_pin.sym} 1600 1230 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1600 1200 0 1 {name=l260 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1350 0 0 {name=C32 model=cap_mim_m3_1 W=2.8 L=2.8 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1320 0 1 {name=l261 lab=OUTN}
C {devices/lab_pin.sym} 1500 1380 0 1 {name=l262 lab=TOUTN1}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1450 0 0 {name=M122
L=0.15
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 1420 0 1 {name=l263 lab=TOUTN1}
C {devices/lab_pin.sym} 1560 1450 0 0 {name=l264 lab=BAND1}
C {devices/lab_pin.sym} 1600 1480 0 1 {name=l265 lab=VSS}
C {devices/lab_pin.sym} 1600 1450 0 1 {name=l266 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=C33 model=cap_mim_m3_1 W=2.8 L=2.8 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1570 0 1 {name=l267 lab=OUTN}
C {devices/lab_pin.sym} 1500 1630 0 1 {name=l268 lab=TOUTN2}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1700 0 0 {name=M123
L=0.15
W=1
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 1670 0 1 {name=l269 lab=TOUTN2}
C {devices/lab_pin.sym} 1560 1700 0 0 {name=l270 lab=BAND2}
C {devices/lab_pin.sym} 1600 1730 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 1600 1700 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1850 0 0 {name=C34 model=cap_mim_m3_1 W=2.8 L=2.8 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 1820 0 1 {name=l273 lab=OUTN}
C {devices/lab_pin.sym} 1500 1880 0 1 {name=l274 lab=TOUTN3}
C {sky130_fd_pr/nfet_01v8.sym} 1580 1950 0 0 {name=M124
L=0.15
W=1
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 1920 0 1 {name=l275 lab=TOUTN3}
C {devices/lab_pin.sym} 1560 1950 0 0 {name=l276 lab=BAND3}
C {devices/lab_pin.sym} 1600 1980 0 1 {name=l277 lab=VSS}
C {devices/lab_pin.sym} 1600 1950 0 1 {name=l278 lab=VSS}
C {devices/capa.sym} 1700 100 0 0 {name=CW1
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l279 lab=OUTP}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l280 lab=VSS}
T {wire estimate, 70 um of met1: 6 fF} 1730 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 100 0 0 {name=CW2
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 70 0 1 {name=l281 lab=OUTN}
C {devices/lab_pin.sym} 1900 130 0 1 {name=l282 lab=VSS}
T {wire estimate, 70 um: 6 fF} 1930 80 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 100 0 0 {name=CW3
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l1282 lab=P1}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l1283 lab=VSS}
T {wire estimate, 70 um: 6 fF} 2130 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 100 0 0 {name=CW4
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 70 0 0 {name=l1284 lab=P2}
C {devices/lab_pin.sym} 2300 130 0 0 {name=l1285 lab=VSS}
T {wire estimate, 70 um: 6 fF} 2330 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 100 0 0 {name=CW5
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l1286 lab=N1}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l1287 lab=VSS}
T {wire estimate, 70 um: 6 fF} 2530 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 100 0 0 {name=CW6
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 70 0 0 {name=l1288 lab=N2}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l1289 lab=VSS}
T {wire estimate, 70 um: 6 fF} 2730 40 0 0 0.2 0.2 {}
T {Each ring node runs about 70 um in the floorplan: inverter to inverter, across to the latch and up to its band bank. The kit gives met1 25.8 aF/um2 and 40.6 aF/um of edge, about 0.085 fF/um at minimum width.} 1700 -20 0 0 0.2 0.2 {}
