# Converter bench time step

## Symptom

To shorten the converter bench we tried a 30 ps maximum step (23 steps a cycle at fH). DOUT became noisy by several codes and 3 samples showed stage-2 disagreements that were absent at 20 ps.

## Cause

At that step the held ring-2 levels and the point where QE1 freezes the ring are resolved too coarsely, so the gated ring's phase no longer follows stage 1.

## Fix

The bench keeps a 20 ps maximum step (50 steps a cycle at 1 GHz). Relaxed tolerances (abstol 1e-9, vntol 1e-4, reltol 2e-3) gave no speed-up, so the defaults stay.
