# Datapath timing after synthesis

The three-stage datapath does not yet close 10 ns at the slow Liberty after synthesis, but
it misses by 0.15 ns now against 2.38 ns before. With the datapath alone behind a stand-in
top (`benches/pll_datapath_top.sv`, its controls in flip-flops written through the register
port), `python3 benches/synth.py --top pll_datapath_top --sources benches/pll_datapath_top.sv
rtl/pll_datapath.sv rtl/pll_dcf.sv rtl/pll_prefix_adder.sv rtl/pll_carry_save.sv` gave:

| Commit  | Setup ss | Hold ss | Setup ff | Hold ff | Cells |
|---------|----------|---------|----------|---------|-------|
| e4e4504 | −2.379   | 0.147   | 3.724    | 0.076   | 8,663 |
| d6c5d7d | −0.147   | 0.147   | 3.724    | 0.076   | 8,751 |

These figures come from the synthesised netlist with ideal clocks and no wires, in ns at
ss_100C_1v60 and ff_n40C_1v95 with the 5 % derate. At d6c5d7d the worst endpoints at ss are
the integrator (−0.147), the fine thermometer (−0.134), the operand copies of x at the end
of the decode stage (+0.077), the integrator's rail flags (+0.136) and the code (+0.337).
The reset's recovery check passes by 0.468 ns.

## What changed

- The coefficient fields and `use_poles` are decoded to one-hot shift selects and
  registered on the edge before an update, in four copies that each drive one byte of the
  shifted words. A new coefficient, gear or `use_poles` therefore acts one edge later than
  before. The mirror keeps the registered fields, and a directed test checks the edge.
- The operand x (pole2 or the error, as `use_poles` picks) is registered beside pole2 and
  the error, one copy a term, so that the PI stage selects a shift of one word and no
  operand fans out to 96 loads.
- The code's clamp is detected on the bits above the code summed for both carries out of
  the code, and the units are summed and decoded to the thermometer for both carries out of
  the fraction, so that only selects follow the low carries.
- The datapath leaves reset through a two-flop synchroniser (asserted with `rst_n`, released
  on the second REF edge after it rises), one copy a block. The datapath therefore stays in
  reset for two edges after `rst_n` rises, and the mirror does the same.
- Latencies are unchanged: acquisition 3, tracking 5, and the converter words keep their
  input delay of 6.1 ns.

## What we found

- abc maps against the typical Liberty and folded a Kogge-Stone adder written at bit level
  back into a ripple of majority cells, and mapped carry and select logic onto slow three-
  and four-input cells. The flow configuration keeps those cells out of synthesis. Keeping
  out the cells with four series inputs as well (a2111o, o41a and their kin) made the worst
  slack worse (−1.19 against −0.93 ns on 4170d00), so they stay allowed.
- abc's result moves by about 0.3 ns with unrelated changes. Six reset copies in place of
  four, which moved the recovery slack to 4.5 ns, gave −0.451 ns on the data paths from the
  same PI logic, so that change was not kept.
- The PI stage's worst path now starts at a select copy, passes the shift select (about
  1.5 ns), two carry-save rows and the prefix sums, and ends in the clamp and the
  integrator's enable, which fans out to 28 flip-flops.

## Open

- The PI stage misses by 0.15 ns at ss, and the target of +0.5 ns is not met. The next steps
  are to register the integrator's enable terms that do not depend on the sum, to duplicate
  the clamp for the integrator and the thermometer, and to pre-shift the operand copies by
  power[3:2] where x is registered.
- The decode stage now ends in the operand copies of x with 0.08 ns to spare.
