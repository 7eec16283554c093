* Lyncet divider front end alone: retimer windows with a phase switch in every output cycle

* Input frequency and supply; signoff sets vdd
.param fin_mhz=1000
.param vdd=1.8
.param tp={1u/fin_mhz}

* Supplies: the front end has its own, for its power
vsupply vdd 0 {vdd}
vfront vdd_front 0 {vdd}

* DIVCK from a pulse with 60 ps edges through 100 ohm and two kit clock inverters
vclock clk_src 0 pulse(0 {vdd} {tp/4} 60p 60p {tp/2-60p} {tp})
rclock clk_src clk_in 100
xclock1 clk_in 0 0 vdd vdd clk_mid sky130_fd_sc_hd__clkinv_2
xclock2 clk_mid 0 0 vdd vdd divck sky130_fd_sc_hd__clkinv_4

* Reset released after 8 input periods
vreset rst_src 0 pwl(0 0 {tp*8} 0 {tp*8+100p} {vdd})
xreset rst_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_1

* Front end under test
xdut vdd_front 0 rstb divck sx sy sxb syb muxout divider_front

* Phase pointer and decoder as in divn, with the advance held on, so the pointer steps at every MUXOUT fall
xp1n p1 0 0 vdd vdd p1n sky130_fd_sc_hd__clkinv_1
xmp0 p0 p1n vdd 0 0 vdd vdd np0 sky130_fd_sc_hd__mux2_1
xmp1 p1 p0 vdd 0 0 vdd vdd np1 sky130_fd_sc_hd__mux2_1
xp0 muxout np0 rstb 0 0 vdd vdd p0 sky130_fd_sc_hd__dfrtn_1
xp1 muxout np1 rstb 0 0 vdd vdd p1 sky130_fd_sc_hd__dfrtn_1
xsx p1 p0 0 0 vdd vdd sx sky130_fd_sc_hd__nor2_2
xsy p1 p0 0 0 vdd vdd sy sky130_fd_sc_hd__and2b_2
xsxb p1 p0 0 0 vdd vdd sxb sky130_fd_sc_hd__and2_2
xsyb p0 p1 0 0 vdd vdd syb sky130_fd_sc_hd__and2b_2
cwx sx 0 4f
cwy sy 0 4f
cwxb sxb 0 4f
cwyb syb 0 4f

* The rest of divn's clock load on MUXOUT: five count flip-flops and the FB flip-flop
xc0 muxout 0 rstb 0 0 vdd vdd c0 sky130_fd_sc_hd__dfrtp_1
xc1 muxout 0 rstb 0 0 vdd vdd c1 sky130_fd_sc_hd__dfrtp_1
xc2 muxout 0 rstb 0 0 vdd vdd c2 sky130_fd_sc_hd__dfrtp_1
xk0 muxout 0 rstb 0 0 vdd vdd k0 sky130_fd_sc_hd__dfrtp_1
xk1 muxout 0 rstb 0 0 vdd vdd k1 sky130_fd_sc_hd__dfrtp_1
xfb muxout 0 rstb 0 0 vdd vdd fb sky130_fd_sc_hd__dfrtp_2

* KLU and device bypass shorten the run. The 1 Gohm shunts give the TSPC nodes that float at DC a level, as in
* the divider bench. The run ends after 30 output cycles past the reset, so about 27 switches are judged after
* start-up.
.options klu rshunt=1e9 bypass=1
.tran 2p {tp*(8+5*30)} 0 {tp/50}

.control
set num_threads=1
run
meas tran front_current avg i(vfront) from=20n
let front_power_mw = -1000*front_current*v(vdd_front)[0]
echo front_power_mw = $&front_power_mw
wrdata front.dat v(divck) v(muxout) v(rstb) v(sx) v(sy) v(sxb) v(syb) v(xdut.x) v(xdut.y) v(xdut.xb) v(xdut.yb) v(xdut.c_x) v(xdut.c_y) v(xdut.c_xb) v(xdut.c_yb) v(xdut.on_x) v(xdut.on_y) v(xdut.on_xb) v(xdut.on_yb)
.endc

.end
