* Lyncet ring wire loads

* Estimated wire capacitance on the ring's nets in the floorplan. The control nets run about 100 um, the
* clocks about 50 um. The analog top and every ring deck instantiate this one subcircuit, so the ring's tuning
* table is taken with the loads that the ring sees in the loop.
.subckt ring_wires VSS VI VP VMID OUTP OUTN DIVCK
cw_vp VP VSS 10f
cw_vi VI VSS 10f
cw_vmid VMID VSS 15f
cw_outp OUTP VSS 4f
cw_outn OUTN VSS 4f
cw_divck DIVCK VSS 5f
.ends ring_wires
