current_design hopcal

# clocks
create_clock -name ref_clk -period 15.15 [get_ports ref_clk]
create_clock -name div_out -period 6.0 [get_ports div_out]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The window enters the div_out domain through a two-flop synchroniser, and the count comes back
# behind a toggle handshake that holds it still, so no path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks div_out]

# the 5% derate that the routed design is judged with
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set control_inputs [get_ports {rst_n recal}]
set_input_delay -clock ref_clk -max 3.0 $control_inputs
set_input_delay -clock ref_clk -min 0.5 $control_inputs
set_output_delay -clock ref_clk -max 3.0 [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]
