Lyncet phase-frequency detector testbench

* block netlist (xschem writes it as a top level)
.subckt pfd VDD VSS REF FB EN UP UPB DN DNB
.include build/xschem/pfd.spice
.ends

* kit cells
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 a_1270_413# a_1283_21# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR a_543_47# a_761_289# VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
X2 VGND a_543_47# a_761_289# VNB sky130_fd_pr__nfet_01v8 w=640000u l=150000u
X3 VGND D a_448_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 a_1108_47# a_193_47# a_1270_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 VGND a_1283_21# Q VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 a_1217_47# a_1283_21# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 a_448_47# a_27_47# a_543_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X8 a_448_47# a_193_47# a_543_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X9 a_543_47# a_193_47# a_639_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X10 a_1108_47# a_27_47# a_1217_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X11 a_1462_47# a_1108_47# a_1283_21# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X12 a_543_47# a_27_47# a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X13 a_805_47# RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X14 a_761_289# a_193_47# a_1108_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X15 VPWR RESET_B a_651_413# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X16 VGND a_27_47# a_193_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X17 a_27_47# CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X18 a_27_47# CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X19 VPWR a_1283_21# Q VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X20 VPWR a_27_47# a_193_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X21 a_1283_21# a_1108_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X22 VGND RESET_B a_1462_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X23 VPWR D a_448_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X24 a_651_413# a_761_289# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X25 a_761_289# a_27_47# a_1108_47# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X26 VPWR RESET_B a_1283_21# VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X27 a_639_47# a_761_289# a_805_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_199_47# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 a_113_297# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y B1 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR A2 a_113_297# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 Y A1 a_199_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends

* pump switch stand-in: wire and two kit inverter inputs
.subckt pumpload IN VDD VSS
C1 IN VSS 4f
X1 IN VSS VSS VDD VDD N1 sky130_fd_sc_hd__inv_1
X2 IN VSS VSS VDD VDD N2 sky130_fd_sc_hd__inv_1
.ends

* detector with real input edges: PULSE through 100 ohm into a kit inverter
.subckt cell REFIN FBIN EN VDD VBLK UP UPB DN DNB
RR REFIN REFR 100
XR REFR 0 0 VDD VDD REF sky130_fd_sc_hd__inv_1
RF FBIN FBR 100
XF FBR 0 0 VDD VDD FB sky130_fd_sc_hd__inv_1
XD VBLK 0 REF FB EN UP UPB DN DNB pfd
XLU UP VDD 0 pumpload
XLUB UPB VDD 0 pumpload
XLD DN VDD 0 pumpload
XLDB DNB VDD 0 pumpload
.ends

* supplies and enable
VDD vdd 0 {vdd}
VDDZ vddz 0 {vdd}
VENI eni 0 {vdd}
XEN eni 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
VOFF offi 0 0
XOFF offi 0 0 vdd vdd enoff sky130_fd_sc_hd__buf_1

* REF at 25 MHz, FB offset per instance; positive offset means FB lags
VREF refin 0 PULSE({vdd} 0 10n 80p 80p 20n 40n)
VFB_0 fbin_0 0 PULSE({vdd} 0 1e-08 80p 80p 20n 40n)
VFB_p100 fbin_p100 0 PULSE({vdd} 0 1.01e-08 80p 80p 20n 40n)
VFB_m100 fbin_m100 0 PULSE({vdd} 0 9.9e-09 80p 80p 20n 40n)
VFB_p1000 fbin_p1000 0 PULSE({vdd} 0 1.1e-08 80p 80p 20n 40n)
VFB_m1000 fbin_m1000 0 PULSE({vdd} 0 9e-09 80p 80p 20n 40n)
VFB_p4000 fbin_p4000 0 PULSE({vdd} 0 1.4e-08 80p 80p 20n 40n)
VFB_m4000 fbin_m4000 0 PULSE({vdd} 0 6e-09 80p 80p 20n 40n)

X_0 refin fbin_0 en vdd vddz up_0 upb_0 dn_0 dnb_0 cell
X_p100 refin fbin_p100 en vdd vdd up_p100 upb_p100 dn_p100 dnb_p100 cell
X_m100 refin fbin_m100 en vdd vdd up_m100 upb_m100 dn_m100 dnb_m100 cell
X_p1000 refin fbin_p1000 en vdd vdd up_p1000 upb_p1000 dn_p1000 dnb_p1000 cell
X_m1000 refin fbin_m1000 en vdd vdd up_m1000 upb_m1000 dn_m1000 dnb_m1000 cell
X_p4000 refin fbin_p4000 en vdd vdd up_p4000 upb_p4000 dn_p4000 dnb_p4000 cell
X_m4000 refin fbin_m4000 en vdd vdd up_m4000 upb_m4000 dn_m4000 dnb_m4000 cell
X_off refin fbin_p4000 enoff vdd vdd up_off upb_off dn_off dnb_off cell

.control
set num_threads=1
option method=trap
tran 2p 70n 0 10p

* find the crossing level
meas tran supply avg v(vdd) from=35n to=65n
let half = supply/2

* measure pulse widths on the second REF edge
meas tran wu_0 trig v(up_0) val=$&half rise=1 td=35n targ v(up_0) val=$&half fall=1 td=35n
meas tran wd_0 trig v(dn_0) val=$&half rise=1 td=35n targ v(dn_0) val=$&half fall=1 td=35n
let up_width_ps_0 = wu_0*1e12
let dn_width_ps_0 = wd_0*1e12
echo "up_width_ps_0 = $&up_width_ps_0"
echo "dn_width_ps_0 = $&dn_width_ps_0"
meas tran wu_p100 trig v(up_p100) val=$&half rise=1 td=35n targ v(up_p100) val=$&half fall=1 td=35n
meas tran wd_p100 trig v(dn_p100) val=$&half rise=1 td=35n targ v(dn_p100) val=$&half fall=1 td=35n
let up_width_ps_p100 = wu_p100*1e12
let dn_width_ps_p100 = wd_p100*1e12
echo "up_width_ps_p100 = $&up_width_ps_p100"
echo "dn_width_ps_p100 = $&dn_width_ps_p100"
meas tran wu_m100 trig v(up_m100) val=$&half rise=1 td=35n targ v(up_m100) val=$&half fall=1 td=35n
meas tran wd_m100 trig v(dn_m100) val=$&half rise=1 td=35n targ v(dn_m100) val=$&half fall=1 td=35n
let up_width_ps_m100 = wu_m100*1e12
let dn_width_ps_m100 = wd_m100*1e12
echo "up_width_ps_m100 = $&up_width_ps_m100"
echo "dn_width_ps_m100 = $&dn_width_ps_m100"
meas tran wu_p1000 trig v(up_p1000) val=$&half rise=1 td=35n targ v(up_p1000) val=$&half fall=1 td=35n
meas tran wd_p1000 trig v(dn_p1000) val=$&half rise=1 td=35n targ v(dn_p1000) val=$&half fall=1 td=35n
let up_width_ps_p1000 = wu_p1000*1e12
let dn_width_ps_p1000 = wd_p1000*1e12
echo "up_width_ps_p1000 = $&up_width_ps_p1000"
echo "dn_width_ps_p1000 = $&dn_width_ps_p1000"
meas tran wu_m1000 trig v(up_m1000) val=$&half rise=1 td=35n targ v(up_m1000) val=$&half fall=1 td=35n
meas tran wd_m1000 trig v(dn_m1000) val=$&half rise=1 td=35n targ v(dn_m1000) val=$&half fall=1 td=35n
let up_width_ps_m1000 = wu_m1000*1e12
let dn_width_ps_m1000 = wd_m1000*1e12
echo "up_width_ps_m1000 = $&up_width_ps_m1000"
echo "dn_width_ps_m1000 = $&dn_width_ps_m1000"
meas tran wu_p4000 trig v(up_p4000) val=$&half rise=1 td=35n targ v(up_p4000) val=$&half fall=1 td=35n
meas tran wd_p4000 trig v(dn_p4000) val=$&half rise=1 td=35n targ v(dn_p4000) val=$&half fall=1 td=35n
let up_width_ps_p4000 = wu_p4000*1e12
let dn_width_ps_p4000 = wd_p4000*1e12
echo "up_width_ps_p4000 = $&up_width_ps_p4000"
echo "dn_width_ps_p4000 = $&dn_width_ps_p4000"
meas tran wu_m4000 trig v(up_m4000) val=$&half rise=1 td=35n targ v(up_m4000) val=$&half fall=1 td=35n
meas tran wd_m4000 trig v(dn_m4000) val=$&half rise=1 td=35n targ v(dn_m4000) val=$&half fall=1 td=35n
let up_width_ps_m4000 = wu_m4000*1e12
let dn_width_ps_m4000 = wd_m4000*1e12
echo "up_width_ps_m4000 = $&up_width_ps_m4000"
echo "dn_width_ps_m4000 = $&dn_width_ps_m4000"

* derive reset delay and dead-zone figures
let reset_delay_ps = (up_width_ps_0+dn_width_ps_0)/2
let updn_p100_ps = up_width_ps_p100-dn_width_ps_p100
let updn_m100_ps = up_width_ps_m100-dn_width_ps_m100
let updn_p1000_ps = up_width_ps_p1000-dn_width_ps_p1000
let updn_m1000_ps = up_width_ps_m1000-dn_width_ps_m1000
let updn_p4000_ps = up_width_ps_p4000-dn_width_ps_p4000
let updn_m4000_ps = up_width_ps_m4000-dn_width_ps_m4000
echo "reset_delay_ps = $&reset_delay_ps"
echo "updn_p100_ps = $&updn_p100_ps"
echo "updn_m100_ps = $&updn_m100_ps"
echo "updn_p1000_ps = $&updn_p1000_ps"
echo "updn_m1000_ps = $&updn_m1000_ps"
echo "updn_p4000_ps = $&updn_p4000_ps"
echo "updn_m4000_ps = $&updn_m4000_ps"

* measure edge alignment at zero offset
meas tran tur when v(up_0)=$&half rise=1 td=35n
meas tran tubf when v(upb_0)=$&half fall=1 td=35n
meas tran tuf when v(up_0)=$&half fall=1 td=35n
meas tran tubr when v(upb_0)=$&half rise=1 td=35n
meas tran tdr when v(dn_0)=$&half rise=1 td=35n
meas tran tdbf when v(dnb_0)=$&half fall=1 td=35n
meas tran tdf when v(dn_0)=$&half fall=1 td=35n
meas tran tdbr when v(dnb_0)=$&half rise=1 td=35n
let skew_up_rise_ps = (tubf-tur)*1e12
let skew_up_fall_ps = (tubr-tuf)*1e12
let skew_dn_rise_ps = (tdbf-tdr)*1e12
let skew_dn_fall_ps = (tdbr-tdf)*1e12
let skew_updn_ps = (tdr-tur)*1e12
echo "skew_up_rise_ps = $&skew_up_rise_ps"
echo "skew_up_fall_ps = $&skew_up_fall_ps"
echo "skew_dn_rise_ps = $&skew_dn_rise_ps"
echo "skew_dn_fall_ps = $&skew_dn_fall_ps"
echo "skew_updn_ps = $&skew_updn_ps"

* measure swing, power and the disabled detector
meas tran upmax max v(up_p4000) from=35n to=65n
meas tran upbmin min v(upb_p4000) from=35n to=65n
let swing_v = upmax-upbmin
echo "swing_v = $&swing_v"
meas tran izero avg i(vddz) from=29n to=69n
let power_uw = -izero*supply*1e6
echo "power_uw = $&power_uw"
meas tran offup max v(up_off) from=35n to=70n
meas tran offdn max v(dn_off) from=35n to=70n
let disabled_max_v = offup
if offdn > offup
  let disabled_max_v = offdn
end
echo "disabled_max_v = $&disabled_max_v"
.endc
.end
