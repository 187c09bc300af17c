current_design ss_seq

set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]

# the inputs are asynchronous to CLK; a budget of a fifth of the period keeps
# their paths timed and bounded
set inputs [all_inputs -no_clocks]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
