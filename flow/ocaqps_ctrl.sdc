current_design ocaqps_ctrl

# CLOCK
# Four rising edges a period of the 159 kHz excitation
set period_ns 1572.3
create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# INPUTS
# rst_n is released 45 degrees of the excitation (half a clock period) after an edge, within 15 degrees.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.5 * $period_ns}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_input_delay -clock clk -max [expr {0.67 * $period_ns}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {0.33 * $period_ns}] [get_ports rst_n]

# OUTPUTS
# trk and stb set the sampling instants, and 1 degree of lag is 17.5 ns at 159 kHz, so their delay
# from the clock pin is held to 5 ns.
set_output_delay -clock clk -max [expr {0.5 * $period_ns}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_output_delay -clock clk -max [expr {$period_ns - 5}] [get_ports {trk stb}]
