* Lyncet ring floor: the slowest band at the lowest VI

* Corner; signoff sets vdd and the temperature
.param vdd=1.8
.csparam supply={vdd}

* Models and cells for a run by hand; signoff drops these lines and supplies its own. Point SPICE_USERINIT_DIR
* at a signoff run's spice folder for such a run, because without that .spiceinit's compatibility mode the ring
* runs 2 to 4 % off. The runs are written to the current folder.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt ring VDD VSS VI VP BAND3 BAND2 BAND1 BAND0 IRING OUTP OUTN
.include ../build/xschem/ring.spice
.ends
.subckt clkbuf VDD VSS OUTP OUTN DIVCK CLKOUT
.include ../build/xschem/clkbuf.spice
.ends
.subckt bias VDD VSS EN IRING IPU IIU VMID
.include ../build/xschem/bias.spice
.ends

* Ring with its bias, band drivers and loop loads
.include ring_circuit.spice

.control
set num_threads=1
let level = supply

* Band 15 at VI 0.45 V, read over seven periods after 10 ns as in the whole bench
alter @vband0[pwl] = [ 0 $&level 1u $&level ]
alter @vband1[pwl] = [ 0 $&level 1u $&level ]
alter @vband2[pwl] = [ 0 $&level 1u $&level ]
alter @vband3[pwl] = [ 0 $&level 1u $&level ]
alter vvi dc = 0.45
tran 31p 60n 0 31p
let ring_current = -i(vring_supply)
let clkbuf_current = -i(vclkbuf_supply)
wrdata run_15_0 v(outp) v(outn) v(clkout) ring_current clkbuf_current v(vi) v(band3) v(band2) v(band1) v(band0)
echo finished band 15 at VI 0.45 V
.endc

.end
