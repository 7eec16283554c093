v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=OUTN}
C {devices/opin.sym} -400 -300 0 0 {name=p5 lab=DIVCK}
C {devices/opin.sym} -400 -280 0 0 {name=p6 lab=CLKOUT}
T {Clock buffer: two mirror converters, a weak latch, inverter chains} -400 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=DA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=OUTP}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input pair: ring swings only 0 to VR} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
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
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=MA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=OUTN}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l9 lab=MA}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 lab=MA}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l13 lab=DA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 lab=MA}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l16 lab=VDD}
T {mirror pulls DA to VDD} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=DB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=OUTN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 lab=MB}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=OUTP}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l25 lab=MB}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l26 lab=MB}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M8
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l29 lab=DB}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l30 lab=MB}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M20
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
C {devices/lab_pin.sym} 20 330 0 1 {name=l33 lab=DB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=DA}
C {devices/lab_pin.sym} 20 270 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l36 lab=VDD}
T {weak latch squares up DA and DB} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M21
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l37 lab=DB}
C {devices/lab_pin.sym} -20 400 0 0 {name=l38 lab=DA}
C {devices/lab_pin.sym} 20 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M22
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
C {devices/lab_pin.sym} 320 330 0 1 {name=l41 lab=DA}
C {devices/lab_pin.sym} 280 300 0 0 {name=l42 lab=DB}
C {devices/lab_pin.sym} 320 270 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 320 300 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M23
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
C {devices/lab_pin.sym} 320 370 0 1 {name=l45 lab=DA}
C {devices/lab_pin.sym} 280 400 0 0 {name=l46 lab=DB}
C {devices/lab_pin.sym} 320 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 320 400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M24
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 330 0 1 {name=l49 lab=EA}
C {devices/lab_pin.sym} 580 300 0 0 {name=l50 lab=DA}
C {devices/lab_pin.sym} 620 270 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 620 300 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M25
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
C {devices/lab_pin.sym} 620 370 0 1 {name=l53 lab=EA}
C {devices/lab_pin.sym} 580 400 0 0 {name=l54 lab=DA}
C {devices/lab_pin.sym} 620 430 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M26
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 330 0 1 {name=l57 lab=EB}
C {devices/lab_pin.sym} 880 300 0 0 {name=l58 lab=DB}
C {devices/lab_pin.sym} 920 270 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 920 300 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M27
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l61 lab=EB}
C {devices/lab_pin.sym} 880 400 0 0 {name=l62 lab=DB}
C {devices/lab_pin.sym} 920 430 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M28
L=0.15
W=6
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
C {devices/lab_pin.sym} 1220 330 0 1 {name=l65 lab=DIVCK}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l66 lab=EA}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l68 lab=VDD}
T {same size on both sides keeps DA and DB balanced} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=M29
L=0.15
W=3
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l69 lab=DIVCK}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l70 lab=EA}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=M30
L=0.15
W=6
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
C {devices/lab_pin.sym} 1520 330 0 1 {name=l73 lab=CB}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l74 lab=EB}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M31
L=0.15
W=3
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
C {devices/lab_pin.sym} 1520 370 0 1 {name=l77 lab=CB}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l78 lab=EB}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=M32
L=0.15
W=20
nf=2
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
C {devices/lab_pin.sym} 1820 330 0 1 {name=l81 lab=CLKOUT}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l82 lab=CB}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l84 lab=VDD}
T {drives the 200 fF clock root} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M33
L=0.15
W=10
nf=2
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
C {devices/lab_pin.sym} 1820 370 0 1 {name=l85 lab=CLKOUT}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l86 lab=CB}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 2200 300 0 0 {name=CW1
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 270 0 1 {name=l89 lab=DIVCK}
C {devices/lab_pin.sym} 2200 330 0 1 {name=l90 lab=VSS}
T {wire load estimate to the divider} 2230 280 0 0 0.2 0.2 {}
