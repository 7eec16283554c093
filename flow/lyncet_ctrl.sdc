# Lyncet controller constraints

current_design lyncet_ctrl

set ref_period 40.0
set fb_period 12.0
set io_delay [expr {0.2 * $ref_period}]

# Reference and feedback clocks
# FB is timed at 83.3 MHz. In band search the ring reaches about 1.26 GHz at ff_cold, and the divider is held to
# count right up to 1 GHz, so at the lowest ratio (16) FB runs at 62.5 to 79 MHz.
create_clock -name clk_ref -period $ref_period [get_ports clk_ref]
create_clock -name fb -period $fb_period [get_ports fb]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Gray count into the reference domain
# The FB count reaches the REF domain only as a Gray code through two REF flip-flops, so at any REF edge at most
# one of its bits is in transition. The crossing is bounded to one FB period with clock latency ignored, which keeps the
# skew between the code's bits below one count, and hold is not checked across it. The same bound covers rst_n
# into the FB counter, whose release is asynchronous to FB.
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
set_max_delay $fb_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]

# Ports
# Every input and output is timed against the rising REF edge. DIVN, DIVK, PCODE, ICODE and most of the kick
# leave flip-flops on the falling edge, so their paths to the ports get the 12 ns from that edge to the output
# delay, and the paths between the two edges inside get 20 ns.
set data_inputs [list rst_n req ratio_req* vilo vihi read_ratio*]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports $data_inputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk_ref fb}]
set_input_delay $io_delay -clock clk_ref [get_ports $data_inputs]
set_output_delay $io_delay -clock clk_ref [all_outputs]
set_load 0.02 [all_outputs]

# Cell and wire variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
