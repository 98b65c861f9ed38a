# Control logic misses the period after synthesis

The new logic top missed timing after synthesis by far, and the worst path named was on the control side. We synthesised the whole top with `python3 benches/synth.py` (the flow's synthesis settings, OpenSTA at ss_100C_1v60 and ff_n40C_1v95 with the 5 % derate) and read the endpoints of the `ref` path group with `report_checks -path_delay max -path_group ref -group_path_count 900 -endpoint_path_count 1` on the same netlist. A control endpoint is any register outside the datapath instance and its output registers.

## What missed

- The worst path (−52.9 ns at ss, −18.8 ns at ff) is the recovery check of `rst_n`. The port drives the reset pin of about 2,250 flip-flops on one unbuffered net, so its slew is about 40 ns. No logic is on that path. Synthesis alone builds no buffer tree on the reset, so this figure says nothing about the logic.
- The register-to-register control paths missed by 2.9 ns at ss. The six dividers ran side by side, each with a 52-to-1 multiplexer choosing the next numerator bit ahead of a 37-bit compare and subtract. The four normalisers formed a magnitude, a priority code and a shifted subtract in one cycle. The phase decisions (the band choice, the converter-gain check, the realignment loop) came from wide compares and fanned out to the enables of most of the calibration's registers.
- The synthesis maps against the typical Liberty with a 10 ns target, so any 35-bit sum comes out near 9 to 10 ns at ss whatever the RTL says. A cycle with one wide sum and nothing else is already close to the period at ss.

## What we changed

- Three divider lanes share the denominator and take the six quotients in two passes: the preset and both acquisition gears, then the band step and both tracking gears. A lane is one 54-bit register with the remainder above the numerator bits still to come, so the bit select is gone. The gear products (times 1365) are built by shift and add while the oscillator gain is measured.
- One normaliser takes the four coefficients in turn, in sign and magnitude, where a term is the leading one or the next power up and the new magnitude is a masked bit clear or a masked negation.
- The realignment starts at the first pass's turn, while the second pass and the normaliser run. Its offset comes from a six-step restoring division instead of a subtraction loop of up to 32 cycles.
- The converter normalisation keeps the total and the high-less-low difference, so its check compares registers with constants. The sequencer's wake refresh does the same.
- The band choice compares the two drifts through their signs and one sum or difference.

Calibration outputs, the register map and the wake timeline are unchanged. In the cold-lock test (`tests/test_pll_logic.py`, noiseless plant) the calibration now ends at edge 495 instead of 499 and lock comes at edge 593 instead of 597. The realignment takes a fixed seven edges for its offset instead of one more than the offset, and the calibration then waits for the normaliser when the realignment is shorter than the second pass.

## Result

| Commit | Cells | Whole top, ss | Whole top, ff | Control, ss | Control, ff | Datapath, ss | Datapath, ff |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 52aba97 | 26,997 | −52.91 ns | −18.76 ns | −2.86 ns | +5.87 ns | −2.77 ns | +3.72 ns |
| 88d2298 | 20,360 | −42.60 ns | −14.26 ns | −1.89 ns | +5.94 ns | −2.79 ns | +3.72 ns |

The whole-top figures are the reset recovery check in both rows. Hold holds at both corners (0.15 ns at ss, 0.08 ns at ff). The figures are from synthesis alone, without placement.

## Still open

- 342 control endpoints still miss at ss. 260 of them start at the band search's drifts (`drift_low`, `drift_high`) and end at registers that the decision in the search's choosing phase enables, down to −1.9 ns. Registering the compares a cycle ahead closes this, but the extra edge shifts the rest of calibration against the plant's noise, and in the `highest_band` case of `tests/test_calibration.py` the realigned DIV edge then lands 213 ps from the lock point against the 176 ps allowed (165 ps today). That margin needs its own look before the cycle can be spent.
- The lane's 37-bit subtract and select (70 endpoints, down to −1.2 ns), the gear product's shift and add behind its gear select (11 endpoints) and the drift's final subtraction (−0.3 ns) are single wide sums. They need splitting over two cycles with the carry registered, or a synthesis target nearer the slow corner.
- The reset recovery needs a buffer tree from the flow, or a reset synchroniser with its own tree, before that check means anything.
