* Port lines of the bias, ring and clock buffer, with two ring devices, for the deck builders' tests
.subckt bias VDD VSS EN IRING IPU IIU VMID
.ends
.subckt ring VDD VSS VI VP VMID IRING OUTP OUTN BAND0 BAND1 BAND2 BAND3
XM1 OUTP P1 VR VSS nfet
XM2 OUTN P2 N1 N2 pfet
.ends
.subckt clkbuf VDD VSS OUTP OUTN DIVCK CLKOUT
.ends
