# Preset band too slow in the whole IP

## Symptom

The first `make lock` run with the held-code sign check stopped before the loop run. The
oscillator bench had put 3.2 GHz at band 14 and fine code 29.04 (316 kHz a unit). In the whole IP,
woken from standby, band 14 ran at 3.21331 GHz with 21.05 fine units on and 3.20801 GHz with
37.05, so 3.2 GHz needed fine code 61.25, beyond the 60 that the bench allows. Both held runs
also showed the tank still slowing when they ended, by about 0.11 MHz a nanosecond between 28
and 60 ns (3.2155, 3.2146, 3.2136 and 3.2128 GHz in successive 8 ns windows at 21 units).

## Cause

Not settled. The held runs measure the tank between the divider's release, 40 ns after the wake,
and the end of the sixth cycle, while the oscillator's own bench measures a settled tank. The
drift that is still running at that time accounts for part of the 10.6 MHz, and the rest comes
from the loads and supplies that differ between the two benches (the package branches, the
decoupling, the converter and the logic on the same rails). No run has separated the two yet.

## Fix

When the held runs put the preset outside fine codes 12 to 52, the bench moved the band by the
oscillator bench's band step and made a third held run at the new band and code, which gave
the preset's frequency and DIV delay directly.

That window could not be kept. The band nearest code 32 leaves the code within half a coarse step
of 32, 15 to 49 at tt, so the bench now keeps the band whose code for 3.2 GHz is nearest 32 and
makes the third held run only when the held runs put the preset outside their two codes. The gear
schedule is chosen with the model at both ends of that range (note "Loop gear schedule and judged
window").
