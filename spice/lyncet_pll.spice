* Lyncet analog top

.include "ring_wires.spice"

.subckt lyncet_pll VDD VSS REF EN PFDEN RSTB FUP FDN KUP KDN HOLD FLAGM
+ PCODE3 PCODE2 PCODE1 PCODE0 ICODE3 ICODE2 ICODE1 ICODE0
+ BAND3 BAND2 BAND1 BAND0 DIVN2 DIVN1 DIVN0 DIVK1 DIVK0 CLKOUT FB VILO VIHI

* bias and references
xbias VDD VSS EN IRING IPU IIU VMID bias

* detector with its matched input buffers
xpfd VDD VSS REF FB PFDEN UP UPB DN DNB pfd

* proportional and integral pumps, each forced by its own pins
xpump_p VDD VSS UP UPB DN DNB FUP FDN PCODE3 PCODE2 PCODE1 PCODE0 IPU VMID VP pump_p
xpump_i VDD VSS UP UPB DN DNB KUP KDN HOLD FLAGM ICODE3 ICODE2 ICODE1 ICODE0 IIU VMID VI VILO VIHI pump_i

* oscillator and clock restore
xring VDD VSS VI VP BAND3 BAND2 BAND1 BAND0 IRING OUTP OUTN ring
xclkbuf VDD VSS OUTP OUTN DIVCK CLKOUT clkbuf

* phase-switching feedback divider
xdivider VDD VSS RSTB DIVCK DIVN2 DIVN1 DIVN0 DIVK1 DIVK0 MUXOUT FB divider

* wire load estimates between blocks
* The control nets run about 100 um across the floorplan, the clocks about 50 um.
cw_up UP VSS 8f
cw_upb UPB VSS 8f
cw_dn DN VSS 8f
cw_dnb DNB VSS 8f
cw_fb FB VSS 8f
xwires VSS VI VP VMID OUTP OUTN DIVCK ring_wires
.ends lyncet_pll
