* Lyncet ring with its bias, band drivers and loop loads

* Supplies, separate for the ring and the buffer to split the power
vdd_bench vdd_bench 0 {vdd}
vring_supply vdd_ring 0 {vdd}
vclkbuf_supply vdd_clkbuf 0 {vdd}
vss vss 0 0

* Bias enabled by a kit tie cell; pump diodes stand in on IPU and IIU
xtie vss vss vdd_bench vdd_bench tie_hi tie_lo sky130_fd_sc_hd__conb_1
xbias vdd_bench vss tie_hi iring ipu iiu vmid bias
xipu ipu ipu vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xiiu iiu iiu vdd_bench vdd_bench sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5

* Band bits through kit buffers; the control block sets each source's levels
vband0 band0_source 0 pwl(0 0 1u 0)
xband0 band0_source vss vss vdd_bench vdd_bench band0 sky130_fd_sc_hd__buf_1
vband1 band1_source 0 pwl(0 0 1u 0)
xband1 band1_source vss vss vdd_bench vdd_bench band1 sky130_fd_sc_hd__buf_1
vband2 band2_source 0 pwl(0 0 1u 0)
xband2 band2_source vss vss vdd_bench vdd_bench band2 sky130_fd_sc_hd__buf_1
vband3 band3_source 0 pwl(0 0 1u 0)
xband3 band3_source vss vss vdd_bench vdd_bench band3 sky130_fd_sc_hd__buf_1

* Control voltages through 1 kOhm
vvi vi_source 0 0.45
rvi vi_source vi 1k
vvp vp_source 0 0.85
rvp vp_source vp 1k

* Ring and clock buffer with the 200 fF root
xring vdd_ring vss vi vp band3 band2 band1 band0 iring outp outn ring
xclkbuf vdd_clkbuf vss outp outn divck clkout clkbuf
xroot clkout vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Divider input on DIVCK: a 1 um inverter, since the whole divider moves the ring by nothing measurable
xdivn vss divck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdivp vdd_bench divck vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15

* Wire loads of the analog top on the ring's nets
.include ../spice/ring_wires.spice
xwires vss vi vp vmid outp outn divck ring_wires
