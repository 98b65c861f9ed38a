create_clock -name ref -period 2.0 [get_ports clk]
set_false_path -to [get_pins far/D]
