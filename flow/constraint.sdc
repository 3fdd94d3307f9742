current_design rrm_ctrl

# CLOCKS
create_clock -name clk -period 40 [get_ports clk]

# The trim bench's fastest asserted RO is 201 MHz (fs_hot), so div_clk
# reaches 100.5 MHz; a 9.0 ns period (111 MHz) holds 10.6% on top.
create_clock -name div_clk -period 9.0 [get_ports div_clk]

# The upper counter bits ripple, each clocked by the bit below, and carry no
# clock. The reference domain crosses into div_clk through gate_sync and reads
# the count only while it is still, so the two domains are never timed
# together. False paths cut them because a clock group added once timing is up
# does not reach paths already found.
set_false_path -from [get_clocks clk] -to [get_clocks div_clk]
set_false_path -from [get_clocks div_clk] -to [get_clocks clk]

# PORTS
set inputs [delete_from_list [all_inputs] [get_ports {clk div_clk}]]
set_input_delay 8 -clock clk $inputs
set_output_delay 8 -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
