* Lyncet divider start-up from stuck and doubly selected retimer states

* Input frequency and supply; signoff sets vdd
.param fin_mhz=800
.param vdd=1.8
.param tp={1u/fin_mhz}

* Case 1 levels; the control block alters them for the other cases
.param code0=0 code1=1 code2=1 code3=0 code4=0 on_x=0 on_y=0 on_xb=1 on_yb=0 pointer1=0 pointer0=0

* Supply
vsupply vdd 0 {vdd}

* DIVCK from a pulse with 60 ps edges through 100 ohm and two kit clock inverters
vclock clk_src 0 pulse(0 {vdd} {tp/4} 60p 60p {tp/2-60p} {tp})
rclock clk_src clk_in 100
xclock1 clk_in 0 0 vdd vdd clk_mid sky130_fd_sc_hd__clkinv_2
xclock2 clk_mid 0 0 vdd vdd divck sky130_fd_sc_hd__clkinv_4

* RSTB held high, as at power-up, and the ratio codes, through kit buffers
vreset rst_src 0 {vdd}
xreset rst_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_1
vdivn2 divn2_src 0 {vdd*code0}
xdivn2 divn2_src 0 0 vdd vdd divn2 sky130_fd_sc_hd__buf_1
vdivn1 divn1_src 0 {vdd*code1}
xdivn1 divn1_src 0 0 vdd vdd divn1 sky130_fd_sc_hd__buf_1
vdivn0 divn0_src 0 {vdd*code2}
xdivn0 divn0_src 0 0 vdd vdd divn0 sky130_fd_sc_hd__buf_1
vdivk1 divk1_src 0 {vdd*code3}
xdivk1 divk1_src 0 0 vdd vdd divk1 sky130_fd_sc_hd__buf_1
vdivk0 divk0_src 0 {vdd*code4}
xdivk0 divk0_src 0 0 vdd vdd divk0 sky130_fd_sc_hd__buf_1

* Divider, FB into a stand-in of the detector input
.include ../spice/divider.spice
xdiv vdd 0 rstb divck divn2 divn1 divn0 divk1 divk0 muxout fb divider
xfbload fb 0 0 vdd vdd fb_load sky130_fd_sc_hd__inv_1

* Retimer latches and phase pointer at power-up
.ic v(xdiv.xfront.on_x)={vdd*on_x} v(xdiv.xfront.onb_x)={vdd*(1-on_x)}
+ v(xdiv.xfront.on_y)={vdd*on_y} v(xdiv.xfront.onb_y)={vdd*(1-on_y)}
+ v(xdiv.xfront.on_xb)={vdd*on_xb} v(xdiv.xfront.onb_xb)={vdd*(1-on_xb)}
+ v(xdiv.xfront.on_yb)={vdd*on_yb} v(xdiv.xfront.onb_yb)={vdd*(1-on_yb)}
+ v(xdiv.xcount.xp1.a_1108_47#)={vdd*pointer1}
+ v(xdiv.xcount.xp1.a_761_289#)={vdd*pointer1}
+ v(xdiv.xcount.xp1.a_1283_21#)={vdd*(1-pointer1)}
+ v(xdiv.xcount.xp1.a_543_47#)={vdd*(1-pointer1)}
+ v(xdiv.xcount.xp0.a_1108_47#)={vdd*pointer0}
+ v(xdiv.xcount.xp0.a_761_289#)={vdd*pointer0}
+ v(xdiv.xcount.xp0.a_1283_21#)={vdd*(1-pointer0)}
+ v(xdiv.xcount.xp0.a_543_47#)={vdd*(1-pointer0)}

* Keep only the vectors that the post reads
.save v(divck) v(fb) v(divn2) v(divn1) v(divn0) v(divk1) v(divk0)
+ v(xdiv.xfront.on_x) v(xdiv.xfront.on_y) v(xdiv.xfront.on_xb) v(xdiv.xfront.on_yb)
+ v(xdiv.sx) v(xdiv.sy) v(xdiv.sxb) v(xdiv.syb)

* KLU for run time. The 1 Gohm shunts give the TSPC nodes that float at DC a level, so the operating point
* converges with the states set below instead of falling back to a transient start. No device bypass.
.options klu rshunt=1e9

* The largest step is a 40th of the input period, as in the divider bench
.tran 2p {tp*89} 0 {tp/40}

.control
* case 1: ratio 16, XB latch set alone, pointer at X, K = 0
run
wrdata divider_startup_1.dat v(divck) v(fb) v(divn2) v(divn1) v(divn0) v(divk1) v(divk0) v(xdiv.xfront.on_x) v(xdiv.xfront.on_y) v(xdiv.xfront.on_xb) v(xdiv.xfront.on_yb) v(xdiv.sx) v(xdiv.sy) v(xdiv.sxb) v(xdiv.syb)
destroy all
* case 2: ratio 16, X and XB latches set, pointer at X, K = 0
alterparam code0=0
alterparam code1=1
alterparam code2=1
alterparam code3=0
alterparam code4=0
alterparam on_x=1
alterparam on_y=0
alterparam on_xb=1
alterparam on_yb=0
alterparam pointer1=0
alterparam pointer0=0
reset
run
wrdata divider_startup_2.dat v(divck) v(fb) v(divn2) v(divn1) v(divn0) v(divk1) v(divk0) v(xdiv.xfront.on_x) v(xdiv.xfront.on_y) v(xdiv.xfront.on_xb) v(xdiv.xfront.on_yb) v(xdiv.sx) v(xdiv.sy) v(xdiv.sxb) v(xdiv.syb)
destroy all
* case 3: ratio 17, no latch set, pointer at X, K = 1
alterparam code0=0
alterparam code1=1
alterparam code2=1
alterparam code3=0
alterparam code4=1
alterparam on_x=0
alterparam on_y=0
alterparam on_xb=0
alterparam on_yb=0
alterparam pointer1=0
alterparam pointer0=0
reset
run
wrdata divider_startup_3.dat v(divck) v(fb) v(divn2) v(divn1) v(divn0) v(divk1) v(divk0) v(xdiv.xfront.on_x) v(xdiv.xfront.on_y) v(xdiv.xfront.on_xb) v(xdiv.xfront.on_yb) v(xdiv.sx) v(xdiv.sy) v(xdiv.sxb) v(xdiv.syb)
destroy all
* case 4: ratio 17, every latch set, pointer at XB, K = 1
alterparam code0=0
alterparam code1=1
alterparam code2=1
alterparam code3=0
alterparam code4=1
alterparam on_x=1
alterparam on_y=1
alterparam on_xb=1
alterparam on_yb=1
alterparam pointer1=1
alterparam pointer0=1
reset
run
wrdata divider_startup_4.dat v(divck) v(fb) v(divn2) v(divn1) v(divn0) v(divk1) v(divk0) v(xdiv.xfront.on_x) v(xdiv.xfront.on_y) v(xdiv.xfront.on_xb) v(xdiv.xfront.on_yb) v(xdiv.sx) v(xdiv.sy) v(xdiv.sxb) v(xdiv.syb)

* print the time and counts of all four cases for the CPU table
rusage all
.endc

.end
