# Acquisition gear peaks by 7 dB at the real latency

## Symptom

The linear analysis in `model/loop.py` gives 7.8 MHz of closed-loop bandwidth and 7.1 dB of peaking for the acquisition gear of the scud-lock architecture (Loop): α = 0.23, ρ = α²/4, IIR k = 6. The gear was meant to give about 8 MHz with about 2 dB. The tracking gear is close to its target: α = 0.07 with ρ = α²/12 and k = 3 gives 2.09 MHz and 0.67 dB, and α = 0.068 gives 2.0 MHz and 0.66 dB.

## Cause

The conversion started by REF(n) measures the TIN pulse that ended at DIV(n−1), half a cycle before that REF edge. Its code takes effect at REF(n+2), and because DIV sits in the middle of the cycle, a code change moves the next DIV edge by half its full effect. Seen from the DIV edges, the open-loop gain carries z⁻³(1 + z⁻¹)/2, about 3.5 cycles of delay, while the gears were sized for a pure two-cycle delay. A pure two-cycle model reproduces the intended figures (7.8 MHz and 2.2 dB at α = 0.23), so the difference is in the timing alone.

The phase-domain loop, which runs the bit-exact logic mirror, follows the linear model with this timing: a 300 ps step in the tracking gear stays within 6 ps of it over 60 cycles.

## Fix

The acquisition gear is α = 0.20, ρ = α²/12, k = 7 (7.4 MHz, 2.0 dB), kept in `model.loop.GEARS` and used by the loop bench. The tracking gear is α = 0.0678, ρ = α²/12, k = 3 (2.0 MHz, 0.66 dB). Other choices at the real latency:

| α | ρ | k | Bandwidth (MHz) | Peaking (dB) |
| --- | --- | --- | --- | --- |
| 0.12 | α²/4 | 6 | 4.1 | 2.0 |
| 0.18 | α²/12 | 6 | 6.4 | 1.9 |
| 0.20 | α²/12 | 7 | 7.4 | 2.0 |
| 0.23 | α²/4 | 6 | 7.8 | 7.1 |

In the time domain the first gear still settles. From 100 ps it ends at 2.9 ps rms over the last 16 of 60 cycles (limit 10 ps), but it overshoots to −59 ps and drives the fine code to its rail at 0.

The gear of α = 0.20, ρ = α²/12 and k = 7 was later replaced: its integral gain left a tail of
5.4 ps over the last 16 of 40 cycles after a 100 ps step before any noise. The acquisition gear is
now α = 0.17, ρ = α²/256 with no pole (6.0 MHz, 0.04 dB), see note "Loop gear schedule and judged
window".

## Runs

`pytest tests/test_loop.py`, where `test_acquisition_gear_peaks_about_2_db` is kept as an expected failure, and `model.loop.bandwidth` for the table above.
