# Loop logic misses the 10 ns period at the slow corner

The first loop's logic went through the stock OpenROAD flow (`flow/run.sh`, run by `benches/flow.py`) routed with no violation, but far from closing timing. Each corner was timed with its own Liberty alone (ss_100C_1v60 and ff_n40C_1v95) and the 5 % derate. Both rows are setup slack, and hold held at both corners (0.19 ns or more). We measured:

| RTL | Slow corner, worst slack | Fast corner, worst slack |
| --- | --- | --- |
| poles, products and sums written as in the arithmetic, kit full-adder cells | -24.33 ns | -2.92 ns |
| merged sums, kit full-adder cells not used, register port at 1 ns | -15.01 ns | -0.18 ns |

The long paths are chains of carry-propagate adders. From the converter inputs (3 ns after REF) the stage-2 ring decode, the two stage differences, DOUT, the error and the two poles each ended in their own carry chain, and the first run had 28 ns of arrival at the first pole. The second stage ran from the second pole through the two products, the integrator and the clamp to the thermometer, with 30 ns of arrival. The kit's `fa` cell alone takes about 1.1 ns at ss_100C_1v60, and Yosys's product trees on sky130hd were built from it.

What we changed, bit-exact against `model/logic.py` in `tests/test_logic_rtl.py`:
- Both poles are updated on the converter's own edge, one register stage ahead of the integrator and the codes. The latency from a conversion to the codes stays at two REF cycles.
- Each pole is one sum, ((8 - k) y + k t) >>> 3, and the first pole takes DOUT, the error and the set code as separate product terms, so it has one carry chain.
- The proportional and integral paths are summed at 128 times their size, with the two floors replaced by the low bits of the products, so the code needs one carry chain after the products.
- The flow maps adders to gates instead of the kit's full-adder cell (`ADDER_MAP_FILE` left empty).

These gave 9 ns at the slow corner, not the factor of about three in delay that is still missing. The second run also needed 33 minutes of wall time, most of it in detailed routing, against 12.5 minutes for the first, and its router started from 4,746 violations against 1,389 at the same 35 % utilization. Timed after synthesis alone, the converter decode (popcount, phase and the modulo-144 difference) still took about 7 ns after the inputs arrive, and the path from the second pole through the product trees to the fine code took 24 ns. Closing the period needs hand-built carry-save trees with a single prefix adder at the end of each stage, the stage-2 decode as a direct table of p2 and c2, and probably a retimed split with the converter differences registered on their own, which the fixed latency of two cycles does not allow as it stands.
