# Converter shaping held down by a white floor

## Symptom

In the converter bench at tt before the counter's clock latch (the run that gave 13.2 dB/decade, two 256-sample records, schematic), setting the one slipped counter word right still left a shaping slope of 24.8 dB/decade. The second record, which had no slipped or flagged word, gave 22.3 dB/decade on its own. The in-band noise was 0.48 ps against 0.116 ps for the ideal converter at the same frequencies and seeds. Below 4 MHz the error spectrum was flat, where the ideal converter's falls by 40 dB/decade.

## Cause

A flat floor is white error referred to TIN, which the converter does not shape. We added white TIN noise to the ideal converter model at eight pairs of seeds and got 30.4, 27.6, 25.6 and 20.9 dB/decade for 1, 1.5, 2 and 3 ps rms, so the records carry about 2.3 ps rms.

Ring 1's low-band period spread 1.28 ps rms over the periods that began 1.5 to 2.5 ns after the DIV edge, and 0.15 ps over those that began later. Each band switch therefore leaves a phase error. The converter's tail bias line was ruled out. In a 12-sample converter run, a 3.6 pF MIM capacitor on `nb` cut its kick at each window from 25 mV to 4 mV, and the period spread stayed at 1.7 to 2.1 ps.

The time step sets only part of the error. We switched a single ring to the high band through the pulse generator and its and2_2 control gate, for seeded widths of 4 to 6 ns every 10 ns (single-ring switch test, tt, schematic, 27 cycles with the last 23 fitted). The ring's phase just before each switch-on was read from its 18 node-edge sequences, each extrapolated from its last edge at the low-band period, and the advance per cycle was fitted against the widths. The residue, referred to TIN, was:

| Transient setting | Residue (ps rms) | Time points (relative) |
|---|---|---|
| trap, 25 ps, bypass (bench) | 2.5 to 3.0 | 1 |
| trap, 10 ps, no bypass | 1.7 | 2.4 |
| trap, 5 ps, no bypass | 1.85 | 4.7 |
| trap, 2.5 ps, no bypass | 1.85 | 9.4 |

With seed 11 and 36 fitted cycles the residue was 3.1 ps at 25 ps and 2.1 ps at 5 ps. Held in the low band under the same REF and DIV edges, the ring's advance per cycle spread 0.5 ps at 25 ps, so the error arises at the switches. The earlier figures (5.5 ps at 25 ps) were read from the Fourier angle of the ring-phase track at the REF edges. On these runs that reading gave 3.4 to 4.4 ps and ranked the 10 ps step below the 25 ps one.

About 2 ps of the residue therefore belongs to the circuit and does not shrink with the step. It has two sources:

- The common sources of each stage's high-band pair (hp and hn) float while the band is off. At switch-on they sat anywhere from 1.0 to 1.84 V (hp) and from 0.02 to 0.8 V (hn), depending on the ring's recent history. The phase step at switch-on spread 1.6 ps referred to TIN and followed the summed charge of those nodes (correlation −0.74 and +0.62 at a 10 ps step), and the two sums leave 0.9 ps of it. The step at switch-off spread 0.8 to 1.0 ps.
- TIN is cleared through the REF flip-flop's reset, so its fall after DIV depends on whether REF is still high. Over DIV delays of 4.7 to 5.3 ns the width error moved by 2.8 ps peak to peak (pulse generator alone, 2.5 ps step). REF falls at 5 ns, which is the lock point.

At 25 ps most of the numerical error is in the TIN fall. Its width error against the 2.5 ps run was 1.9 to 2.4 ps rms at 25 ps and 0.3 ps at 10 ps.

The run with the counter's clock latch (`signoff sim signoff/pll.toml tdc --corner tt`, two 256-sample records) gave 24.4 dB/decade and an in-band noise of 1.45 ps, with no slipped or flagged word. Its errors were 1.66 and 1.46 LSB rms in the two records against 0.86 for the ideal converter, with single samples up to 6.4 LSB. Those come in threes (for example +3.0, −6.4, +3.6), which is one stage-2 total read 3 to 4 states away from the ring's own crossings and not carried into the next window. Device bypass is not their cause: in a 32-sample run at tt with the latch, the error was 1.09 LSB rms with bypass and 2.07 without it. They are words whose node 0 lags node 1 when ring 2 stops, now read with node 0 switched (note "Stage-2 word with node 0 behind node 1"); with them decoded so, the same records give 20.8 dB/decade, because their errors were high-pass.

## Fix

No transient setting brings the residue near 1 ps, because the circuit's own part is about 2 ps. At 25 ps, PWL corners every 20 ps for 0.9 ns after each DIV edge cut the width error to 0.5 ps for 37 % more time points, and corners every 40 ps (18 % more) gave 1.9 ps with seed 7 but 3.5 ps with seed 11. Gear (maxord 2) at 20 and 25 ps, trtol = 1, xmu = 0.3, chgtol = 1e-16 and a 20 ps trapezoidal step all gave 2.7 to 4.1 ps. reltol = 1e-4 gave 2.0 ps for 1.9 times the points. Band-control edges sharpened from 210 and 155 ps to 80 and 62 ps (10 to 90 %) left the residue at 3.5 ps with 1 % more points. Device bypass costs accuracy at 10 ps (3.1 against 1.7 ps).

Clearing TIN directly from the DIV flip-flop, with an a31o_1 whose third input is `up_clear_b`, held the width error within ±0.16 ps over the same DIV delays, but the ring's residue stayed at 1.9 to 2.0 ps. Placing the band switches between the high-band pairs and the output keeps hp and hn at their rails, but hp then swings with the output in the high band, and fL rose by 9 % while fH fell by 25 %. The band switch needs internal nodes that sit at a defined level while the band is off, with the ring resized to keep fL and fH. This is open.
