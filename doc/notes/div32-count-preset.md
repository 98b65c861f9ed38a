# div32: count loaded during hold

The ripple counter counts down, since each stage toggles on the rising edge of the one before, and DIV rises where it wraps from 0 to 31. A state s at the release therefore puts the first DIV edge s + 1 active clock edges after the reset falls. Stages 2 to 5 load the inverse of `trim1` to `trim4` during hold, and a low `trim0` routes the release through one more retiming flip-flop. Count k then puts the first DIV edge k DCO cycles before that of count 0, and count 31 gives the release of the divider before the count existed.

| Count | State of stages 5 to 2 | Release | First DIV edge after reset falls |
| --- | --- | --- | --- |
| 0 | 1111 | three edges | 32nd active edge, one edge later |
| k | inverse of k's bits 4 to 1 | three edges for even k, two for odd | 32 - k cycles after count 0's reference |
| 31 | 0000 | two edges | first active edge |

## Bit 0

The first stage cannot load a 1. During hold the clock runs, and its evaluate node is precharged in every low phase. Holding q1 high would mean pulling that node low at every rising edge, while the clocked output pull-down already pulls q1 low, so q1 would dip at each edge and clock stage 2. Avoiding the dip takes a device in series with the precharge or the output stack, or one that fights them, and each slows the stage that must toggle at 4 GHz at ss. q1 is therefore only ever cleared, as before, and `trim0` selects between the second retiming flip-flop's input from `sync1` and from one more flip-flop behind it. Both paths take `held` through `sync1` alone, so they decide on the same clock edge and differ by exactly one cycle.

## Stages whose clock is high during hold

A stage's clock during hold is the previous stage's loaded value. Where it is low the output floats and a tristate pair sets it. Where it is high the output stage drives from y, and x floats, so `div32_stage_held` also sets y to the trim bit and holds x low. Two designs of these devices failed before the one built.

Symptom 1: in the first design the pull-down of y ran through the evaluate pair's clocked device. The preset run of the div32 bench at tt gave `preset_error_cycles` 0.058, and the DIV edge came 168.0 ps after its clock edge at count 0 but 150.9 ps at count 31. Cause: a low trim bit turns on the device next to y1, so the count loaded y1 and slowed the evaluate pair by about 6 ps a stage. Fix: the pull-down got a clocked device of its own.

Symptom 2: the DIV edge was then the same at every count, but the ripple from the launching clock edge to DIV took 762 ps against 716 ps in the divider without a count. Cause: the two new clocked devices of each stage loaded q2 to q4, and stages 3 and 4 each took 16 ps longer. Fix: those devices are gated instead by `clk_held`, the inverse of the previous stage's trim bit, which is the level that the clock takes during hold and is static. The ripple is now 736 ps. While the hold is first asserted and the previous stage has not yet loaded, a pull-down of x or y can briefly meet the precharge or the input stage, and it stops when that stage settles.

The ripple figures come from a deck with the div32 bench's stand-in at 3.2 GHz (0.439 V amplitude, 1.137 V common mode), run in signoff's tt header and ngspice settings and recording q1 to q5. The two failed designs were never committed, and symptom 1 is from `signoff sim signoff/pll.toml div32 --corner tt` on the first of them.

## Results

`signoff sim signoff/pll.toml div32 --corner tt` (then ss and ff) at commit 97c8c36, schematic:

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| preset_error_cycles | -0.010 | -0.034 | -0.007 |
| first DIV edge after the release, count 0, cycles | 36.75 | 37.72 | 36.12 |
| toggle_max_ghz | 6.0 | 4.75 | 8.0 |
| release_edge_ps (count 31), before the count existed | 113.8, 93.2 | 83.5, 52.6 | 253.9, 240.0 |
| power_mw, before the count existed | 1.376, 1.318 | 1.221, 1.164 | 1.542, 1.480 |
| cpu_min, before the count existed | 4.92, 4.01 | 3.91, 3.25 | 5.94, 4.80 |

The "before" figures are the clean-clone CI run of 8a8d938 (runs/ci). Counts 1 to 16 agree with count 0 to within 0.01 cycles at every corner. Count 31 is the one off, 2 to 11 ps late, because its first DIV edge comes on the first active edge, while the first stage still starts from its reset. The added power was not split among the new devices.

`signoff sim signoff/pll.toml standby --corner tt` at the same commit gave 0 of 560 state nodes differing and 0.038 uA from `vdd`. That bench holds the count at 0. The divider alone was also solved in hold with its clock stopped high at each of the 32 counts, at tt, ss and ff in signoff's corner headers, from every node high, every node low and no nodeset. The three solutions agreed at every node, no x, y or output node lay between the rails, and the divider drew at most 29 nA (ss).

The loop and standby benches tie the trim bits to `vss` until the logic's `div_trim` drives them. With count 0 the first DIV edge after a release comes 31 DCO cycles after the edge of the divider without a count, so the loop bench's first cycles after the release will differ from its last run. That bench was not run.
