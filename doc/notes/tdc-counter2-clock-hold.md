# Stage-2 carry late behind a parked node 0

## Symptom

In the two-record converter bench at tt (`signoff sim signoff/pll.toml tdc --corner tt`, 512 samples, schematic), one sample of the first record read the stage-2 counter as 6 where the ring's own crossings gave 0. Bit 0 and the toggle were right, so the decode saw a consistent word and the total was two ring periods short. The next sample was right again.

## Cause

Ring 2's node 0 had been low and crept up to 1.04 V after QE1 fell, where it parked until the next window. Held nodes often park there, because a node that is rising when its header turns off stops close to that level (at 19 DCLK2 edges of that record node 0 sat between 1.0 and 1.1 V).

The Schmitt trigger that buffers node 0 switches very slowly from such a level. We drove node 0 through 20 kΩ to a parked level in a standalone run of the Schmitt trigger, its driver and the stage-2 counter at tt (schematic, 2 ps step), with DCLK2 1.2 ns after the ramp began. The Schmitt output first moved at a parked level of 1.23 V and then took 1.0 ns to cross mid-supply. At 1.30 V it still took 0.53 ns, and the counter's bit 0 and bit 1 followed it by 0.19 and 0.13 ns more. For parked levels of 1.31 to 1.34 V, DCLK2 caught the phase register after the edge and the counter before it. At 1.35 and 1.36 V, bit 0 had stepped and the carry into bit 1 had not, which is the failure seen in the record. A hysteretic buffer cannot bound its delay when its input parks at its threshold, so no DCLK2 delay can wait out every case.

## Fix

The counter now takes ring 2's clock through a latch of its own (`tdc_counter2`, section CLOCK HOLD), which is transparent from QE1 rising until the first delay stage of the DCLK2 chain has passed QE1's fall. It closes 537 ps after QE1 falls and DCLK2 follows at 1.12 ns, in a 12-sample converter run at tt. A level caught mid-swing is resolved by the latch's keeper, so bit 0, the carry into bits 1 and 2 and the toggle always see one full edge. The 0.58 ns left before DCLK2 covers the 3-bit ripple, which took 0.32 ns from the clock to bit 1 in the standalone run.

The phase register still reads node 0 at DCLK2. When node 0 crosses the Schmitt threshold after the latch has closed, the counter and toggle are one edge behind the register, and the decode adds one count at phase indices 1 and 2, as before. In the standalone run with the latch (close 0.52 ns before DCLK2), every parked level from 1.20 to 1.41 V gave a counter word of one edge, either matching the register or one behind it with the mismatch that the decode mends. The 12-sample converter run had one such mismatch at index 2 and no flagged sample.

The first 16-sample run of the converter bench with the latch (`TDC_SAMPLES=16`, tt, schematic) flagged three record samples at phase index 10 and one sweep sample at index 3. The Schmitt trigger switches about 0.35 V away from mid-supply, so node 0 can stop between the two thresholds while the ring runs on past it by two or three states. At index 3 the counter and toggle were one rising edge behind the register, which the ring's own crossings confirmed (a step of 18 states against them). At index 10 the toggle had missed the falling edge of node 0, which the counter does not count, so its count was right. The decode (`pll_dcf` and its mirror in `model/dcf.py`) therefore adds one count on a mismatch at indices 1 to 3, drops one at 17 and 0 as before, and keeps the count unflagged at indices 10 to 12. With that decode, the same run had no sample a period away from the ring's crossings and none flagged.

The latch adds two inverter delays to the counter's clock, which moves nothing that DCLK2 samples. The NAND gate that closes it, however, loads the first delay stage of the DCLK2 chain. In the two-record bench run at tt the stage-2 words settled 6.01 ns after REF in the TIN-low run at ss, against 5.95 ns before. Driving the gate from a delay stage of its own, beside the DCLK2 chain, would restore the old timing.

The same run had one sample at tt whose phase-register bit 0 changed 7.3 ns after REF, long after DCLK2, while every other word bit had settled by 4.03 ns. Bit 0 of the phase register reads the Schmitt output, which we take to have been mid-swing at DCLK2 there, and the register's dynamic nodes have no regeneration. The decode still gave that sample a total within half a period of the ring's crossings. A regenerating register for phase 0 is open.
