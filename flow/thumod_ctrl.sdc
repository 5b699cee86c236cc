# thumod_ctrl timing: fast mode, 8 MHz, both clock edges in use
create_clock -name clk -period 125 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_clock_transition 2 [get_clocks clk]

# sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The comparator decides within 20 ns of the strobe's rising edge; the logic takes q on the next falling edge.
set_input_delay 20 -clock clk [get_ports q]
set_input_transition 0.1 [get_ports {q rst_n}]

# Every flop holds its reset value through the first edges after rst_n rises, except the
# synchroniser's first stage, so the release needs no recovery check.
set_false_path -from [get_ports rst_n]

# switch driver inputs, and the bridges' settling within a quarter clock
set_load 0.01 [all_outputs]
set_output_delay 30 -clock clk [all_outputs]

# The clock reaches cma and cmb through their reset-time selections (rtl/thumod_ctrl.sv) only while rst_n
# is low, when no frame runs and no edge is timed: their clock arcs are cut, so the path gets no clock tree.
set_disable_timing -from A0 -to X [get_cells cma_reset_mux]
set_disable_timing -from A0 -to Y [get_cells cmb_reset_mux]
