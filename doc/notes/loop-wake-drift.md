# Loop woken from standby did not lock: the DCO slows after the wake

## Symptom

A `make lock` run at tt (schematic), made from a snapshot of the working tree, woke the IP from its standby operating
point, placed REF for an initial error of 99.3 ps, and ran 40 cycles after the first code update.
It did not lock: `phase_error_ps` was 189.9 over the last 16 cycles, where the phase-domain model
from the same start gives 5.0. The fine code left its preset of 31.9 units at the first update
and from cycle 26 sat at 0 units in most cycles, and DIV still drifted later, from 4.926 ns after
REF at cycle 9 to 5.001 ns at cycle 49. The converter read its set code (183 codes) within three
codes in every cycle, and its words put the lock point at 4.8043 ns, 0.2 ps from the value the
bench derived from the converter's ring frequencies and the measured TIN offset.

## Cause

The DCO slows for hundreds of nanoseconds after the wake. The held-code runs of the same bench
show the tank falling by about 0.11 MHz a nanosecond between 28 and 60 ns (band 15 at 31.9
units: 3.2021, 3.2012, 3.2003 and 3.1994 GHz in successive 8 ns windows). In the loop run the
DCO at about 2 units held DIV still at 450 ns, so the band had fallen by about 9 MHz since the
held run measured it, close to the half of the fine range (about 10 MHz) that lies above the
preset. The integrator is frozen while the code sits at its rail, so the loop could only hold the
phase error where the drift left it. The model has no drift, so `agreement_pct` (206.9) measures
the drift and not the model.

## Fix

The oscillator's bias filter was changed to 5 kOhm and 2 pF with a bypass for about 30 ns after
the wake (`dco-bias-filter-wake.md`), after which a 600 ns held-code wake moved 28 to 32 kHz over
its last 500 ns (`make drift`, `runs/dco_drift_tt.log`), a tenth of a fine step. The loop run was
then repeated at commit 9cc1b14 (`runs/lock_tt.log`) and locked: from 93.6 ps the error settled
within 16 cycles of the first code update, to about 14 ps with 3.5 ps rms about it. That run
misses the 10 ps row by its steady offset, which the proportional path holds because the loop
settled about 5 fine units (1.6 MHz) from the preset of the held runs, and the acquisition gear's
small integral gain has not removed that by the 40th cycle.

The steady offset comes from the oscillator and not from the loop. At the wake the bias
filter still held the tail gate about 5 mV low 40 to 50 ns after en rose, so the held runs, which
measure the preset at 40 to 57 ns, read the band about 1.7 MHz above its settled frequency, and the
frequency kept falling until about 90 ns (see the note on the filter's settling after a wake). The
filter now settles within 100 kHz from 40 ns on at tt, ss and ff. The loop run on the new filter
(`make lock` at commit 66bfa84, `runs/lock_tt.log`) put the preset at fine code 44.05 of band 13,
where the held run read 3.20000 GHz, and the loop then needed no steady offset: 6.88 ps over the
last 16 cycles, with the model within 14.95 % of the step.

The proportional path still swings the code by 10 to 30 units from cycle to cycle, because the
acquisition gear turns one converter code into about 17 fine units and the shaped converter noise
spans several codes.
