* Lyncet integral pump: VI flags and their read taps

* Code and supply; signoff sets vdd and the temperature
.param vdd=1.8
.param icode=8

* Models and cells for a run by hand; signoff drops these lines and supplies its own. The runs are written to the
* current folder.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt bias VDD VSS EN IRING IPU IIU VMID
.include ../build/xschem/bias.spice
.ends
.subckt pump_i VDD VSS UP UPB DN DNB KUP KDN HOLD FLAGM ICODE3 ICODE2 ICODE1 ICODE0 IIU VMID VI VILO VIHI
.include ../build/xschem/pump_i.spice
.ends

* Supplies
vdd_bench vdd 0 {vdd}
vss vss 0 0

* Bias enabled by a kit tie cell; a diode stands in for the ring on IRING
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
xbias vdd vss tie_hi iring ipu iiu vmid bias
xiring iring iring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1

* Static code through kit buffers
vicode3 icode3_source 0 {vdd*floor(icode/8)}
vicode2 icode2_source 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
vicode1 icode1_source 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
vicode0 icode0_source 0 {vdd*(icode-2*floor(icode/2))}
xicode3 icode3_source vss vss vdd vdd icode3 sky130_fd_sc_hd__buf_1
xicode2 icode2_source vss vss vdd vdd icode2 sky130_fd_sc_hd__buf_1
xicode1 icode1_source vss vss vdd vdd icode1 sky130_fd_sc_hd__buf_1
xicode0 icode0_source vss vss vdd vdd icode0 sky130_fd_sc_hd__buf_1

* FLAGM through a kit buffer; the control block raises its source for the second sweep
vflagm flagm_source 0 0
xflagm flagm_source vss vss vdd vdd flagm sky130_fd_sc_hd__buf_1

* Pump lines, forces and HOLD tied low, so the pump is idle
xpump_i vdd vss tie_lo tie_hi tie_lo tie_hi tie_lo tie_lo tie_lo flagm icode3 icode2 icode1 icode0 iiu vmid vi
+ vilo vihi pump_i

* Flag loads
xvilo_load vilo vss vss vdd vdd vilo_buffered sky130_fd_sc_hd__buf_1
xvihi_load vihi vss vss vdd vdd vihi_buffered sky130_fd_sc_hd__buf_1

* VI ramped through both flags in 40 us. A DC sweep of this deck needed gmin stepping at every point (28 s for 116
* points at tt), so a ramp takes its place. The trips lag a ramp by the same amount in both runs: at tt a 20 us ramp
* put every trip 0.8 mV above an 80 us ramp's, and moved the margins by under 0.1 mV.
vvi vi 0 pwl(0 0.3 40u 1.45)

.control
set num_threads=1
save v(vi) v(flagm) v(vilo) v(vihi) v(vdd)

* Ramp with FLAGM low, then high
tran 10n 40u 0 10n
wrdata flagm_low v(vi) v(flagm) v(vilo) v(vihi)
echo finished the ramp with FLAGM low
let supply = v(vdd)[0]
alter vflagm dc = $&supply
tran 10n 40u 0 10n
wrdata flagm_high v(vi) v(flagm) v(vilo) v(vihi)
echo finished the ramp with FLAGM high

* print the run's time and counts for the CPU table
rusage all
.endc
.end
