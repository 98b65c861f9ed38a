# Standby current at ff from dynamic nodes

In standby the logic holds `dco_en` and `tdc_en` low and `div_hold` high. The oscillator tail, the CML divider's tails and clock bias, the four CML-to-CMOS buffers and the DCO buffer are then cut by their `en` ports, and their outputs rest at a rail (the four phases and the divider clock high, DIV low). The bias stays on.

The `standby` bench solves the operating point of the whole IP in that state. At tt and ss nearly all of the current is the bias on `vdd_dco`:

| Corner | vdd_dco, uA | vdd, uA |
| --- | --- | --- |
| tt | 262.2 | 0.03 |
| ss | 267.1 | 0.19 |
| ff | 261.0 | 244.7 |

These are `signoff sim signoff/pll.toml standby` at each corner after the fix below, from the schematic.

Symptom: before the fix, at ff (-40 C, 1.89 V) `vdd` drew 267.5 uA. Splitting `vdd` by block in a copy of the deck gave 245.5 uA in the converter and 22.8 uA in div32, and under 3 nA in each block with an `en` port.

Cause in div32: the clock stops high, so the first TSPC stage and the first retiming flip-flop hold their evaluate node `y` with both its precharge and its evaluate path off. The operating point leaves it where the leakage balances, about 1.16 V. That half-on gate drives the output pull-up against the clocked pull-down, which conducts. A real part reaches the same state after the leakage has had time to act, so this is a standby current and not an artefact of the solver.

Fix: a pull-up on each such `y` node, gated by the inverse of the retimed reset, holds `y` at the supply during hold. While the divider runs with hold low it is off and adds only a drain junction to `y`. The first retiming flip-flop evaluates once while reset is still high (at the hold release), so its pull-up is a weak pfet (0.42 by 2 um). The same split deck at ff then gave 0.5 nA in div32. The converter's 245 uA remains, and the bench still prints it in `standby_vdd_ua` at ff.

The converter's share at ff comes from the TSPC stages of its two counters and its phase register. With the ring clocks stopped, the stage-1 counter's outputs sat at 1.16 V and its register's held nodes at 1.12 V, and the stage-2 counter's outputs and the phase register's evaluate nodes at 1.10 to 1.16 V (standby bench at ff, schematic, run on a converter whose ring had its band switch at the foot, with the same counters and register). These are dynamic nodes that leakage sets. The standby bench's three operating points agreed on them at tt, ss and ff in that run, so the IP keeps one operating point, but they are not at a rail. Holding them needs a standby input on `tdc_counter2` and `tdc_sampler`, whose ports the converter bench's ring-only deck also uses.
