# Stage-2 word with node 0 behind node 1

## Symptom

The loop at tt (`make lock` at commit 157cd85, schematic) settled to 23.0 ps where the run at
66bfa84 had given 6.9 ps. The per-cycle record shows the converter words in lock at 181 ± 2,
except twice in the last 20 cycles, where DOUT ran 184, 176, 183. Each time the proportional path
threw the fine code from 48 to 8 and then to the rail at 64, and the phase took the rest of the
record to come back. The model from the same start stays within 8 ps of zero, so the agreement
was 51 %.

## Cause

Both times the stage-2 phase register read 168, which after the odd nodes are inverted is
`000000010`: node 1 has switched and node 0 has not. That is no state of a running ring. Ring 2
stopped while node 0 was mid-swing, after node 1 had already crossed its own threshold, and node 0
stayed below the thresholds of the sampler, the counter and the toggle. The decode counted ones
and read index 17 of the old count, where the ring stood at index 2 of the next, so the total was
3 states short. One total off by δ gives DOUT errors of δ, −2δ and δ on three samples, which is
the +3, −5, +2 seen. Because the counter and the toggle agree with the register's node 0, the
parity check saw no mismatch.

The same word is in the converter records: 8 and 6 of the 258 samples of the two 256-sample
records at tt (`signoff sim signoff/pll.toml tdc --corner tt`, commit f2bf0df). These were the
unexplained totals 3 to 4 states off in the note "Converter shaping held down by a white floor".

## Fix

The decode reads a register whose node 0 alone lags node 1 (`000000010` or `111111101` after the
inversion) with node 0 switched, before the parity check. At the counter's edge the check then
adds the count that the counter missed, and at the toggle's edge it keeps the counter. The logic
(`pll_dcf`) and its mirror (`model/dcf.py`) do the same, with tests for both edges and for a DOUT
sequence.

Decoded again this way, the two converter records' errors fell from 1.65 and 1.45 LSB rms to 1.07
and 1.03 (largest sample 6.4 to 3.9 LSB). Their in-band noise stayed at 1.45 ps, and the shaping
slope estimated from them fell from 24.4 to 20.8 dB/decade. The removed errors were high-pass, so
they had made the slope look steeper than the white floor under it.
