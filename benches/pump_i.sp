* Lyncet integral pump: charge per pulse, forced windows and the VI preset

* Codes and supply; signoff sets vdd and the temperature, and icode or pcode through a row's at
.param vdd=1.8
.param icode=8
.param pcode=8

* Models and cells for a run by hand; signoff drops these lines and supplies its own. The runs are written to the
* current folder.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.subckt bias VDD VSS EN IRING IPU IIU VMID
.include ../build/xschem/bias.spice
.ends
.subckt pfd VDD VSS REF FB EN UP UPB DN DNB
.include ../build/xschem/pfd.spice
.ends
.subckt pump_p VDD VSS UP UPB DN DNB FUP FDN PCODE3 PCODE2 PCODE1 PCODE0 IPU VMID VP
.include ../build/xschem/pump_p.spice
.ends
.subckt pump_i VDD VSS UP UPB DN DNB KUP KDN HOLD FLAGM ICODE3 ICODE2 ICODE1 ICODE0 IIU VMID VI VILO VIHI
.include ../build/xschem/pump_i.spice
.ends

* Supplies: pump_i has its own, for its power
vdd_bench vdd 0 {vdd}
vpump_i vdd_pump_i 0 {vdd}
vss vss 0 0

* Bias enabled by a kit tie cell; a diode stands in for the ring on IRING
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1
xbias vdd vss tie_hi iring ipu iiu vmid bias
xiring iring iring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1

* Static codes through kit buffers
vicode3 icode3_source 0 {vdd*floor(icode/8)}
vicode2 icode2_source 0 {vdd*(floor(icode/4)-2*floor(icode/8))}
vicode1 icode1_source 0 {vdd*(floor(icode/2)-2*floor(icode/4))}
vicode0 icode0_source 0 {vdd*(icode-2*floor(icode/2))}
xicode3 icode3_source vss vss vdd vdd icode3 sky130_fd_sc_hd__buf_1
xicode2 icode2_source vss vss vdd vdd icode2 sky130_fd_sc_hd__buf_1
xicode1 icode1_source vss vss vdd vdd icode1 sky130_fd_sc_hd__buf_1
xicode0 icode0_source vss vss vdd vdd icode0 sky130_fd_sc_hd__buf_1
vpcode3 pcode3_source 0 {vdd*floor(pcode/8)}
vpcode2 pcode2_source 0 {vdd*(floor(pcode/4)-2*floor(pcode/8))}
vpcode1 pcode1_source 0 {vdd*(floor(pcode/2)-2*floor(pcode/4))}
vpcode0 pcode0_source 0 {vdd*(pcode-2*floor(pcode/2))}
xpcode3 pcode3_source vss vss vdd vdd pcode3 sky130_fd_sc_hd__buf_1
xpcode2 pcode2_source vss vss vdd vdd pcode2 sky130_fd_sc_hd__buf_1
xpcode1 pcode1_source vss vss vdd vdd pcode1 sky130_fd_sc_hd__buf_1
xpcode0 pcode0_source vss vss vdd vdd pcode0 sky130_fd_sc_hd__buf_1

* Detector pulses from two copies of the detector, so that UP, UPB, DN and DNB carry its own output stages and
* edges. The first drives the up lines from its UP outputs and the second the down lines from its UP outputs; their
* DN outputs go to a stand-in for the pumps' gates. Each slot is one reference cycle: FB follows REF by 10, 85 and
* 160 ps for up pulses at 20 to 180 ns and down pulses at 60 to 220 ns, and by nothing for a pair at 260 ns, so the
* pulses are the detector's reset pulse and that much longer.
vref1 ref1_source 0 pwl(0 0
+ 19.950n 0 20.050n {vdd} 29.950n {vdd} 30.050n 0
+ 99.950n 0 100.050n {vdd} 109.950n {vdd} 110.050n 0
+ 179.950n 0 180.050n {vdd} 189.950n {vdd} 190.050n 0
+ 259.950n 0 260.050n {vdd} 269.950n {vdd} 270.050n 0)
vfb1 fb1_source 0 pwl(0 0
+ 19.960n 0 20.060n {vdd} 29.960n {vdd} 30.060n 0
+ 100.035n 0 100.135n {vdd} 110.035n {vdd} 110.135n 0
+ 180.110n 0 180.210n {vdd} 190.110n {vdd} 190.210n 0
+ 259.950n 0 260.050n {vdd} 269.950n {vdd} 270.050n 0)
vref2 ref2_source 0 pwl(0 0
+ 59.950n 0 60.050n {vdd} 69.950n {vdd} 70.050n 0
+ 139.950n 0 140.050n {vdd} 149.950n {vdd} 150.050n 0
+ 219.950n 0 220.050n {vdd} 229.950n {vdd} 230.050n 0
+ 259.950n 0 260.050n {vdd} 269.950n {vdd} 270.050n 0)
vfb2 fb2_source 0 pwl(0 0
+ 59.960n 0 60.060n {vdd} 69.960n {vdd} 70.060n 0
+ 140.035n 0 140.135n {vdd} 150.035n {vdd} 150.135n 0
+ 220.110n 0 220.210n {vdd} 230.110n {vdd} 230.210n 0
+ 259.950n 0 260.050n {vdd} 269.950n {vdd} 270.050n 0)
rref1 ref1_source ref1_r 100
rfb1 fb1_source fb1_r 100
rref2 ref2_source ref2_r 100
rfb2 fb2_source fb2_r 100
xref1a ref1_r vss vss vdd vdd ref1_a sky130_fd_sc_hd__buf_2
xref1b ref1_a vss vss vdd vdd ref1 sky130_fd_sc_hd__buf_4
xfb1a fb1_r vss vss vdd vdd fb1_a sky130_fd_sc_hd__buf_2
xfb1b fb1_a vss vss vdd vdd fb1 sky130_fd_sc_hd__buf_4
xref2a ref2_r vss vss vdd vdd ref2_a sky130_fd_sc_hd__buf_2
xref2b ref2_a vss vss vdd vdd ref2 sky130_fd_sc_hd__buf_4
xfb2a fb2_r vss vss vdd vdd fb2_a sky130_fd_sc_hd__buf_2
xfb2b fb2_a vss vss vdd vdd fb2 sky130_fd_sc_hd__buf_4
xpfd_up vdd vss ref1 fb1 tie_hi up upb spare_dn1 spare_dnb1 pfd
xpfd_dn vdd vss ref2 fb2 tie_hi dn dnb spare_dn2 spare_dnb2 pfd

* Gate stand-ins on the spare outputs, about the pumps' own: 8 um^2 of gate on each line
xspare_n1 vss spare_dn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
xspare_p1 vdd spare_dn1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35
xspare_n2 vss spare_dnb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
xspare_p2 vdd spare_dnb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35
xspare_n3 vss spare_dn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
xspare_p3 vdd spare_dn2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35
xspare_n4 vss spare_dnb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15
xspare_p4 vdd spare_dnb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17 l=0.35

* Controller outputs: KDN for four half reference cycles from 300 ns, KUP from 540 ns, and HOLD from 800 to 840 ns.
* KDN comes first because a force leaves the replica-bias amplifier settling for some hundred nanoseconds, which
* moves the down current and not the up current.
vkdn kdn_source 0 pwl(0 0 299.95n 0 300.05n {vdd} 379.95n {vdd} 380.05n 0)
vkup kup_source 0 pwl(0 0 539.95n 0 540.05n {vdd} 619.95n {vdd} 620.05n 0)
vhold hold_source 0 pwl(0 0 799.95n 0 800.05n {vdd} 839.95n {vdd} 840.05n 0)
xkup kup_source vss vss vdd vdd kup sky130_fd_sc_hd__buf_1
xkdn kdn_source vss vss vdd vdd kdn sky130_fd_sc_hd__buf_1
xhold hold_source vss vss vdd vdd hold sky130_fd_sc_hd__buf_1

* Both pumps on the detector's lines, as in the loop; pump_p idle into its own filter
xpump_p vdd vss up upb dn dnb tie_lo tie_lo pcode3 pcode2 pcode1 pcode0 ipu vmid vp pump_p
xpump_i vdd_pump_i vss up upb dn dnb kup kdn hold tie_lo icode3 icode2 icode1 icode0 iiu vmid vi vilo vihi pump_i

* Ring input stand-ins on VP and VI, flag loads
xvp_load vss vp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
xvi_load vss vi vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5
xvilo_load vilo vss vss vdd vdd vilo_buffered sky130_fd_sc_hd__buf_1
xvihi_load vihi vss vss vdd vdd vihi_buffered sky130_fd_sc_hd__buf_1

* VI held at each level through a zero-volt sense, and released at 785 ns for the preset
vvi vi_level 0 0.85
vsense vi_level vi_switch 0
sconnect vi_switch vi connect 0 bench_switch
vconnect connect 0 pwl(0 1 785n 1 785.1n 0)
.model bench_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e15

.control
set num_threads=1

* Pulses, forced windows and the preset from each VI level
foreach vi 0.5 0.7 0.85 1.03 1.2
  alter vvi dc = $vi
  tran 5p 900n 0 50p
  let pump_current = -i(vsense)
  let supply_current = -i(vpump_i)
  wrdata pump_i_$vi v(up) v(dn) v(kup) v(kdn) v(hold) pump_current supply_current v(vi)
  echo finished VI $vi V
  destroy all
end
* print the run's time and counts for the CPU table
rusage all
.endc
.end
