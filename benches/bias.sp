Lyncet bias testbench

* block netlist (xschem writes it as a top level)
.subckt bias VDD VSS EN IRING IPU IIU VMID
.include build/xschem/bias.spice
.ends

* kit cells
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends

* consumer stand-in: diode PFETs from VDD, as in the ring and pump mirrors
.subckt consumer VDD IRING IPU IIU
XPR IRING IRING VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5
XPP IPU IPU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5
XPI IIU IIU VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5
.ends

* instance A: supply ramp from 0 V, EN dropped at 60 us
VSA vdda 0 PWL(0 0 10u {vdd})
VEA ena_in 0 PWL(0 0 10u {vdd} 60u {vdd} 60.1u 0)
XEA ena_in 0 0 vdda vdda ena sky130_fd_sc_hd__buf_1
XA vdda 0 ena ringa pua iua vmida bias
VCA vddca 0 PWL(0 0 10u {vdd})
XCA vddca ringa_c pua_c iua_c consumer
VRA ringa_c ringa 0
VPA pua_c pua 0
VIA iua_c iua 0

* VMID load pulses: 4 ns sink at 45 us, 4 ns source at 50 us
VGS gsink 0 PULSE(0 {vdd} 45u 100p 100p 4n 1)
XMS sinkd gsink 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
VMS vmida sinkd 0
VGP gsrc 0 PULSE({vdd} 0 50u 100p 100p 4n 1)
XMP srcd gsrc vdda vdda sky130_fd_pr__pfet_01v8 W=2.5 L=0.15
VMP srcd vmida 0

* instance B: supply up, every node of the block at 0 V
VSB vddb 0 {vdd}
XEB vddb 0 0 vddb vddb enb sky130_fd_sc_hd__buf_1
XB vddb 0 enb ringb pub iub vmidb bias
XCB vddb ringb_c pub_c iub_c consumer
VRB ringb_c ringb 0
VPB pub_c pub 0
VIB iub_c iub 0
.ic v(xb.vbn)=0 v(xb.vbp)=0 v(xb.nr)=0 v(xb.st)=0 v(xb.stm)=0 v(xb.gn)=0 v(xb.gp)=0 v(xb.vref)=0 v(xb.ndiv)=0
.ic v(xb.pa)=0 v(xb.x)=0 v(xb.y)=0 v(xb.vbs)=0 v(xb.enb)=0 v(enb)=0 v(vmidb)=0 v(ringb)=0 v(pub)=0 v(iub)=0

* instance C: supply up, core held in its zero-current state
VSC vddc 0 {vdd}
XEC vddc 0 0 vddc vddc enc sky130_fd_sc_hd__buf_1
XC vddc 0 enc ringc puc iuc vmidc bias
XCC vddc ringc_c puc_c iuc_c consumer
VRC ringc_c ringc 0
VPC puc_c puc 0
VIC iuc_c iuc 0
.ic v(xc.vbn)=0 v(xc.vbp)={vdd} v(xc.nr)=0 v(xc.pa)={vdd} v(xc.x)=0 v(xc.y)=0 v(xc.vbs)=0
.ic v(xc.gn)=0 v(xc.gp)={vdd} v(vmidc)=0

.control
set num_threads=1
option method=trap
tran 5n 72u 0 20n

* read steady values of instance A
meas tran vdd_a avg v(vdda) from=38u to=40u
meas tran ir_a avg i(vra) from=38u to=40u
meas tran ip_a avg i(vpa) from=38u to=40u
meas tran ii_a avg i(via) from=38u to=40u
meas tran vr_a avg v(ringa) from=38u to=40u
meas tran vp_a avg v(pua) from=38u to=40u
meas tran vi_a avg v(iua) from=38u to=40u
meas tran vm_a avg v(vmida) from=38u to=40u
meas tran is_a avg i(vsa) from=38u to=40u
meas tran ic_a avg i(vca) from=38u to=40u
let iring_ua = ir_a*1e6
let ipu_ua = ip_a*1e6
let iiu_ua = ii_a*1e6
let vmid_v = vm_a
let port_ring_v = vr_a
let port_pu_v = vp_a
let port_iu_v = vi_a
let power_block_uw = -is_a*vdd_a*1e6
let power_total_uw = -(is_a+ic_a)*vdd_a*1e6
echo "iring_ua = $&iring_ua"
echo "ipu_ua = $&ipu_ua"
echo "iiu_ua = $&iiu_ua"
echo "vmid_v = $&vmid_v"
echo "port_ring_v = $&port_ring_v"
echo "port_pu_v = $&port_pu_v"
echo "port_iu_v = $&port_iu_v"
echo "power_block_uw = $&power_block_uw"
echo "power_total_uw = $&power_total_uw"

* time start-up of each instance: mirror gate within 12 mV of its final value (10 % of the current)
meas tran vbs_a avg v(xa.vbs) from=38u to=40u
meas tran vbs_b avg v(xb.vbs) from=38u to=40u
meas tran vbs_c avg v(xc.vbs) from=38u to=40u
let level_a = vbs_a-0.012
let level_b = vbs_b-0.012
let level_c = vbs_c-0.012
meas tran ta when v(xa.vbs)=$&level_a cross=last from=0 to=40u
meas tran tb when v(xb.vbs)=$&level_b cross=last from=0 to=40u
meas tran tc when v(xc.vbs)=$&level_c cross=last from=0 to=40u
meas tran vm_b avg v(vmidb) from=38u to=40u
meas tran vm_c avg v(vmidc) from=38u to=40u
meas tran ir_b avg i(vrb) from=38u to=40u
meas tran ir_c avg i(vrc) from=38u to=40u
let startup_ramp_us = ta*1e6
let startup_zero_us = tb*1e6
let startup_dead_us = tc*1e6
let iring_zero_ua = ir_b*1e6
let iring_dead_ua = ir_c*1e6
let vmid_zero_v = vm_b
let vmid_dead_v = vm_c
echo "startup_ramp_us = $&startup_ramp_us"
echo "startup_zero_us = $&startup_zero_us"
echo "startup_dead_us = $&startup_dead_us"
echo "iring_zero_ua = $&iring_zero_ua"
echo "iring_dead_ua = $&iring_dead_ua"
echo "vmid_zero_v = $&vmid_zero_v"
echo "vmid_dead_v = $&vmid_dead_v"

* measure VMID against the load pulses
meas tran vm0 avg v(vmida) from=44u to=45u
meas tran vmin min v(vmida) from=45u to=45.5u
meas tran vm1 avg v(vmida) from=49u to=50u
meas tran vmax max v(vmida) from=50u to=50.5u
meas tran isink avg i(vms) from=45.0005u to=45.0035u
meas tran isrc avg i(vmp) from=50.0005u to=50.0035u
let pulse_sink_ua = isink*1e6
let pulse_source_ua = isrc*1e6
let vmid_dip_mv = (vm0-vmin)*1e3
let vmid_bump_mv = (vmax-vm1)*1e3
echo "pulse_sink_ua = $&pulse_sink_ua"
echo "pulse_source_ua = $&pulse_source_ua"
echo "vmid_dip_mv = $&vmid_dip_mv"
echo "vmid_bump_mv = $&vmid_bump_mv"
let vmid_dip_400_mv = vmid_dip_mv*400/pulse_sink_ua
let vmid_bump_400_mv = vmid_bump_mv*400/pulse_source_ua
echo "vmid_dip_400_mv = $&vmid_dip_400_mv"
echo "vmid_bump_400_mv = $&vmid_bump_400_mv"
let low = vm0-0.005
let high = vm1+0.005
let settle_dip_ns = 0
let settle_bump_ns = 0
if vmid_dip_mv > 5
  meas tran tdip when v(vmida)=$&low rise=1 td=45.0041u
  let settle_dip_ns = (tdip-45.0041e-6)*1e9
end
if vmid_bump_mv > 5
  meas tran tbump when v(vmida)=$&high fall=1 td=50.0041u
  let settle_bump_ns = (tbump-50.0041e-6)*1e9
end
echo "vmid_settle_dip_ns = $&settle_dip_ns"
echo "vmid_settle_bump_ns = $&settle_bump_ns"

* check power-down
meas tran ir_off avg i(vra) from=70u to=72u
meas tran is_off avg i(vsa) from=70u to=72u
meas tran ic_off avg i(vca) from=70u to=72u
let iring_off_na = abs(ir_off)*1e9
let supply_off_na = -(is_off+ic_off)*1e9
echo "iring_off_na = $&iring_off_na"
echo "supply_off_na = $&supply_off_na"
.endc
.end
