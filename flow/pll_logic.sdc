# CLOCK
create_clock -name ref -period 10.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks ref]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CONVERTER WORDS
# The words settle up to 6.08 ns after REF at ss, where TIN stays low longest, and
# only the capture flops take them.
set converter [get_ports {d1[*] c2[*] p2[*] t2}]
set_input_delay -max 6.1 -clock ref $converter
set_input_delay -min 0.15 -clock ref $converter

# CONTROL INPUTS
# The register port, standby and reset come from flip-flops on REF elsewhere, a
# clock-to-output delay and some wire after the edge.
set control [get_ports {reg_write reg_address[*] reg_wdata[*] standby rst_n}]
set_input_delay -max 2.0 -clock ref $control
set_input_delay -min 0.15 -clock ref $control

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]

# OUTPUTS
set_output_delay 2.0 -clock ref [all_outputs]
set_load 0.02 [all_outputs]
