# CLOCK
create_clock -name ref -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONVERTER AND CONTROL INPUTS
# The stage-2 words settle about 3 ns after REF, once the second converter
# clock has sampled them.
set converter [get_ports {d1[*] c2[*] p2[*] standby rst_n}]
set_input_delay 3.0 -clock ref $converter

# REGISTER PORT
# Presets and coefficients will come from flip-flops on REF, so they arrive a
# clock-to-output delay and some wire after the edge.
set settings [get_ports {preset_coarse[*] preset_fine[*] set_code[*] kp[*] ki[*] iir_k[*]}]
set_input_delay 1.0 -clock ref $settings

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]

# CODE OUTPUTS
set_output_delay 2.0 -clock ref [all_outputs]
set_load 0.02 [all_outputs]
