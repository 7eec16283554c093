v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Lyncet phase-frequency detector} -400 -480 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=REF}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=FB}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=EN}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=UP}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=UPB}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=DN}
C {devices/opin.sym} -400 -240 0 0 {name=p9 lab=DNB}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=xrefbuf1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=REF}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=REFN}
T {refbuf} -40 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 360 0 0 0 {name=xrefbuf2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 320 0 0 0 {name=l3 lab=REFN}
C {devices/lab_pin.sym} 400 0 0 1 {name=l4 lab=REFCK}
C {sky130_stdcells/inv_1.sym} 720 0 0 0 {name=xfbbuf1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 0 0 0 {name=l5 lab=FB}
C {devices/lab_pin.sym} 760 0 0 1 {name=l6 lab=FBN}
T {fbbuf, same cells as refbuf} 680 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 1080 0 0 0 {name=xfbbuf2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1040 0 0 0 {name=l7 lab=FBN}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l8 lab=FBCK}
C {sky130_stdcells/dfrtp_1.sym} 1440 0 0 0 {name=xffup VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1350 -20 0 0 {name=l9 lab=REFCK}
C {devices/lab_pin.sym} 1350 0 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1350 20 0 0 {name=l11 lab=RSTB}
C {devices/lab_pin.sym} 1530 -20 0 1 {name=l12 lab=QUP}
T {up flip-flop} 1400 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 1800 0 0 0 {name=xffdn VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1710 -20 0 0 {name=l13 lab=FBCK}
C {devices/lab_pin.sym} 1710 0 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1710 20 0 0 {name=l15 lab=RSTB}
C {devices/lab_pin.sym} 1890 -20 0 1 {name=l16 lab=QDN}
T {down flip-flop} 1760 -70 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 260 0 0 {name=xenb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 260 0 0 {name=l17 lab=EN}
C {devices/lab_pin.sym} 40 260 0 1 {name=l18 lab=ENB}
C {sky130_stdcells/a21oi_1.sym} 360 260 0 0 {name=xrst VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 280 220 0 0 {name=l19 lab=QUP}
C {devices/lab_pin.sym} 280 260 0 0 {name=l20 lab=QDN}
C {devices/lab_pin.sym} 280 300 0 0 {name=l21 lab=ENB}
C {devices/lab_pin.sym} 440 260 0 1 {name=l22 lab=RSTB}
T {reset when both high or EN low} 320 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MIUN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 230 0 1 {name=l23 lab=UA}
C {devices/lab_pin.sym} 700 260 0 0 {name=l24 lab=QUP}
C {devices/lab_pin.sym} 740 290 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 740 260 0 1 {name=l26 lab=VSS}
T {inverter, matches the pass gate} 780 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 260 0 0 {name=MIUP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1100 290 0 1 {name=l27 lab=UA}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l28 lab=QUP}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1100 260 0 1 {name=l30 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 260 0 0 {name=MTUN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 230 0 1 {name=l31 lab=UD}
C {devices/lab_pin.sym} 1420 260 0 0 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 1460 290 0 1 {name=l33 lab=QUP}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l34 lab=VSS}
T {always-on pass gate} 1500 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=MTUP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1820 290 0 1 {name=l35 lab=UD}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l37 lab=QUP}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l38 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MOUN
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
C {devices/lab_pin.sym} 20 490 0 1 {name=l39 lab=UP}
C {devices/lab_pin.sym} -20 520 0 0 {name=l40 lab=UA}
C {devices/lab_pin.sym} 20 550 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l42 lab=VSS}
T {output driver, both pumps: 35 fF of switch gates} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 520 0 0 {name=MOUP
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
C {devices/lab_pin.sym} 380 550 0 1 {name=l43 lab=UP}
C {devices/lab_pin.sym} 340 520 0 0 {name=l44 lab=UA}
C {devices/lab_pin.sym} 380 490 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 380 520 0 1 {name=l46 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MBUN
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
C {devices/lab_pin.sym} 740 490 0 1 {name=l47 lab=UPB}
C {devices/lab_pin.sym} 700 520 0 0 {name=l48 lab=UD}
C {devices/lab_pin.sym} 740 550 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 740 520 0 1 {name=l50 lab=VSS}
T {complement driver} 780 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 520 0 0 {name=MBUP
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
C {devices/lab_pin.sym} 1100 550 0 1 {name=l51 lab=UPB}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l52 lab=UD}
C {devices/lab_pin.sym} 1100 490 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1100 520 0 1 {name=l54 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=MXUN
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
C {devices/lab_pin.sym} 1460 490 0 1 {name=l55 lab=UPB}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l56 lab=UP}
C {devices/lab_pin.sym} 1460 550 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1460 520 0 1 {name=l58 lab=VSS}
T {weak cross-coupling pulls the edges together} 1500 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MXUP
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
C {devices/lab_pin.sym} 1820 550 0 1 {name=l59 lab=UPB}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l60 lab=UP}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MYUN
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
C {devices/lab_pin.sym} 20 750 0 1 {name=l63 lab=UP}
C {devices/lab_pin.sym} -20 780 0 0 {name=l64 lab=UPB}
C {devices/lab_pin.sym} 20 810 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 20 780 0 1 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 780 0 0 {name=MYUP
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
C {devices/lab_pin.sym} 380 810 0 1 {name=l67 lab=UP}
C {devices/lab_pin.sym} 340 780 0 0 {name=l68 lab=UPB}
C {devices/lab_pin.sym} 380 750 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 380 780 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=MIDN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 750 0 1 {name=l71 lab=DA}
C {devices/lab_pin.sym} 700 780 0 0 {name=l72 lab=QDN}
C {devices/lab_pin.sym} 740 810 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 740 780 0 1 {name=l74 lab=VSS}
T {inverter, matches the pass gate} 780 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 780 0 0 {name=MIDP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1100 810 0 1 {name=l75 lab=DA}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l76 lab=QDN}
C {devices/lab_pin.sym} 1100 750 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l78 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=MTDN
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l79 lab=DD}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l81 lab=QDN}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l82 lab=VSS}
T {always-on pass gate} 1500 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=MTDP
L=0.15
W=1.68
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
C {devices/lab_pin.sym} 1820 810 0 1 {name=l83 lab=DD}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l85 lab=QDN}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MODN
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
C {devices/lab_pin.sym} 20 1010 0 1 {name=l87 lab=DN}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l88 lab=DA}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l90 lab=VSS}
T {output driver, both pumps: 35 fF of switch gates} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1040 0 0 {name=MODP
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
C {devices/lab_pin.sym} 380 1070 0 1 {name=l91 lab=DN}
C {devices/lab_pin.sym} 340 1040 0 0 {name=l92 lab=DA}
C {devices/lab_pin.sym} 380 1010 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 380 1040 0 1 {name=l94 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MBDN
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
C {devices/lab_pin.sym} 740 1010 0 1 {name=l95 lab=DNB}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l96 lab=DD}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l97 lab=VSS}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l98 lab=VSS}
T {complement driver} 780 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1040 0 0 {name=MBDP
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
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l99 lab=DNB}
C {devices/lab_pin.sym} 1060 1040 0 0 {name=l100 lab=DD}
C {devices/lab_pin.sym} 1100 1010 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1100 1040 0 1 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1040 0 0 {name=MXDN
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
C {devices/lab_pin.sym} 1460 1010 0 1 {name=l103 lab=DNB}
C {devices/lab_pin.sym} 1420 1040 0 0 {name=l104 lab=DN}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1460 1040 0 1 {name=l106 lab=VSS}
T {weak cross-coupling pulls the edges together} 1500 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=MXDP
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
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l107 lab=DNB}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l108 lab=DN}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l110 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MYDN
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
C {devices/lab_pin.sym} 20 1270 0 1 {name=l111 lab=DN}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l112 lab=DNB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l114 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 360 1300 0 0 {name=MYDP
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
C {devices/lab_pin.sym} 380 1330 0 1 {name=l115 lab=DN}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l116 lab=DNB}
C {devices/lab_pin.sym} 380 1270 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 380 1300 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 1300 0 0 {name=CREF model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 1270 0 0 {name=l1118 lab=REF}
C {devices/lab_pin.sym} -400 1330 0 0 {name=l1119 lab=VSS}
T {REF edge load, about 21 fF} -360 1240 0 0 0.2 0.2 {}
T {FB arrives from the divider flip-flop with the FB wire and the controller input on it, about three times slower than REF from its buf_4. The inverters see the slower edge about 0.25 ps later per ps of edge, 18 to 25 ps over the corners. This load slows REF to match, which leaves 2 to 4 ps.} -400 1400 0 0 0.2 0.2 {}
