# Converter shaping held down by a white floor

## Symptom

In the converter bench at tt before the counter's clock latch (the run that gave 13.2 dB/decade, two 256-sample records, schematic), setting the one slipped counter word right still left a shaping slope of 24.8 dB/decade. The second record, which had no slipped or flagged word, gave 22.3 dB/decade on its own. The in-band noise was 0.48 ps against 0.116 ps for the ideal converter at the same frequencies and seeds. Below 4 MHz the error spectrum was flat, where the ideal converter's falls by 40 dB/decade.

## Cause

A flat floor is white error referred to TIN, which the converter does not shape. We added white TIN noise to the ideal converter model at eight pairs of seeds and got 30.4, 27.6, 25.6 and 20.9 dB/decade for 1, 1.5, 2 and 3 ps rms, so the records carry about 2.3 ps rms.

Ring 1's low-band period spread 1.28 ps rms over the periods that began 1.5 to 2.5 ns after the DIV edge, and 0.15 ps over those that began later. Each band switch therefore leaves a phase error that depends on where the ring was in its cycle. The converter's tail bias line was ruled out. In a 12-sample converter run, a 3.6 pF MIM capacitor on `nb` cut its kick at each window from 25 mV to 4 mV, and the period spread stayed at 1.7 to 2.1 ps.

The time step sets most of the error. A single ring was switched to the high band for seeded widths of 4 to 6 ns every 10 ns (24 cycles, tt, schematic), and its phase at each reference edge was fitted against the widths. The residue referred to TIN was 5.5 ps rms at the bench's 25 ps maximum step and 1.7 ps at 10 ps. With trtol = 1 at 25 ps it was 2.4 ps. The same ring running free at 25 ps held its period within 0.25 ps rms, so the error arises at the switches.

The run with the counter's clock latch (`signoff sim signoff/pll.toml tdc --corner tt`, two 256-sample records) gave 24.4 dB/decade and an in-band noise of 1.45 ps, with no slipped or flagged word. Its errors were 1.66 and 1.46 LSB rms in the two records against 0.86 for the ideal converter, with single samples up to 6.4 LSB. Those come in threes (for example +3.0, −6.4, +3.6), which is one stage-2 total read 3 to 4 states away from the ring's own crossings and not carried into the next window. Device bypass is not their cause: in a 32-sample run at tt with the latch, the error was 1.09 LSB rms with bypass and 2.07 without it. Where the phase register misreads a held ring is open.

## Fix

None that fits the bench's budget. trtol = 1 took 63 % more time points in a 12-sample converter run (12,797 against 7,839), and a 10 ps step takes 2.5 times as many. Breakpoints every 5 ps for 300 ps after each switch left the ring's residue at 6.7 ps. Either the shaping row is judged from records at a finer step, with the CPU budget to match, or the converter's switches must be made less sensitive to the step. This is open.
