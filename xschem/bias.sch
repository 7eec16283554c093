v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lyncet bias} -400 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=EN}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=IRING}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=IPU}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=IIU}
C {devices/iopin.sym} -400 -280 0 0 {name=p7 lab=VMID}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=ENB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {enable inverter} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MENN
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 340 -30 0 1 {name=l5 lab=ENB}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 340 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN1
L=2
W=2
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
C {devices/lab_pin.sym} 660 -30 0 1 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 660 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 660 0 0 1 {name=l12 lab=VSS}
T {unit NMOS, long L for mirror accuracy} 700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN2
L=2
W=2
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
C {devices/lab_pin.sym} 980 -30 0 1 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l15 lab=NR}
C {devices/lab_pin.sym} 980 0 0 1 {name=l16 lab=VSS}
T {K=4 beta ratio} 1020 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 0 0 0 {name=RS
L=11
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l17 lab=NR}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l19 lab=VSS}
T {about 10 uA in the beta multiplier} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MP1
L=2
W=8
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
C {devices/lab_pin.sym} 1620 30 0 1 {name=l20 lab=VBN}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l23 lab=VDD}
T {unit PMOS, lvt for headroom at 1.71 V} 1660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=MP2
L=2
W=8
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
C {devices/lab_pin.sym} 1940 30 0 1 {name=l24 lab=VBP}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 1940 -30 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l27 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=MC1
L=2
W=10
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
C {devices/lab_pin.sym} 2260 -30 0 1 {name=l28 lab=Y}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l29 lab=X}
C {devices/lab_pin.sym} 2260 30 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 2260 0 0 1 {name=l31 lab=VSS}
T {wide: near weak inversion, Vgs tracks Vt} 2300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MC2
L=1
W=10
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l32 lab=PA}
C {devices/lab_pin.sym} -20 240 0 0 {name=l33 lab=Y}
C {devices/lab_pin.sym} 20 270 0 1 {name=l34 lab=X}
C {devices/lab_pin.sym} 20 240 0 1 {name=l35 lab=VSS}
T {wide: keeps Y low for MC4 headroom} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 240 0 0 {name=RC
L=60
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l36 lab=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 300 240 0 0 {name=l38 lab=VSS}
T {I = Vgs(MC1)/RC, about 10 uA} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 240 0 0 {name=MC3
L=2
W=8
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
C {devices/lab_pin.sym} 660 270 0 1 {name=l39 lab=PA}
C {devices/lab_pin.sym} 620 240 0 0 {name=l40 lab=PA}
C {devices/lab_pin.sym} 660 210 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 660 240 0 1 {name=l42 lab=VDD}
T {unit PMOS} 700 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 240 0 0 {name=MC4
L=2
W=8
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
C {devices/lab_pin.sym} 980 270 0 1 {name=l43 lab=Y}
C {devices/lab_pin.sym} 940 240 0 0 {name=l44 lab=PA}
C {devices/lab_pin.sym} 980 210 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 980 240 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 240 0 0 {name=MQ1
L=2
W=8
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
C {devices/lab_pin.sym} 1300 270 0 1 {name=l47 lab=VBS}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l48 lab=VBP}
C {devices/lab_pin.sym} 1300 210 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1300 240 0 1 {name=l50 lab=VDD}
T {beta share} 1340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 240 0 0 {name=MQ2
L=2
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
C {devices/lab_pin.sym} 1620 270 0 1 {name=l51 lab=VBS}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l52 lab=PA}
C {devices/lab_pin.sym} 1620 210 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1620 240 0 1 {name=l54 lab=VDD}
T {threshold share} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 240 0 0 {name=MQ3
L=2
W=2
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
C {devices/lab_pin.sym} 1940 210 0 1 {name=l55 lab=VBS}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l56 lab=VBS}
C {devices/lab_pin.sym} 1940 270 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l58 lab=VSS}
T {sum diode, 10 uA a unit} 1980 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 240 0 0 {name=MS1
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 270 0 1 {name=l59 lab=ST}
C {devices/lab_pin.sym} 2220 240 0 0 {name=l60 lab=ENB}
C {devices/lab_pin.sym} 2260 210 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2260 240 0 1 {name=l62 lab=VDD}
T {weak pull-up, about 1 uA} 2300 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MS2
L=2
W=2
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
C {devices/lab_pin.sym} 20 450 0 1 {name=l63 lab=ST}
C {devices/lab_pin.sym} -20 480 0 0 {name=l64 lab=VBN}
C {devices/lab_pin.sym} 20 510 0 1 {name=l65 lab=STM}
C {devices/lab_pin.sym} 20 480 0 1 {name=l66 lab=VSS}
T {beta core on} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 480 0 0 {name=MS5
L=2
W=2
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
C {devices/lab_pin.sym} 340 450 0 1 {name=l67 lab=STM}
C {devices/lab_pin.sym} 300 480 0 0 {name=l68 lab=Y}
C {devices/lab_pin.sym} 340 510 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 340 480 0 1 {name=l70 lab=VSS}
T {threshold core on} 380 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 480 0 0 {name=MS3
L=1
W=0.42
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
C {devices/lab_pin.sym} 660 450 0 1 {name=l71 lab=VBP}
C {devices/lab_pin.sym} 620 480 0 0 {name=l72 lab=ST}
C {devices/lab_pin.sym} 660 510 0 1 {name=l73 lab=VBN}
C {devices/lab_pin.sym} 660 480 0 1 {name=l74 lab=VSS}
T {kicks the beta core} 700 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 480 0 0 {name=MS6
L=1
W=0.42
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
C {devices/lab_pin.sym} 980 450 0 1 {name=l75 lab=PA}
C {devices/lab_pin.sym} 940 480 0 0 {name=l76 lab=ST}
C {devices/lab_pin.sym} 980 510 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 980 480 0 1 {name=l78 lab=VSS}
T {kicks the threshold core} 1020 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 480 0 0 {name=MS4
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1300 450 0 1 {name=l79 lab=ST}
C {devices/lab_pin.sym} 1260 480 0 0 {name=l80 lab=ENB}
C {devices/lab_pin.sym} 1300 510 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 480 0 0 {name=MD1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 510 0 1 {name=l83 lab=VBP}
C {devices/lab_pin.sym} 1580 480 0 0 {name=l84 lab=EN}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l86 lab=VDD}
T {power-down clamps} 1660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 480 0 0 {name=MD2
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1940 450 0 1 {name=l87 lab=VBN}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l88 lab=ENB}
C {devices/lab_pin.sym} 1940 510 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 1940 480 0 1 {name=l90 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2240 480 0 0 {name=MD6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 510 0 1 {name=l91 lab=PA}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l92 lab=EN}
C {devices/lab_pin.sym} 2260 450 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2260 480 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MD7
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 20 690 0 1 {name=l95 lab=Y}
C {devices/lab_pin.sym} -20 720 0 0 {name=l96 lab=ENB}
C {devices/lab_pin.sym} 20 750 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 20 720 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 720 0 0 {name=MD8
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 340 690 0 1 {name=l99 lab=VBS}
C {devices/lab_pin.sym} 300 720 0 0 {name=l100 lab=ENB}
C {devices/lab_pin.sym} 340 750 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 340 720 0 1 {name=l102 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 720 0 0 {name=MD3
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 660 690 0 1 {name=l103 lab=GN}
C {devices/lab_pin.sym} 620 720 0 0 {name=l104 lab=ENB}
C {devices/lab_pin.sym} 660 750 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 660 720 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 960 720 0 0 {name=MD4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 750 0 1 {name=l107 lab=GP}
C {devices/lab_pin.sym} 940 720 0 0 {name=l108 lab=EN}
C {devices/lab_pin.sym} 980 690 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 980 720 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 720 0 0 {name=MO1
L=2
W=2
nf=1
mult=10
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 690 0 1 {name=l111 lab=IRING}
C {devices/lab_pin.sym} 1260 720 0 0 {name=l112 lab=VBS}
C {devices/lab_pin.sym} 1300 750 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l114 lab=VSS}
T {10 units, 100 uA} 1340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 720 0 0 {name=MO2
L=2
W=2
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
C {devices/lab_pin.sym} 1620 690 0 1 {name=l115 lab=IPU}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l116 lab=VBS}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 1620 720 0 1 {name=l118 lab=VSS}
T {2 units, 20 uA} 1660 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 720 0 0 {name=MO3
L=2
W=2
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
C {devices/lab_pin.sym} 1940 690 0 1 {name=l119 lab=IIU}
C {devices/lab_pin.sym} 1900 720 0 0 {name=l120 lab=VBS}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 1940 720 0 1 {name=l122 lab=VSS}
T {1 unit, 10 uA} 1980 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2240 720 0 0 {name=RD1
L=17.0
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 690 0 0 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 2240 750 0 0 {name=l124 lab=VREF}
C {devices/lab_pin.sym} 2220 720 0 0 {name=l125 lab=VSS}
T {VMID divider, 10 uA} 2280 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 960 0 0 {name=RD2
L=14.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l126 lab=VREF}
C {devices/lab_pin.sym} 0 990 0 0 {name=l127 lab=NDIV}
C {devices/lab_pin.sym} -20 960 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 960 0 0 {name=MD5
L=0.15
W=2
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
C {devices/lab_pin.sym} 340 930 0 1 {name=l129 lab=NDIV}
C {devices/lab_pin.sym} 300 960 0 0 {name=l130 lab=EN}
C {devices/lab_pin.sym} 340 990 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 340 960 0 1 {name=l132 lab=VSS}
T {divider switch} 380 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 960 0 0 {name=MB1
L=2
W=8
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
C {devices/lab_pin.sym} 660 990 0 1 {name=l133 lab=GN}
C {devices/lab_pin.sym} 620 960 0 0 {name=l134 lab=VBP}
C {devices/lab_pin.sym} 660 930 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 660 960 0 1 {name=l136 lab=VDD}
T {replica stack feed, the divider tap absorbs any feed and sink mismatch} 700 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 960 0 0 {name=MB2
L=0.5
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 980 930 0 1 {name=l137 lab=GN}
C {devices/lab_pin.sym} 940 960 0 0 {name=l138 lab=GN}
C {devices/lab_pin.sym} 980 990 0 1 {name=l139 lab=VREF}
C {devices/lab_pin.sym} 980 960 0 1 {name=l140 lab=VSS}
T {NMOS replica} 1020 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 960 0 0 {name=MB3
L=0.5
W=20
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
C {devices/lab_pin.sym} 1300 990 0 1 {name=l141 lab=GP}
C {devices/lab_pin.sym} 1260 960 0 0 {name=l142 lab=GP}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l143 lab=VREF}
C {devices/lab_pin.sym} 1300 960 0 1 {name=l144 lab=VDD}
T {PMOS replica} 1340 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=MB4
L=2
W=2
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
C {devices/lab_pin.sym} 1620 930 0 1 {name=l145 lab=GP}
C {devices/lab_pin.sym} 1580 960 0 0 {name=l146 lab=VBN}
C {devices/lab_pin.sym} 1620 990 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 1620 960 0 1 {name=l148 lab=VSS}
T {replica stack sink} 1660 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 960 0 0 {name=MB5
L=0.5
W=10
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 930 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 1900 960 0 0 {name=l150 lab=GNF}
C {devices/lab_pin.sym} 1940 990 0 1 {name=l151 lab=VMID}
C {devices/lab_pin.sym} 1940 960 0 1 {name=l152 lab=VSS}
T {4x replica, 40 uA quiescent, source side} 1980 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 960 0 0 {name=MB6
L=0.5
W=20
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
C {devices/lab_pin.sym} 2260 990 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 2220 960 0 0 {name=l154 lab=GPF}
C {devices/lab_pin.sym} 2260 930 0 1 {name=l155 lab=VMID}
C {devices/lab_pin.sym} 2260 960 0 1 {name=l156 lab=VDD}
T {4x replica, sink side} 2300 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CM model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l157 lab=VMID}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l158 lab=VSS}
T {VMID reservoir, about 19 pF} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1200 0 0 {name=CR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l159 lab=VREF}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l160 lab=VSS}
T {divider tap filter} 360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1200 0 0 {name=CGN model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 640 1170 0 0 {name=l161 lab=GNF}
C {devices/lab_pin.sym} 640 1230 0 0 {name=l162 lab=VSS}
T {filter cap, 7 pF: with 500 kOhm a corner near 45 kHz, far below the loop bandwidth} 680 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1200 0 0 {name=CGP model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l163 lab=GPF}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l164 lab=VSS}
T {filter cap, 7 pF, also holds the gate against Cgs kick from VMID} 1000 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1460 0 0 {name=RFN1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l1164 lab=GN}
C {devices/lab_pin.sym} 0 1490 0 0 {name=l1165 lab=GN1}
C {devices/lab_pin.sym} -20 1460 0 0 {name=l1166 lab=VSS}
T {follower gate filter, 5 x 100 kOhm: takes the replica stack and divider noise off VMID} 30 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1460 0 0 {name=RFN2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 1430 0 0 {name=l1167 lab=GN1}
C {devices/lab_pin.sym} 260 1490 0 0 {name=l1168 lab=GN2}
C {devices/lab_pin.sym} 240 1460 0 0 {name=l1169 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1460 0 0 {name=RFN3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1430 0 0 {name=l1170 lab=GN2}
C {devices/lab_pin.sym} 520 1490 0 0 {name=l1171 lab=GN3}
C {devices/lab_pin.sym} 500 1460 0 0 {name=l1172 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1460 0 0 {name=RFN4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 1430 0 0 {name=l1173 lab=GN3}
C {devices/lab_pin.sym} 780 1490 0 0 {name=l1174 lab=GN4}
C {devices/lab_pin.sym} 760 1460 0 0 {name=l1175 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1460 0 0 {name=RFN5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1430 0 0 {name=l1176 lab=GN4}
C {devices/lab_pin.sym} 1040 1490 0 0 {name=l1177 lab=GNF}
C {devices/lab_pin.sym} 1020 1460 0 0 {name=l1178 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1460 0 0 {name=RFP1
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l1179 lab=GP}
C {devices/lab_pin.sym} 1300 1490 0 0 {name=l1180 lab=GP1}
C {devices/lab_pin.sym} 1280 1460 0 0 {name=l1181 lab=VSS}
T {follower gate filter, 5 x 100 kOhm: takes the replica stack and divider noise off VMID} 1330 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1460 0 0 {name=RFP2
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 1430 0 0 {name=l1182 lab=GP1}
C {devices/lab_pin.sym} 1560 1490 0 0 {name=l1183 lab=GP2}
C {devices/lab_pin.sym} 1540 1460 0 0 {name=l1184 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1460 0 0 {name=RFP3
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l1185 lab=GP2}
C {devices/lab_pin.sym} 1820 1490 0 0 {name=l1186 lab=GP3}
C {devices/lab_pin.sym} 1800 1460 0 0 {name=l1187 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1460 0 0 {name=RFP4
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1430 0 0 {name=l1188 lab=GP3}
C {devices/lab_pin.sym} 2080 1490 0 0 {name=l1189 lab=GP4}
C {devices/lab_pin.sym} 2060 1460 0 0 {name=l1190 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 1460 0 0 {name=RFP5
L=100
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2340 1430 0 0 {name=l1191 lab=GP4}
C {devices/lab_pin.sym} 2340 1490 0 0 {name=l1192 lab=GPF}
C {devices/lab_pin.sym} 2320 1460 0 0 {name=l1193 lab=VSS}
