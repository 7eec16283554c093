* Lyncet divider: counting and retimer windows, ratio changed every output cycle

* Input frequency and supply; signoff sets vdd, and fin_mhz for the overspeed row
.param fin_mhz=800
.param vdd=1.8
.param tp={1u/fin_mhz}

* Supplies: the divider has its own, for its power
vsupply vdd 0 {vdd}
vdivider vdd_divider 0 {vdd}

* DIVCK from a pulse with 60 ps edges through 100 ohm and two kit clock inverters
vclock clk_src 0 pulse(0 {vdd} {tp/4} 60p 60p {tp/2-60p} {tp})
rclock clk_src clk_in 100
xclock1 clk_in 0 0 vdd vdd clk_mid sky130_fd_sc_hd__clkinv_2
xclock2 clk_mid 0 0 vdd vdd divck sky130_fd_sc_hd__clkinv_4

* Reset released after 8 input periods
vreset rst_src 0 pwl(0 0 {tp*8} 0 {tp*8+100p} {vdd})
xreset rst_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_1

* Ratio codes, each set halfway through the output cycle before the one it loads: 17 16 18 17 19 21 20 22 24 23 25 27 26 28 30 29 31 32 16
vdivn2 divn2_src 0 pwl(0 {vdd*0}
+ {tp*90.5} {vdd*0} {tp*90.5+80p} {vdd*1}
+ {tp*422} {vdd*1} {tp*422+80p} {vdd*0})
xdivn2 divn2_src 0 0 vdd vdd divn2 sky130_fd_sc_hd__buf_1
vdivn1 divn1_src 0 pwl(0 {vdd*1}
+ {tp*90.5} {vdd*1} {tp*90.5+80p} {vdd*0}
+ {tp*275} {vdd*0} {tp*275+80p} {vdd*1})
xdivn1 divn1_src 0 0 vdd vdd divn1 sky130_fd_sc_hd__buf_1
vdivn0 divn0_src 0 pwl(0 {vdd*1}
+ {tp*90.5} {vdd*1} {tp*90.5+80p} {vdd*0}
+ {tp*152} {vdd*0} {tp*152+80p} {vdd*1}
+ {tp*175} {vdd*1} {tp*175+80p} {vdd*0}
+ {tp*198.5} {vdd*0} {tp*198.5+80p} {vdd*1}
+ {tp*275} {vdd*1} {tp*275+80p} {vdd*0}
+ {tp*390.5} {vdd*0} {tp*390.5+80p} {vdd*1})
xdivn0 divn0_src 0 0 vdd vdd divn0 sky130_fd_sc_hd__buf_1
vdivk1 divk1_src 0 pwl(0 {vdd*0}
+ {tp*38} {vdd*0} {tp*38+80p} {vdd*1}
+ {tp*55} {vdd*1} {tp*55+80p} {vdd*0}
+ {tp*72.5} {vdd*0} {tp*72.5+80p} {vdd*1}
+ {tp*90.5} {vdd*1} {tp*90.5+80p} {vdd*0}
+ {tp*131} {vdd*0} {tp*131+80p} {vdd*1}
+ {tp*152} {vdd*1} {tp*152+80p} {vdd*0}
+ {tp*175} {vdd*0} {tp*175+80p} {vdd*1}
+ {tp*198.5} {vdd*1} {tp*198.5+80p} {vdd*0}
+ {tp*222.5} {vdd*0} {tp*222.5+80p} {vdd*1}
+ {tp*275} {vdd*1} {tp*275+80p} {vdd*0}
+ {tp*302} {vdd*0} {tp*302+80p} {vdd*1}
+ {tp*331} {vdd*1} {tp*331+80p} {vdd*0}
+ {tp*360.5} {vdd*0} {tp*360.5+80p} {vdd*1}
+ {tp*390.5} {vdd*1} {tp*390.5+80p} {vdd*0})
xdivk1 divk1_src 0 0 vdd vdd divk1 sky130_fd_sc_hd__buf_1
vdivk0 divk0_src 0 pwl(0 {vdd*1}
+ {tp*21.5} {vdd*1} {tp*21.5+80p} {vdd*0}
+ {tp*55} {vdd*0} {tp*55+80p} {vdd*1}
+ {tp*110.5} {vdd*1} {tp*110.5+80p} {vdd*0}
+ {tp*175} {vdd*0} {tp*175+80p} {vdd*1}
+ {tp*248.5} {vdd*1} {tp*248.5+80p} {vdd*0}
+ {tp*331} {vdd*0} {tp*331+80p} {vdd*1}
+ {tp*390.5} {vdd*1} {tp*390.5+80p} {vdd*0})
xdivk0 divk0_src 0 0 vdd vdd divk0 sky130_fd_sc_hd__buf_1

* Divider, FB into a stand-in of the detector input
.include ../spice/divider.spice
xdiv vdd_divider 0 rstb divck divn2 divn1 divn0 divk1 divk0 muxout fb divider
xfbload fb 0 0 vdd vdd fb_load sky130_fd_sc_hd__inv_1

* Keep only the vectors that the post and the power measure read, which halves the run's memory
.save i(vdivider) v(vdd_divider) v(divck) v(muxout) v(fb) v(divn2) v(divn1) v(divn0) v(divk1) v(divk0)
+ v(xdiv.xfront.x) v(xdiv.xfront.y) v(xdiv.xfront.xb) v(xdiv.xfront.yb)
+ v(xdiv.xfront.c_x) v(xdiv.xfront.c_y) v(xdiv.xfront.c_xb) v(xdiv.xfront.c_yb)
+ v(xdiv.xfront.on_x) v(xdiv.xfront.on_y) v(xdiv.xfront.on_xb) v(xdiv.xfront.on_yb)
+ v(xdiv.sx) v(xdiv.sy) v(xdiv.sxb) v(xdiv.syb)

* KLU and device bypass shorten the run by about a third. The 1 Gohm shunts give the TSPC nodes that float at DC
* a level, so the operating point converges without gmin stepping (where bypass once left a false state); they
* leak 1.7 nA a node.
.options klu rshunt=1e9 bypass=1

* The largest step, not the error control, sets the edge times: at a 40th of the input period the window margin and
* quadrature figures stay within 2 ps of a 100th, and at a 25th the quadrature figure moves by 8 ps
.tran 2p {tp*466} 0 {tp/40}

.control
set num_threads=1
run
* divider power from 20 to 400 ns, inside the sweep at either input frequency
meas tran divider_current avg i(vdivider) from=20n to=400n
let divider_power_mw = -1000*divider_current*v(vdd_divider)[0]
echo divider_power_mw = $&divider_power_mw
wrdata divider.dat v(divck) v(muxout) v(fb) v(divn2) v(divn1) v(divn0) v(divk1) v(divk0) v(xdiv.xfront.x) v(xdiv.xfront.y) v(xdiv.xfront.xb) v(xdiv.xfront.yb) v(xdiv.xfront.c_x) v(xdiv.xfront.c_y) v(xdiv.xfront.c_xb) v(xdiv.xfront.c_yb) v(xdiv.xfront.on_x) v(xdiv.xfront.on_y) v(xdiv.xfront.on_xb) v(xdiv.xfront.on_yb) v(xdiv.sx) v(xdiv.sy) v(xdiv.sxb) v(xdiv.syb)
* print the run's time and counts for the CPU table
rusage all
.endc

.end
