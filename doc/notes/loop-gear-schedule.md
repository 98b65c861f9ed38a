# Loop gear schedule and judged window

## Symptom

The acquisition gear as first built (α = 0.20, ρ = α²/12, IIR k = 7) leaves an integrator tail of
5.4 ps rms over the last 16 of 40 cycles after the loop bench's 100 ps step before any noise, and
the settled error of the whole-transistor loop came out as a different draw in every run (3.94,
6.88, 11.85 and 22.98 ps). The plan's gear (α ≈ 0.17, ρ = α²/256, no pole) leaves 0.35 ps over the
same window. The RTL's pole update y + ((t − y) k >> 3) had a 3-bit k, so it could not pass the
error through.

## Cause

In the gear without a pole a converter word one LSB off moves the fine code by about 15 units at
α = 0.17. The band nearest code 32 puts the preset anywhere within half a coarse step of 32, 15.5
to 48.5 at tt (from band 13 at 44.3 and band 14 at 11.2), and from the low end the 100 ps step
drives the code onto its rail at 0, where the proportional correction is cut and the
integrator freezes. The acquisition gear alone, over 32 cycles after the first update, then kept
92 to 100 of 100 seeded start phases under 8 ps.

## Fix

The pole coefficient is 4 bits wide and k = 8 passes the input through, in the RTL and its mirror.
The loop bench runs the acquisition gear (α = 0.17, ρ = α²/256, k = 8: 6.0 MHz, 0.04 dB) from the
wake, and the co-simulation shell switches to a settling set (α = 0.10, ρ = α²/12, k = 8:
2.6 MHz, 0.6 dB) at REF edge 16, six edges after the first code update. The run ends 32 cycles
after the first update, and the lock point is read from the last 24 converter words. The
noise-free error of the linear loop over the last 16 cycles is 1.2 ps rms.

Seeded runs of the phase-domain model at the bench's start (100 ps, woken as the bench wakes, the
blocks of the loop record at commit 200b289, 100 seeds each, rms over the last 16 cycles read as
the bench reads it) gave, per preset of 44.3, 15.5 and 48.5 fine codes:

| Schedule | Window after the first update | Ideal converter, under 8 ps | Measured word error, under 8 ps | Worst (ps) |
| --- | --- | --- | --- | --- |
| acquisition, then settling set at edge 16 | 32 | 100, 100, 100 | 100, 100, 100 | 5.9 |
| the same | 28 | 100, 95, 100 | 100, 90, 99 | 12.5 |
| acquisition alone | 32 | 100, 95, 97 | 100, 92, 97 | 11.0 |
| acquisition, then tracking gear at edge 16 | 32 | 49, 65, 52 | 47, 54, 53 | 23.1 |
| the same | 40 | 92, 93, 96 | 91, 89, 88 | 12.5 |

The measured word error is the converter bench's reading of a 16-sample record on the converter
before its band control moved to the gates: 2.3 ps rms white referred to TIN and 0.19 LSB rms of
first-order error, no slips. With 25 ps of white error, the figure that the design review worked
with, the chosen schedule keeps 93 to 96 of 100, and it keeps all 100 up to 10 ps. The runs are
`tests/test_loop_seeded.py`, and the loop bench prints the same share from its own start as
`model_share_under_8ps`.

The plan's window of 28 cycles after the first update does not hold at the low end of the preset
range, so the run keeps 32, about 6,900 more time points than 28 would take.
