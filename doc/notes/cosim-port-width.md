# Co-simulation hangs on output ports wider than 32 bits

The first co-simulation deck (`tests/cases/pll_logic_cosim.cir`) never finished: ngspice sat at full load inside `step()` of the Icarus shim (`ivlng.so`), and even 12 ns of simulated time did not complete. The logic itself ran normally in plain Icarus.

We cut the problem down to a counter with a single output port. It ran with 32, 40, 48, 64 and 75 output bits and hung with 33 and 65 bits. A fixed 75-bit pattern hung or ran depending on which bits were set. The shim source in the ngspice repository (`src/xspice/verilog/vpi.c`) records each port as a single `t_vpi_vecval`, that is one 32-bit aval/bval word, so a port wider than 32 bits is not carried correctly. The Verilator route (`ngspice vlnggen`) did not build either, because its shim does not handle ports wider than 64 bits.

The fix is in `rtl/pll_logic_cosim.sv`. The 75-bit output word is split into three ports of 32, 32 and 11 bits, declared in order. The shim places ports one after the other, so ngspice still sees one output list of 75 nodes, most significant bit first. The 20-bit input stays a single port. `tests/test_logic_cosim.py` then ran in 2.6 s and matched the Python model on every checked edge.
