v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=UPB}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=DN}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=DNB}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=FUP}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=FDN}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=PCODE3}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=PCODE2}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=PCODE1}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=PCODE0}
C {devices/iopin.sym} -400 -160 0 0 {name=p13 lab=IPU}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=VMID}
C {devices/opin.sym} -400 -120 0 0 {name=p15 lab=VP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MREF
L=1
W=0.5
nf=1
mult=18
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IPU}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IPU}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {diode on IPU, 18 0.5 um units, the unit of every chain mirror} 40 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 260 0 0 0 {name=xcb0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=PCODE0}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=PCODE0B}
T {code complement} 290 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 0 0 0 {name=xcb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=PCODE1}
C {devices/lab_pin.sym} 560 0 0 0 {name=l8 lab=PCODE1B}
T {code complement} 550 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 780 0 0 0 {name=xcb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 0 0 0 {name=l9 lab=PCODE2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=PCODE2B}
T {code complement} 810 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 0 0 0 {name=xcb3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 0 0 0 {name=l11 lab=PCODE3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l12 lab=PCODE3B}
T {code complement} 1070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MA
L=1
W=0.5
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l13 lab=NAS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 lab=IPU}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l16 lab=VDD}
T {chain unit, 13 units} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=MAS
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l17 lab=NA}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l19 lab=NAS}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l20 lab=VDD}
T {always-on twin of the code switch} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 0 0 0 {name=MAX
L=1
W=0.5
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
C {devices/lab_pin.sym} 1840 30 0 0 {name=l21 lab=NAXS}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l22 lab=IPU}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l24 lab=VDD}
T {extra leg, 1 unit of 13: x1.077} 1860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MAXS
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l25 lab=NA}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l26 lab=PCODE0B}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l27 lab=NAXS}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l28 lab=VDD}
T {code switch} 2120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MNA
L=1
W=0.5
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l29 lab=NA}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l30 lab=NA}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l32 lab=VSS}
T {stage diode, 13 units} 2380 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MB
L=1
W=0.5
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=NBS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=NA}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=VSS}
T {chain unit, 13 units} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 260 0 0 {name=MBS
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 280 230 0 0 {name=l37 lab=NB}
C {devices/lab_pin.sym} 240 260 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 280 290 0 0 {name=l39 lab=NBS}
C {devices/lab_pin.sym} 280 260 0 0 {name=l40 lab=VSS}
T {always-on twin of the code switch} 300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 260 0 0 {name=MBX
L=1
W=0.5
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
C {devices/lab_pin.sym} 540 230 0 0 {name=l41 lab=NBXS}
C {devices/lab_pin.sym} 500 260 0 0 {name=l42 lab=NA}
C {devices/lab_pin.sym} 540 290 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 540 260 0 0 {name=l44 lab=VSS}
T {extra leg, 2 units of 13: x1.154} 560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 260 0 0 {name=MBXS
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 800 230 0 0 {name=l45 lab=NB}
C {devices/lab_pin.sym} 760 260 0 0 {name=l46 lab=PCODE1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l47 lab=NBXS}
C {devices/lab_pin.sym} 800 260 0 0 {name=l48 lab=VSS}
T {code switch} 820 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MPB
L=1
W=0.5
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l49 lab=NB}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l52 lab=VDD}
T {stage diode, 12 units} 1080 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 260 0 0 {name=MC
L=1
W=0.5
nf=1
mult=12
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l53 lab=NCS}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l56 lab=VDD}
T {chain unit, 12 units} 1340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 260 0 0 {name=MCS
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 290 0 0 {name=l57 lab=NC}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1580 230 0 0 {name=l59 lab=NCS}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l60 lab=VDD}
T {always-on twin of the code switch} 1600 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 260 0 0 {name=MCX
L=1
W=0.5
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
C {devices/lab_pin.sym} 1840 290 0 0 {name=l61 lab=NCXS}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l62 lab=NB}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l64 lab=VDD}
T {extra leg, 4 units of 12: x1.333} 1860 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 260 0 0 {name=MCXS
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l65 lab=NC}
C {devices/lab_pin.sym} 2060 260 0 0 {name=l66 lab=PCODE2B}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l67 lab=NCXS}
C {devices/lab_pin.sym} 2100 260 0 0 {name=l68 lab=VDD}
T {code switch} 2120 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 260 0 0 {name=MNC
L=1
W=0.5
nf=1
mult=13
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 230 0 0 {name=l69 lab=NC}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l70 lab=NC}
C {devices/lab_pin.sym} 2360 290 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2360 260 0 0 {name=l72 lab=VSS}
T {stage diode, 13 units} 2380 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MD
L=1
W=0.5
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
C {devices/lab_pin.sym} 20 490 0 0 {name=l73 lab=NDS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l74 lab=NC}
C {devices/lab_pin.sym} 20 550 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l76 lab=VSS}
T {last chain unit, 10 units of the 13 in its diode, sets the code-0 current} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=MDS
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 280 490 0 0 {name=l77 lab=VGP}
C {devices/lab_pin.sym} 240 520 0 0 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 280 550 0 0 {name=l79 lab=NDS}
C {devices/lab_pin.sym} 280 520 0 0 {name=l80 lab=VSS}
T {always-on twin of the code switch} 300 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 520 0 0 {name=MDX
L=1
W=0.5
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
C {devices/lab_pin.sym} 540 490 0 0 {name=l81 lab=NDXS}
C {devices/lab_pin.sym} 500 520 0 0 {name=l82 lab=NC}
C {devices/lab_pin.sym} 540 550 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 540 520 0 0 {name=l84 lab=VSS}
T {extra leg, 8 units of 10: x1.8, well above the lower bits' product of 1.66} 560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 520 0 0 {name=MDXS
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 800 490 0 0 {name=l85 lab=VGP}
C {devices/lab_pin.sym} 760 520 0 0 {name=l86 lab=PCODE3}
C {devices/lab_pin.sym} 800 550 0 0 {name=l87 lab=NDXS}
C {devices/lab_pin.sym} 800 520 0 0 {name=l88 lab=VSS}
T {code switch} 820 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=MGP
L=0.5
W=2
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
C {devices/lab_pin.sym} 1060 550 0 0 {name=l89 lab=VGP}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l90 lab=VGP}
C {devices/lab_pin.sym} 1060 490 0 0 {name=l91 lab=SRP}
C {devices/lab_pin.sym} 1060 520 0 0 {name=l92 lab=VDD}
T {output PMOS diode, 1/9 of MUP} 1080 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 520 0 0 {name=MGPS
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1320 550 0 0 {name=l93 lab=SRP}
C {devices/lab_pin.sym} 1280 520 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1320 490 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1320 520 0 0 {name=l96 lab=VDD}
T {replica of the up source switch} 1340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=ME
L=0.5
W=2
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
C {devices/lab_pin.sym} 1580 550 0 0 {name=l97 lab=VGN}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l98 lab=VGP}
C {devices/lab_pin.sym} 1580 490 0 0 {name=l99 lab=SRE}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l100 lab=VDD}
T {mirror to the NMOS diode} 1600 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 520 0 0 {name=MES
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1840 550 0 0 {name=l101 lab=SRE}
C {devices/lab_pin.sym} 1800 520 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 1840 490 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1840 520 0 0 {name=l104 lab=VDD}
T {replica switch} 1860 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 520 0 0 {name=MGN
L=0.5
W=2.6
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
C {devices/lab_pin.sym} 2100 490 0 0 {name=l105 lab=VGN}
C {devices/lab_pin.sym} 2060 520 0 0 {name=l106 lab=VGN}
C {devices/lab_pin.sym} 2100 550 0 0 {name=l107 lab=SRN}
C {devices/lab_pin.sym} 2100 520 0 0 {name=l108 lab=VSS}
T {output NMOS diode, 1/9 of MDN} 2120 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 520 0 0 {name=MGNS
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 2360 490 0 0 {name=l109 lab=SRN}
C {devices/lab_pin.sym} 2320 520 0 0 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 2360 550 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2360 520 0 0 {name=l112 lab=VSS}
T {replica of the down source switch} 2380 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CGP model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 0 810 0 0 {name=l114 lab=VGP}
T {holds VGP} 30 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 780 0 0 {name=CGN model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 260 750 0 0 {name=l115 lab=VGN}
C {devices/lab_pin.sym} 260 810 0 0 {name=l116 lab=VSS}
T {holds VGN} 290 720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 780 0 0 {name=xfu VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 780 0 0 {name=l117 lab=FUP}
C {devices/lab_pin.sym} 560 780 0 0 {name=l118 lab=FUPB}
T {force complement} 550 720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 780 780 0 0 {name=xfd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 780 0 0 {name=l119 lab=FDN}
C {devices/lab_pin.sym} 820 780 0 0 {name=l120 lab=FDNB}
T {force complement} 810 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MUP
L=0.5
W=2
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l121 lab=DU}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l122 lab=VGP}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l123 lab=SP}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l124 lab=VDD}
T {up source 178 uA at code 8, 9 copies of MGP, always on and steered} 1080 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 780 0 0 {name=MSU
L=0.15
W=1.5
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 810 0 0 {name=l125 lab=SP}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l128 lab=VDD}
T {always-on twin of MGPS, keeps MUP a copy of MGP} 1340 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 780 0 0 {name=MDN
L=0.5
W=2.6
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 750 0 0 {name=l141 lab=DD}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l142 lab=VGN}
C {devices/lab_pin.sym} 2360 810 0 0 {name=l143 lab=SN}
C {devices/lab_pin.sym} 2360 780 0 0 {name=l144 lab=VSS}
T {down sink 178 uA at code 8, 9 copies of MGN, always on and steered} 2380 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MSD
L=0.15
W=0.6
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l145 lab=SN}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l148 lab=VSS}
T {always-on twin of MGNS} 40 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1040 0 0 {name=CW1 value=5f m=1}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l161 lab=VP}
C {devices/lab_pin.sym} 1040 1070 0 0 {name=l162 lab=VSS}
T {wire load estimate} 1070 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 1040 0 0 {name=CW2 value=2f m=1}
C {devices/lab_pin.sym} 1300 1010 0 0 {name=l163 lab=UP}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l164 lab=VSS}
T {wire load estimate} 1330 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1560 1040 0 0 {name=CW3 value=2f m=1}
C {devices/lab_pin.sym} 1560 1010 0 0 {name=l165 lab=DN}
C {devices/lab_pin.sym} 1560 1070 0 0 {name=l166 lab=VSS}
T {wire load estimate} 1590 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1040 0 0 {name=RP1
L=2.23
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l167 lab=VP}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l168 lab=VMID}
C {devices/lab_pin.sym} 1800 1040 0 0 {name=l169 lab=VSS}
T {Rp 1.6 kOhm, two 3.2 kOhm in parallel} 1850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1040 0 0 {name=RP2
L=2.23
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1010 0 0 {name=l170 lab=VP}
C {devices/lab_pin.sym} 2080 1070 0 0 {name=l171 lab=VMID}
C {devices/lab_pin.sym} 2060 1040 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 1040 0 0 {name=CP model=cap_mim_m3_1 W=28 L=28 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 2340 1010 0 0 {name=l173 lab=VP}
C {devices/lab_pin.sym} 2340 1070 0 0 {name=l174 lab=VMID}
T {Cp, Rp*Cp pole near 30 MHz} 2370 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=CMID model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l175 lab=VMID}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l176 lab=VSS}
T {local VMID decoupling, 3.6 pF} 30 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MOU
L=0.35
W=12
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
C {devices/lab_pin.sym} 20 1530 0 0 {name=l1176 lab=OU}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l1177 lab=UPB}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l1178 lab=DU}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l1179 lab=VDD}
T {up to VP} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 1500 0 0 {name=MOUF
L=0.35
W=24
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
C {devices/lab_pin.sym} 280 1530 0 0 {name=l1180 lab=OU}
C {devices/lab_pin.sym} 240 1500 0 0 {name=l1181 lab=FUPB}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l1182 lab=DU}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l1183 lab=VDD}
T {forced up} 300 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1500 0 0 {name=MOUT
L=0.35
W=24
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
C {devices/lab_pin.sym} 540 1530 0 0 {name=l1184 lab=VP}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l1185 lab=VSS}
C {devices/lab_pin.sym} 540 1470 0 0 {name=l1186 lab=OU}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l1187 lab=VDD}
T {always-on twin of MDUF, equal drop on both paths} 560 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 1500 0 0 {name=MDU
L=0.35
W=12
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
C {devices/lab_pin.sym} 800 1530 0 0 {name=l1188 lab=DUX}
C {devices/lab_pin.sym} 760 1500 0 0 {name=l1189 lab=UP}
C {devices/lab_pin.sym} 800 1470 0 0 {name=l1190 lab=DU}
C {devices/lab_pin.sym} 800 1500 0 0 {name=l1191 lab=VDD}
T {up to VMID while UP is low} 820 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1500 0 0 {name=MDUF
L=0.35
W=24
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
C {devices/lab_pin.sym} 1060 1530 0 0 {name=l1192 lab=VMID}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l1193 lab=FUP}
C {devices/lab_pin.sym} 1060 1470 0 0 {name=l1194 lab=DUX}
C {devices/lab_pin.sym} 1060 1500 0 0 {name=l1195 lab=VDD}
T {dump open while forced, all of Ip reaches VP} 1080 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 1500 0 0 {name=MOD
L=0.15
W=12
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
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l1196 lab=DD}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l1197 lab=DN}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l1198 lab=OD}
C {devices/lab_pin.sym} 1320 1500 0 0 {name=l1199 lab=VSS}
T {down from VP} 1340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 1500 0 0 {name=MODF
L=0.15
W=24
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
C {devices/lab_pin.sym} 1580 1470 0 0 {name=l1200 lab=DD}
C {devices/lab_pin.sym} 1540 1500 0 0 {name=l1201 lab=FDN}
C {devices/lab_pin.sym} 1580 1530 0 0 {name=l1202 lab=OD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l1203 lab=VSS}
T {forced down} 1600 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 1500 0 0 {name=MODT
L=0.15
W=24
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
C {devices/lab_pin.sym} 1840 1470 0 0 {name=l1204 lab=OD}
C {devices/lab_pin.sym} 1800 1500 0 0 {name=l1205 lab=VDD}
C {devices/lab_pin.sym} 1840 1530 0 0 {name=l1206 lab=VP}
C {devices/lab_pin.sym} 1840 1500 0 0 {name=l1207 lab=VSS}
T {always-on twin of MDDF} 1860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 1500 0 0 {name=MDD
L=0.15
W=12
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
C {devices/lab_pin.sym} 2100 1470 0 0 {name=l1208 lab=DD}
C {devices/lab_pin.sym} 2060 1500 0 0 {name=l1209 lab=DNB}
C {devices/lab_pin.sym} 2100 1530 0 0 {name=l1210 lab=DDX}
C {devices/lab_pin.sym} 2100 1500 0 0 {name=l1211 lab=VSS}
T {down from VMID while DN is low} 2120 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 1500 0 0 {name=MDDF
L=0.15
W=24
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
C {devices/lab_pin.sym} 2360 1470 0 0 {name=l1212 lab=DDX}
C {devices/lab_pin.sym} 2320 1500 0 0 {name=l1213 lab=FDNB}
C {devices/lab_pin.sym} 2360 1530 0 0 {name=l1214 lab=VMID}
C {devices/lab_pin.sym} 2360 1500 0 0 {name=l1215 lab=VSS}
T {dump open while forced} 2380 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1760 0 0 {name=MOUN
L=0.15
W=12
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
C {devices/lab_pin.sym} 20 1730 0 0 {name=l1216 lab=DU}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l1217 lab=UP}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l1218 lab=OU}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l1219 lab=VSS}
T {NMOS half of the up output gate} 40 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 1760 0 0 {name=MOUFN
L=0.15
W=24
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
C {devices/lab_pin.sym} 280 1730 0 0 {name=l1220 lab=DU}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l1221 lab=FUP}
C {devices/lab_pin.sym} 280 1790 0 0 {name=l1222 lab=OU}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l1223 lab=VSS}
T {NMOS half, forced up} 300 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1760 0 0 {name=MOUTN
L=0.15
W=24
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
C {devices/lab_pin.sym} 540 1730 0 0 {name=l1224 lab=OU}
C {devices/lab_pin.sym} 500 1760 0 0 {name=l1225 lab=VDD}
C {devices/lab_pin.sym} 540 1790 0 0 {name=l1226 lab=VP}
C {devices/lab_pin.sym} 540 1760 0 0 {name=l1227 lab=VSS}
T {NMOS half of the twin} 560 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 1760 0 0 {name=MDUN
L=0.15
W=12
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
C {devices/lab_pin.sym} 800 1730 0 0 {name=l1228 lab=DU}
C {devices/lab_pin.sym} 760 1760 0 0 {name=l1229 lab=UPB}
C {devices/lab_pin.sym} 800 1790 0 0 {name=l1230 lab=DUX}
C {devices/lab_pin.sym} 800 1760 0 0 {name=l1231 lab=VSS}
T {NMOS half of the up dump gate} 820 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1760 0 0 {name=MDUFN
L=0.15
W=24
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
C {devices/lab_pin.sym} 1060 1730 0 0 {name=l1232 lab=DUX}
C {devices/lab_pin.sym} 1020 1760 0 0 {name=l1233 lab=FUPB}
C {devices/lab_pin.sym} 1060 1790 0 0 {name=l1234 lab=VMID}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l1235 lab=VSS}
T {NMOS half, dump open while forced} 1080 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1760 0 0 {name=MODP
L=0.35
W=12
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
C {devices/lab_pin.sym} 1320 1790 0 0 {name=l1236 lab=OD}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l1237 lab=DNB}
C {devices/lab_pin.sym} 1320 1730 0 0 {name=l1238 lab=DD}
C {devices/lab_pin.sym} 1320 1760 0 0 {name=l1239 lab=VDD}
T {PMOS half of the down output gate} 1340 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1760 0 0 {name=MODFP
L=0.35
W=24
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
C {devices/lab_pin.sym} 1580 1790 0 0 {name=l1240 lab=OD}
C {devices/lab_pin.sym} 1540 1760 0 0 {name=l1241 lab=FDNB}
C {devices/lab_pin.sym} 1580 1730 0 0 {name=l1242 lab=DD}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l1243 lab=VDD}
T {PMOS half, forced down} 1600 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 1760 0 0 {name=MODTP
L=0.35
W=24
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
C {devices/lab_pin.sym} 1840 1790 0 0 {name=l1244 lab=VP}
C {devices/lab_pin.sym} 1800 1760 0 0 {name=l1245 lab=VSS}
C {devices/lab_pin.sym} 1840 1730 0 0 {name=l1246 lab=OD}
C {devices/lab_pin.sym} 1840 1760 0 0 {name=l1247 lab=VDD}
T {PMOS half of the twin} 1860 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1760 0 0 {name=MDDP
L=0.35
W=12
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
C {devices/lab_pin.sym} 2100 1790 0 0 {name=l1248 lab=DDX}
C {devices/lab_pin.sym} 2060 1760 0 0 {name=l1249 lab=DN}
C {devices/lab_pin.sym} 2100 1730 0 0 {name=l1250 lab=DD}
C {devices/lab_pin.sym} 2100 1760 0 0 {name=l1251 lab=VDD}
T {PMOS half of the down dump gate} 2120 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 1760 0 0 {name=MDDFP
L=0.35
W=24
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
C {devices/lab_pin.sym} 2360 1790 0 0 {name=l1252 lab=VMID}
C {devices/lab_pin.sym} 2320 1760 0 0 {name=l1253 lab=FDN}
C {devices/lab_pin.sym} 2360 1730 0 0 {name=l1254 lab=DDX}
C {devices/lab_pin.sym} 2360 1760 0 0 {name=l1255 lab=VDD}
T {PMOS half, dump open while forced} 2380 1700 0 0 0.2 0.2 {}
T {The sources run all the time and transmission gates steer them to VP or to VMID. VP rests at VMID between pulses, since Rp returns it there within a few ns, so the drain nodes do not move when the gates switch and no charge is shared with VP. Output and dump paths carry the same two gates in series. The NMOS halves are lvt and twice the PMOS width: with plain NMOS halves the down gates opened so late at ss_hot that the pump gave 5 fC more down than up in a pulse pair.} 0 1860 0 0 0.2 0.2 {}
