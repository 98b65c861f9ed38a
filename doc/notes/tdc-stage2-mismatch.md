# Stage-2 gain error under device mismatch

## Symptom

The converter's mismatch bench (`tdc_match`, tt, TIN forced high, 4 ns REF period, eleven QE1 windows a sample) gave a stage-2 gain error of 0.34, 1.07 and 0.20 % in its first three fixed-seed samples, against the specification's 0.5 %. Without mismatch the same bench gave 0.03 %.

## Cause

The bench compares whole periods of ring 2 with those of ring 1 inside the windows, so it reads how much faster ring 2 runs than ring 1. With the rings drawn alike, that is the mismatch of the two rings' fH. Ring 2 also runs about 3 % slow in its first period after QE1 rises (758 ps against 736 ps at tt), so only periods that start 0.4 ns or more after QE1 rises are counted. Moving that point from 350 to 550 ps moves the figure without mismatch between 0.01 and 0.33 %, which is the bench's own uncertainty.

The ring drive devices are small (L = 0.18 um, W = 0.63 to 3 um), so each carries a threshold spread of about 10 mV. Giving the tail mirror four times its area (m = 54, L = 1 um) moved the second sample only from 1.07 to 1.00 %, so the stage devices, not the tail, set the spread.

## Fix

None yet. Halving the spread needs about four times the device area in every stage. At the same length that is four times the ring current, and at twice the length the ring no longer reaches fH, so the rings must be redrawn together with the converter's power budget. The row stands unmet until then.

## Redesigned rings

Without mismatch the redesigned rings (one inverter a stage, the band set at a shared foot) give 0.53 % in the same bench, ring 2 fast (`signoff sim signoff/pll.toml tdc_match --corner tt --samples 0`, schematic), where the previous cell gave 0.10 % in a run of the same kind. The row therefore misses its 0.5 % before any mismatch. The rings' load matching in the converter (the capacitors on ring 1's nodes for the phase register, and ring 2's clock load for the QE flip-flops) dates from the previous cell and has not been checked with the new one, which is the next step.
