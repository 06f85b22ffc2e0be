# Test-mode register constraints

current_design bhamix_tm

# Define tm_clk at 50 MHz
set clk_period 20.0
create_clock -name tm_clk -period $clk_period [get_ports tm_clk]
set_clock_uncertainty 0.2 [get_clocks tm_clk]

# Budget the tester's ports
set_input_delay [expr {0.2 * $clk_period}] -clock tm_clk [all_inputs -no_clocks]
set_output_delay [expr {0.2 * $clk_period}] -clock tm_clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Derate by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05
