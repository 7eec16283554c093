Lyncet clock buffer testbench

* block netlist (xschem writes it as a top level)
.subckt clkbuf VDD VSS OUTP OUTN DIVCK CLKOUT
.include build/xschem/clkbuf.spice
.ends

* kit cells
.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

* supplies
vdd_bench vdd_bench 0 {vdd}
vdd_buffer vdd_buffer 0 {vdd}
vss vss 0 0

* ring outputs at 800 MHz, 0 to 1.1 V with 150 ps edges, through the ring inverter's output resistance
vp_source outp_source 0 pulse(0 1.1 0 150p 150p 475p 1.25n)
vn_source outn_source 0 pulse(1.1 0 0 150p 150p 475p 1.25n)
rp outp_source outp 300
rn outn_source outn 300
cp outp 0 150f
cn outn 0 150f

* buffer, a stand-in for the divider's first stage on DIVCK and the 200 fF clock root on CLKOUT
xbuf vdd_buffer vss outp outn divck clkout clkbuf
xdivider divck vss vss vdd_bench vdd_bench divider_stage sky130_fd_sc_hd__inv_4
cdivck_wire divck vss 5f
xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.options method=trap
.control
set num_threads=1
tran 2p 12n

* levels
let supply = @vdd_bench[dc]
let half = supply / 2
let low = supply * 0.2
let high = supply * 0.8

* delay from OUTN rising to each output rising
meas tran clkout_delay trig v(outn) val=0.55 rise=6 targ v(clkout) val=$&half rise=6
meas tran divck_delay trig v(outn) val=0.55 rise=6 targ v(divck) val=$&half rise=6

* duty cycles over one period
meas tran clkout_rise when v(clkout)=$&half rise=6
meas tran clkout_next when v(clkout)=$&half rise=7
meas tran clkout_fall when v(clkout)=$&half fall=1 td=$&clkout_rise
meas tran divck_rise when v(divck)=$&half rise=6
meas tran divck_next when v(divck)=$&half rise=7
meas tran divck_fall when v(divck)=$&half fall=1 td=$&divck_rise

* 20 to 80 % edges
meas tran clkout_tr trig v(clkout) val=$&low rise=6 targ v(clkout) val=$&high rise=6
meas tran clkout_tf trig v(clkout) val=$&high fall=6 targ v(clkout) val=$&low fall=6
meas tran divck_tr trig v(divck) val=$&low rise=6 targ v(divck) val=$&high rise=6
meas tran divck_tf trig v(divck) val=$&high fall=6 targ v(divck) val=$&low fall=6

* supply current over four periods
meas tran buffer_current avg i(vdd_buffer) from=6n to=11n

* figures
let clkout_delay_ps = clkout_delay * 1e12
let divck_delay_ps = divck_delay * 1e12
let clkout_duty_pct = 100 * (clkout_fall - clkout_rise) / (clkout_next - clkout_rise)
let divck_duty_pct = 100 * (divck_fall - divck_rise) / (divck_next - divck_rise)
let clkout_rise_ps = clkout_tr * 1e12
let clkout_fall_ps = clkout_tf * 1e12
let divck_rise_ps = divck_tr * 1e12
let divck_fall_ps = divck_tf * 1e12
let clkbuf_power_mw = -buffer_current * supply * 1e3
echo clkout_delay_ps = $&clkout_delay_ps
echo divck_delay_ps = $&divck_delay_ps
echo clkout_duty_pct = $&clkout_duty_pct
echo divck_duty_pct = $&divck_duty_pct
echo clkout_rise_ps = $&clkout_rise_ps
echo clkout_fall_ps = $&clkout_fall_ps
echo divck_rise_ps = $&divck_rise_ps
echo divck_fall_ps = $&divck_fall_ps
echo clkbuf_power_mw = $&clkbuf_power_mw
.endc
.end
