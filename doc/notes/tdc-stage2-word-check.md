# Stage-2 words checked by a toggle

## Symptom

The stage-2 decode trusted circuit timing. In the earlier 256-sample converter record at tt, 6 samples had a counter and phase register one period apart, and the shaping slope was 20.8 dB/decade.

## Cause

Ring 2 can make its last edge just before QE1 falls, or run on for up to 250 ps after it, so the counter's ripple and the phase register can see that edge differently.

## Fix

The stage-2 counter is its own three-bit cell (`tdc_counter2`), without the two bits that nothing read. A toggle in the same cell takes counter bit 0 on every falling edge of the buffered phase 0, half a period after the bit has stepped, and DCLK2 samples it with the words as `t2`. It needs no reset, because it copies the counter once a period. A consistent word has c2[0] XOR t2 equal to the phase-0 bit. The decode in `pll_dcf` (mirrored in `model/dcf.py`) added one count on a mismatch at phase indices 1 and 2, dropped one at 17 and 0, and flagged any other mismatch. Every register word and toggle value was compared between the RTL and the mirror.

In the two-record converter bench at tt (`signoff sim signoff/pll.toml tdc --corner tt`, 512 samples, schematic) the decode mended 3 samples and flagged 1. The 24-sample sweep of the stage-2 start phase had none of either, with 14 samples whose last ring-2 edge came within 250 ps of QE1 falling.

Two samples of the first record were still a period or more away from the ring's own crossings, and they brought the shaping slope to 13.2 dB/decade against 34.4 for the ideal converter at the same frequencies and seeds. In the worse one, ring 2 made its last rising edge 254 ps after QE1 fell, while its headers were turning off. Counter bits 1 and 2 were still at their old values when DCLK2 sampled them 0.82 ns later, and were right at the next sample. Bit 0, and so the toggle check, was right. The check sees only bit 0, so a carry that is late into bits 1 and 2 passes it.

The late carry came from node 0 parking at the Schmitt trigger's threshold, where the trigger takes up to a nanosecond to switch (see the note on the stage-2 carry late behind a parked node 0). The counter and toggle now take their clock through a latch that closes 0.54 ns after QE1 falls, so they always hold one settled edge by DCLK2. The register still reads node 0 at DCLK2, and the decode now adds one count at indices 1 to 3, drops one at 17 and 0, and keeps the count at 10 to 12, where only the toggle can be late.

In the converter bench at tt with the latch and this decode (`signoff sim signoff/pll.toml tdc --corner tt`, 512 samples, schematic), no sample was flagged and none was a period or more away from the ring's crossings. The decode mended 37 samples of the records and one of the 16-sample sweep. The shaping slope was 24.4 dB/decade against 35.7 ± 2.1 for the ideal converter, which the note on the white floor of the converter's shaping explains.
