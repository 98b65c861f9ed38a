# The data input and outputs carry no delay, so only the register-to-register paths are timed.
create_clock -name ref -period 2.0 [get_ports clk]
