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
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=HOLD}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=ICODE3}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=ICODE2}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=ICODE1}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=ICODE0}
C {devices/iopin.sym} -400 -140 0 0 {name=p14 lab=IIU}
C {devices/iopin.sym} -400 -120 0 0 {name=p15 lab=VMID}
C {devices/iopin.sym} -400 -100 0 0 {name=p16 lab=VI}
C {devices/opin.sym} -400 -80 0 0 {name=p17 lab=VILO}
C {devices/opin.sym} -400 -60 0 0 {name=p18 lab=VIHI}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MREF
L=1
W=6.5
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=IIU}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=IIU}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {diode on IIU, sized so the port sits near VDD-0.8 V} 40 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 260 0 0 0 {name=xcb0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 220 0 0 0 {name=l5 lab=ICODE0}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=ICODE0B}
T {code complement} 290 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 0 0 0 {name=xcb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=ICODE1}
C {devices/lab_pin.sym} 560 0 0 0 {name=l8 lab=ICODE1B}
T {code complement} 550 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 780 0 0 0 {name=xcb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 0 0 0 {name=l9 lab=ICODE2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=ICODE2B}
T {code complement} 810 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1040 0 0 0 {name=xcb3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1000 0 0 0 {name=l11 lab=ICODE3}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l12 lab=ICODE3B}
T {code complement} 1070 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 0 0 0 {name=MA
L=1
W=6.75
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
C {devices/lab_pin.sym} 1320 30 0 0 {name=l13 lab=NAS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 lab=IIU}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l16 lab=VDD}
T {chain unit, 10.4 uA} 1340 -60 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1800 0 0 0 {name=l22 lab=IIU}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l24 lab=VDD}
T {extra leg 0.074 of unit} 1860 -60 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2060 0 0 0 {name=l26 lab=ICODE0B}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l27 lab=NAXS}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l28 lab=VDD}
T {code switch} 2120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=MNA
L=1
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
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l29 lab=NA}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l30 lab=NA}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l32 lab=VSS}
T {stage diode} 2380 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MB
L=1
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
C {devices/lab_pin.sym} 20 230 0 0 {name=l33 lab=NBS}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=NA}
C {devices/lab_pin.sym} 20 290 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 260 0 0 {name=l36 lab=VSS}
T {chain unit} 40 200 0 0 0.2 0.2 {}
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
W=0.614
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
C {devices/lab_pin.sym} 540 230 0 0 {name=l41 lab=NBXS}
C {devices/lab_pin.sym} 500 260 0 0 {name=l42 lab=NA}
C {devices/lab_pin.sym} 540 290 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 540 260 0 0 {name=l44 lab=VSS}
T {extra leg 0.1535 of unit} 560 200 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 760 260 0 0 {name=l46 lab=ICODE1}
C {devices/lab_pin.sym} 800 290 0 0 {name=l47 lab=NBXS}
C {devices/lab_pin.sym} 800 260 0 0 {name=l48 lab=VSS}
T {code switch} 820 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MPB
L=1
W=6.75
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
C {devices/lab_pin.sym} 1060 290 0 0 {name=l49 lab=NB}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l52 lab=VDD}
T {stage diode} 1080 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 260 0 0 {name=MC
L=1
W=6.75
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
C {devices/lab_pin.sym} 1320 290 0 0 {name=l53 lab=NCS}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l56 lab=VDD}
T {chain unit} 1340 200 0 0 0.2 0.2 {}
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
W=2.231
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
C {devices/lab_pin.sym} 1840 290 0 0 {name=l61 lab=NCXS}
C {devices/lab_pin.sym} 1800 260 0 0 {name=l62 lab=NB}
C {devices/lab_pin.sym} 1840 230 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l64 lab=VDD}
T {extra leg 0.3305 of unit} 1860 200 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 2060 260 0 0 {name=l66 lab=ICODE2B}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l67 lab=NCXS}
C {devices/lab_pin.sym} 2100 260 0 0 {name=l68 lab=VDD}
T {code switch} 2120 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 260 0 0 {name=MNC
L=1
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
C {devices/lab_pin.sym} 2360 230 0 0 {name=l69 lab=NC}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l70 lab=NC}
C {devices/lab_pin.sym} 2360 290 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2360 260 0 0 {name=l72 lab=VSS}
T {stage diode} 2380 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MD
L=1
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
C {devices/lab_pin.sym} 20 490 0 0 {name=l73 lab=NDS}
C {devices/lab_pin.sym} -20 520 0 0 {name=l74 lab=NC}
C {devices/lab_pin.sym} 20 550 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 20 520 0 0 {name=l76 lab=VSS}
T {chain unit} 40 460 0 0 0.2 0.2 {}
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
W=3.081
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
C {devices/lab_pin.sym} 540 490 0 0 {name=l81 lab=NDXS}
C {devices/lab_pin.sym} 500 520 0 0 {name=l82 lab=NC}
C {devices/lab_pin.sym} 540 550 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 540 520 0 0 {name=l84 lab=VSS}
T {extra leg 0.7704 of unit} 560 460 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 760 520 0 0 {name=l86 lab=ICODE3}
C {devices/lab_pin.sym} 800 550 0 0 {name=l87 lab=NDXS}
C {devices/lab_pin.sym} 800 520 0 0 {name=l88 lab=VSS}
T {code switch} 820 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 520 0 0 {name=MGP
L=1
W=6.5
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
T {output PMOS diode, 1/3 of MUP} 1080 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 520 0 0 {name=MGPS
L=0.15
W=3.33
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
L=1
W=6.5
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
W=3.33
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
L=1
W=10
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
T {output NMOS diode, 1/3 of MDN} 2120 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 520 0 0 {name=MGNS
L=0.15
W=1.67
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
T {holds VGP while the up clamp returns charge} 30 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 780 0 0 {name=CGN model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {devices/lab_pin.sym} 260 750 0 0 {name=l115 lab=VGN}
C {devices/lab_pin.sym} 260 810 0 0 {name=l116 lab=VSS}
T {holds VGN while the down clamp returns charge} 290 720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 780 0 0 {name=xfu VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 780 0 0 {name=l117 lab=FUP}
C {devices/lab_pin.sym} 560 780 0 0 {name=l118 lab=FUPB}
T {force complement} 550 720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 780 780 0 0 {name=xfd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 780 0 0 {name=l119 lab=FDN}
C {devices/lab_pin.sym} 820 780 0 0 {name=l120 lab=FDNB}
T {force complement} 810 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 780 0 0 {name=MUP
L=1
W=6.5
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 810 0 0 {name=l121 lab=VI}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l122 lab=VGP}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l123 lab=SP}
C {devices/lab_pin.sym} 1060 780 0 0 {name=l124 lab=VDD}
T {up source 55 uA at code 8, 3 copies of MGP} 1080 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 780 0 0 {name=MSU
L=0.15
W=3.33
nf=1
mult=3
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
C {devices/lab_pin.sym} 1280 780 0 0 {name=l126 lab=UPB}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l128 lab=VDD}
T {source switch, away from the output} 1340 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 780 0 0 {name=MFU
L=0.15
W=3.33
nf=1
mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 810 0 0 {name=l129 lab=SP}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l130 lab=FUPB}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l132 lab=VDD}
T {forced up} 1600 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 780 0 0 {name=MCU
L=0.15
W=4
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
C {devices/lab_pin.sym} 1840 810 0 0 {name=l133 lab=SP}
C {devices/lab_pin.sym} 1800 780 0 0 {name=l134 lab=UP}
C {devices/lab_pin.sym} 1840 750 0 0 {name=l135 lab=CPU}
C {devices/lab_pin.sym} 1840 780 0 0 {name=l136 lab=VDD}
T {clamp SP to VGP when off: no tail} 1860 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 780 0 0 {name=MCUF
L=0.15
W=4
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
C {devices/lab_pin.sym} 2100 810 0 0 {name=l137 lab=CPU}
C {devices/lab_pin.sym} 2060 780 0 0 {name=l138 lab=FUP}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l139 lab=VGP}
C {devices/lab_pin.sym} 2100 780 0 0 {name=l140 lab=VDD}
T {clamp off while forced} 2120 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 780 0 0 {name=MDN
L=1
W=10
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
C {devices/lab_pin.sym} 2360 750 0 0 {name=l141 lab=VI}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l142 lab=VGN}
C {devices/lab_pin.sym} 2360 810 0 0 {name=l143 lab=SN}
C {devices/lab_pin.sym} 2360 780 0 0 {name=l144 lab=VSS}
T {down sink 55 uA at code 8, 3 copies of MGN} 2380 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MSD
L=0.15
W=1.67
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
C {devices/lab_pin.sym} 20 1010 0 0 {name=l145 lab=SN}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l146 lab=DN}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l148 lab=VSS}
T {source switch, away from the output} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=MFD
L=0.15
W=1.67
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
C {devices/lab_pin.sym} 280 1010 0 0 {name=l149 lab=SN}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l150 lab=FDN}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l152 lab=VSS}
T {forced down} 300 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=MCD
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
C {devices/lab_pin.sym} 540 1010 0 0 {name=l153 lab=SN}
C {devices/lab_pin.sym} 500 1040 0 0 {name=l154 lab=DNB}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l155 lab=CPD}
C {devices/lab_pin.sym} 540 1040 0 0 {name=l156 lab=VSS}
T {clamp SN to VGN when off} 560 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1040 0 0 {name=MCDF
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
C {devices/lab_pin.sym} 800 1010 0 0 {name=l157 lab=CPD}
C {devices/lab_pin.sym} 760 1040 0 0 {name=l158 lab=FDNB}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l159 lab=VGN}
C {devices/lab_pin.sym} 800 1040 0 0 {name=l160 lab=VSS}
T {clamp off while forced} 820 980 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 1040 0 0 {name=CW1 value=5f m=1}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l161 lab=VI}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 1040 0 0 {name=CI model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 0 {name=l167 lab=VI}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l168 lab=VSS}
T {Ci 20 pF} 1850 980 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2080 1040 0 0 {name=xhold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2040 1040 0 0 {name=l169 lab=HOLD}
C {devices/lab_pin.sym} 2120 1040 0 0 {name=l170 lab=HOLDB}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1040 0 0 {name=MHN
L=0.3
W=20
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
C {devices/lab_pin.sym} 2360 1010 0 0 {name=l171 lab=VI}
C {devices/lab_pin.sym} 2320 1040 0 0 {name=l172 lab=HOLD}
C {devices/lab_pin.sym} 2360 1070 0 0 {name=l173 lab=VMID}
C {devices/lab_pin.sym} 2360 1040 0 0 {name=l174 lab=VSS}
T {hold gate, Ci settles in 4 ns; L 0.3 for low leakage} 2380 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MHP
L=0.3
W=20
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
C {devices/lab_pin.sym} 20 1330 0 0 {name=l175 lab=VI}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l176 lab=HOLDB}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l177 lab=VMID}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l178 lab=VDD}
T {hold gate} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1300 0 0 {name=RD1
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 1270 0 0 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 260 1330 0 0 {name=l180 lab=RT1}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l181 lab=VSS}
T {divider unit 13 kOhm, high_po: xhigh_po voltco lets the op run away} 290 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1300 0 0 {name=RD2
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1270 0 0 {name=l182 lab=RT1}
C {devices/lab_pin.sym} 520 1330 0 0 {name=l183 lab=RT2}
C {devices/lab_pin.sym} 500 1300 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1300 0 0 {name=RD3
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 1270 0 0 {name=l185 lab=RT2}
C {devices/lab_pin.sym} 780 1330 0 0 {name=l186 lab=RT3}
C {devices/lab_pin.sym} 760 1300 0 0 {name=l187 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1300 0 0 {name=RD4
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1270 0 0 {name=l188 lab=RT3}
C {devices/lab_pin.sym} 1040 1330 0 0 {name=l189 lab=RT4}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l190 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1300 0 0 {name=RD5
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1270 0 0 {name=l191 lab=RT4}
C {devices/lab_pin.sym} 1300 1330 0 0 {name=l192 lab=RT5}
C {devices/lab_pin.sym} 1280 1300 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1300 0 0 {name=RD6
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 1270 0 0 {name=l194 lab=RT5}
C {devices/lab_pin.sym} 1560 1330 0 0 {name=l195 lab=RT6}
C {devices/lab_pin.sym} 1540 1300 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1300 0 0 {name=RD7
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l197 lab=RT6}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l198 lab=RT7}
C {devices/lab_pin.sym} 1800 1300 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1300 0 0 {name=RD8
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1270 0 0 {name=l200 lab=RT7}
C {devices/lab_pin.sym} 2080 1330 0 0 {name=l201 lab=RT8}
C {devices/lab_pin.sym} 2060 1300 0 0 {name=l202 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 1300 0 0 {name=RD9
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2340 1270 0 0 {name=l203 lab=RT8}
C {devices/lab_pin.sym} 2340 1330 0 0 {name=l204 lab=RT9}
C {devices/lab_pin.sym} 2320 1300 0 0 {name=l205 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1560 0 0 {name=RD10
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l206 lab=RT9}
C {devices/lab_pin.sym} 0 1590 0 0 {name=l207 lab=RT10}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1560 0 0 {name=RD11
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l209 lab=RT10}
C {devices/lab_pin.sym} 260 1590 0 0 {name=l210 lab=VREFHI}
C {devices/lab_pin.sym} 240 1560 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1560 0 0 {name=RD12
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l212 lab=VREFHI}
C {devices/lab_pin.sym} 520 1590 0 0 {name=l213 lab=RU1}
C {devices/lab_pin.sym} 500 1560 0 0 {name=l214 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1560 0 0 {name=RD13
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 1530 0 0 {name=l215 lab=RU1}
C {devices/lab_pin.sym} 780 1590 0 0 {name=l216 lab=RU2}
C {devices/lab_pin.sym} 760 1560 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1560 0 0 {name=RD14
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1530 0 0 {name=l218 lab=RU2}
C {devices/lab_pin.sym} 1040 1590 0 0 {name=l219 lab=RU3}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1560 0 0 {name=RD15
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1530 0 0 {name=l221 lab=RU3}
C {devices/lab_pin.sym} 1300 1590 0 0 {name=l222 lab=RU4}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1560 0 0 {name=RD16
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 1530 0 0 {name=l224 lab=RU4}
C {devices/lab_pin.sym} 1560 1590 0 0 {name=l225 lab=RU5}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l226 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1560 0 0 {name=RD17
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l227 lab=RU5}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l228 lab=RU6}
C {devices/lab_pin.sym} 1800 1560 0 0 {name=l229 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1560 0 0 {name=RD18
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1530 0 0 {name=l230 lab=RU6}
C {devices/lab_pin.sym} 2080 1590 0 0 {name=l231 lab=RU7}
C {devices/lab_pin.sym} 2060 1560 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 1560 0 0 {name=RD19
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2340 1530 0 0 {name=l233 lab=RU7}
C {devices/lab_pin.sym} 2340 1590 0 0 {name=l234 lab=VMID}
C {devices/lab_pin.sym} 2320 1560 0 0 {name=l235 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1820 0 0 {name=RD20
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l236 lab=VMID}
C {devices/lab_pin.sym} 0 1850 0 0 {name=l237 lab=RV1}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l238 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 1820 0 0 {name=RD21
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 1790 0 0 {name=l239 lab=RV1}
C {devices/lab_pin.sym} 260 1850 0 0 {name=l240 lab=RV2}
C {devices/lab_pin.sym} 240 1820 0 0 {name=l241 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1820 0 0 {name=RD22
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 1790 0 0 {name=l242 lab=RV2}
C {devices/lab_pin.sym} 520 1850 0 0 {name=l243 lab=RV3}
C {devices/lab_pin.sym} 500 1820 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 1820 0 0 {name=RD23
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 1790 0 0 {name=l245 lab=RV3}
C {devices/lab_pin.sym} 780 1850 0 0 {name=l246 lab=RV4}
C {devices/lab_pin.sym} 760 1820 0 0 {name=l247 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 1820 0 0 {name=RD24
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 1790 0 0 {name=l248 lab=RV4}
C {devices/lab_pin.sym} 1040 1850 0 0 {name=l249 lab=RV5}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l250 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 1820 0 0 {name=RD25
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 1790 0 0 {name=l251 lab=RV5}
C {devices/lab_pin.sym} 1300 1850 0 0 {name=l252 lab=RV6}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 1820 0 0 {name=RD26
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 1790 0 0 {name=l254 lab=RV6}
C {devices/lab_pin.sym} 1560 1850 0 0 {name=l255 lab=RV7}
C {devices/lab_pin.sym} 1540 1820 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1820 0 0 {name=RD27
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1820 1790 0 0 {name=l257 lab=RV7}
C {devices/lab_pin.sym} 1820 1850 0 0 {name=l258 lab=VREFLO}
C {devices/lab_pin.sym} 1800 1820 0 0 {name=l259 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2080 1820 0 0 {name=RD28
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2080 1790 0 0 {name=l260 lab=VREFLO}
C {devices/lab_pin.sym} 2080 1850 0 0 {name=l261 lab=RW1}
C {devices/lab_pin.sym} 2060 1820 0 0 {name=l262 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2340 1820 0 0 {name=RD29
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2340 1790 0 0 {name=l263 lab=RW1}
C {devices/lab_pin.sym} 2340 1850 0 0 {name=l264 lab=RW2}
C {devices/lab_pin.sym} 2320 1820 0 0 {name=l265 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2080 0 0 {name=RD30
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 2050 0 0 {name=l266 lab=RW2}
C {devices/lab_pin.sym} 0 2110 0 0 {name=l267 lab=RW3}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 2080 0 0 {name=RD31
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 2050 0 0 {name=l269 lab=RW3}
C {devices/lab_pin.sym} 260 2110 0 0 {name=l270 lab=RW4}
C {devices/lab_pin.sym} 240 2080 0 0 {name=l271 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2080 0 0 {name=RD32
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 2050 0 0 {name=l272 lab=RW4}
C {devices/lab_pin.sym} 520 2110 0 0 {name=l273 lab=RW5}
C {devices/lab_pin.sym} 500 2080 0 0 {name=l274 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 2080 0 0 {name=RD33
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 2050 0 0 {name=l275 lab=RW5}
C {devices/lab_pin.sym} 780 2110 0 0 {name=l276 lab=RW6}
C {devices/lab_pin.sym} 760 2080 0 0 {name=l277 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 2080 0 0 {name=RD34
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 2050 0 0 {name=l278 lab=RW6}
C {devices/lab_pin.sym} 1040 2110 0 0 {name=l279 lab=RW7}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l280 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 2080 0 0 {name=RD35
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 2050 0 0 {name=l281 lab=RW7}
C {devices/lab_pin.sym} 1300 2110 0 0 {name=l282 lab=RW8}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1560 2080 0 0 {name=RD36
L=12
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1560 2050 0 0 {name=l284 lab=RW8}
C {devices/lab_pin.sym} 1560 2110 0 0 {name=l285 lab=VSS}
C {devices/lab_pin.sym} 1540 2080 0 0 {name=l286 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2080 0 0 {name=MHT
L=1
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
C {devices/lab_pin.sym} 1840 2050 0 0 {name=l287 lab=HTAIL}
C {devices/lab_pin.sym} 1800 2080 0 0 {name=l288 lab=NA}
C {devices/lab_pin.sym} 1840 2110 0 0 {name=l289 lab=VSS}
C {devices/lab_pin.sym} 1840 2080 0 0 {name=l290 lab=VSS}
T {tail 2 uA from the chain} 1860 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2080 0 0 {name=MH1
L=1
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
C {devices/lab_pin.sym} 2100 2050 0 0 {name=l291 lab=HD}
C {devices/lab_pin.sym} 2060 2080 0 0 {name=l292 lab=VI}
C {devices/lab_pin.sym} 2100 2110 0 0 {name=l293 lab=HTAIL}
C {devices/lab_pin.sym} 2100 2080 0 0 {name=l294 lab=VSS}
T {pair} 2120 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 2080 0 0 {name=MH2
L=1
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
C {devices/lab_pin.sym} 2360 2050 0 0 {name=l295 lab=HO}
C {devices/lab_pin.sym} 2320 2080 0 0 {name=l296 lab=VREFHI}
C {devices/lab_pin.sym} 2360 2110 0 0 {name=l297 lab=HTAIL}
C {devices/lab_pin.sym} 2360 2080 0 0 {name=l298 lab=VSS}
T {pair} 2380 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=MH3
L=1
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
C {devices/lab_pin.sym} 20 2370 0 0 {name=l299 lab=HD}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l300 lab=HD}
C {devices/lab_pin.sym} 20 2310 0 0 {name=l301 lab=VDD}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l302 lab=VDD}
T {mirror load} 40 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 2340 0 0 {name=MH4
L=1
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
C {devices/lab_pin.sym} 280 2370 0 0 {name=l303 lab=HO}
C {devices/lab_pin.sym} 240 2340 0 0 {name=l304 lab=HD}
C {devices/lab_pin.sym} 280 2310 0 0 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l306 lab=VDD}
T {mirror load} 300 2280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 520 2340 0 0 {name=xh1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 480 2340 0 0 {name=l307 lab=HO}
C {devices/lab_pin.sym} 560 2340 0 0 {name=l308 lab=HOB}
C {sky130_stdcells/inv_1.sym} 780 2340 0 0 {name=xh2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 2340 0 0 {name=l309 lab=HOB}
C {devices/lab_pin.sym} 820 2340 0 0 {name=l310 lab=VIHI}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2340 0 0 {name=MLT
L=1
W=1.35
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
C {devices/lab_pin.sym} 1060 2370 0 0 {name=l311 lab=LTAIL}
C {devices/lab_pin.sym} 1020 2340 0 0 {name=l312 lab=IIU}
C {devices/lab_pin.sym} 1060 2310 0 0 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 1060 2340 0 0 {name=l314 lab=VDD}
T {tail 2 uA from the reference} 1080 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 2340 0 0 {name=ML1
L=1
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
C {devices/lab_pin.sym} 1320 2370 0 0 {name=l315 lab=LD}
C {devices/lab_pin.sym} 1280 2340 0 0 {name=l316 lab=VI}
C {devices/lab_pin.sym} 1320 2310 0 0 {name=l317 lab=LTAIL}
C {devices/lab_pin.sym} 1320 2340 0 0 {name=l318 lab=VDD}
T {pair} 1340 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2340 0 0 {name=ML2
L=1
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
C {devices/lab_pin.sym} 1580 2370 0 0 {name=l319 lab=LO}
C {devices/lab_pin.sym} 1540 2340 0 0 {name=l320 lab=VREFLO}
C {devices/lab_pin.sym} 1580 2310 0 0 {name=l321 lab=LTAIL}
C {devices/lab_pin.sym} 1580 2340 0 0 {name=l322 lab=VDD}
T {pair} 1600 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 2340 0 0 {name=ML3
L=1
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
C {devices/lab_pin.sym} 1840 2310 0 0 {name=l323 lab=LD}
C {devices/lab_pin.sym} 1800 2340 0 0 {name=l324 lab=LD}
C {devices/lab_pin.sym} 1840 2370 0 0 {name=l325 lab=VSS}
C {devices/lab_pin.sym} 1840 2340 0 0 {name=l326 lab=VSS}
T {mirror load} 1860 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2340 0 0 {name=ML4
L=1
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
C {devices/lab_pin.sym} 2100 2310 0 0 {name=l327 lab=LO}
C {devices/lab_pin.sym} 2060 2340 0 0 {name=l328 lab=LD}
C {devices/lab_pin.sym} 2100 2370 0 0 {name=l329 lab=VSS}
C {devices/lab_pin.sym} 2100 2340 0 0 {name=l330 lab=VSS}
T {mirror load} 2120 2280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2340 2340 0 0 {name=xl1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 2300 2340 0 0 {name=l331 lab=LO}
C {devices/lab_pin.sym} 2380 2340 0 0 {name=l332 lab=VILO}
