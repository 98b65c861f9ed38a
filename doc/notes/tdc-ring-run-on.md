# Gated ring runs on after QE1 falls

## Symptom

A 64-sample converter run at tt, after the ring tail mirror went from 18 to 27 units, gave one DOUT sample 72 codes low and the next 36 codes high. The stage-2 total phase of that sample was two periods away from the ring's own node crossings, and the shaping slope fell to 11 dB/decade.

## Cause

QE1 cuts the ring from its rails, but the floating rails still hold charge, so ring 2 kept switching for up to 600 ps after QE1 fell (median 440 ps). DCLK2 landed 600 ps after QE1 fell and sampled a counter that was still rippling.

## Fix

DCLK2 now passes two clkdlybuf4s50 cells and lands about 1 ns after QE1 falls. The run-on itself remains, and its phase is added to the stage-2 word, so it also costs accuracy. Gating each stage at its own inverter, which leaves no shared rail charge, is the way to remove it.
