# Stage-2 words checked by a toggle

## Symptom

The stage-2 decode trusted circuit timing. In the earlier 256-sample converter record at tt, 6 samples had a counter and phase register one period apart, and the shaping slope was 20.8 dB/decade.

## Cause

Ring 2 can make its last edge just before QE1 falls, or run on for up to 250 ps after it, so the counter's ripple and the phase register can see that edge differently.

## Fix

The stage-2 counter is its own three-bit cell (`tdc_counter2`), without the two bits that nothing read. A toggle in the same cell takes counter bit 0 on every falling edge of the buffered phase 0, half a period after the bit has stepped, and DCLK2 samples it with the words as `t2`. It needs no reset, because it copies the counter once a period. A consistent word has c2[0] XOR t2 equal to the phase-0 bit. The decode in `pll_dcf` (mirrored in `model/dcf.py`) adds one count on a mismatch at phase indices 1 and 2, drops one at 17 and 0, and flags any other mismatch. Every register word and toggle value was compared between the RTL and the mirror.

In the two-record converter bench at tt (`signoff sim signoff/pll.toml tdc --corner tt`, 512 samples, schematic) the decode mended 3 samples and flagged 1. The 24-sample sweep of the stage-2 start phase had none of either, with 14 samples whose last ring-2 edge came within 250 ps of QE1 falling.

Two samples of the first record were still a period or more away from the ring's own crossings, and they alone brought the shaping slope to 13.2 dB/decade against 34.4 for the ideal converter at the same frequencies and seeds. In the worse one, ring 2 made its last rising edge 254 ps after QE1 fell, while its headers were turning off. Counter bits 1 and 2 were still at their old values when DCLK2 sampled them 0.82 ns later, and were right at the next sample. Bit 0, and so the toggle check, was right. The check sees only bit 0, so a carry that is late into bits 1 and 2 passes it. This is open. Either the run-on edge must be removed (ring 2 stopped within the window), or the higher bits must settle before DCLK2 whatever the clock edge, or the check must cover them.
