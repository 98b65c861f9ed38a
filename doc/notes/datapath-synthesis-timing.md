# Datapath timing after synthesis

The three-stage datapath does not yet close 10 ns at the slow Liberty after synthesis.
With the datapath alone behind a stand-in top (`benches/pll_datapath_top.sv`, its controls
in flip-flops written through the register port), `python3 benches/synth.py --top
pll_datapath_top --sources benches/pll_datapath_top.sv rtl/pll_datapath.sv rtl/pll_dcf.sv
rtl/pll_prefix_adder.sv rtl/pll_carry_save.sv` on commit e4e4504 (the RTL is unchanged
since) gave a worst setup slack of −2.38 ns at ss_100C_1v60, 3.72 ns at ff_n40C_1v95, a
worst hold slack of 0.15 and 0.076 ns, and 8,663 cells. These figures come from the
synthesised netlist with ideal clocks and no wires.

## What we found

- abc maps against the typical Liberty and folded a Kogge-Stone adder written at bit level
  back into a ripple of majority cells (about 0.9 ns a bit at ss), and mapped carry and
  select logic onto three- and four-input OR, NOR and XOR cells of 0.8 to 1.4 ns. A `keep` on
  the prefix levels did not stop it. The flow configuration now keeps those cells out of
  synthesis, which moved the worst slack from −3.64 to −2.38 ns.
- Every `+`, `-` and `<` in the datapath came out as a ripple, the poles' halving sums
  included, so each now goes through `pll_prefix_adder`.
- The PI stage is the worst (integrator, code and fine registers, −2.0 to −2.4 ns). Its path
  starts at the coefficient and error registers, fans out through the one-hot shift selects
  into two carry-save rows, a 32-bit prefix sum, the clamp and the thermometer choice.
- The decode stage misses by 0.5 to 0.7 ns. The popcount of the ring phase ends about 4.8 ns
  after REF, and the carry-save rows and the 16-bit prefix sum follow.
- The reset's recovery check misses by 0.26 ns only because `rst_n` drives 318 flip-flops
  unbuffered after synthesis.

## Next steps

- Pre-shift the PI operands by power[3:2] in the stage before and register them per term,
  which takes the coarse select and most of the fan-out off the PI stage. The coefficients
  and `use_poles` would then act from the edge before the update.
- Register the decoded one-hot selects, and take the wrap of the stage-2 phase from a
  faster compare.
