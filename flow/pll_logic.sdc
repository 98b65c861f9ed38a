# CLOCK
create_clock -name ref -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONVERTER AND REGISTER INPUTS
# The stage-2 words settle about 3 ns after REF, once the second converter
# clock has sampled them, so every input is given that arrival.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 3.0 -clock ref $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

# CODE OUTPUTS
set_output_delay 2.0 -clock ref [all_outputs]
set_load 0.02 [all_outputs]
