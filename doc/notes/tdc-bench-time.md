# Converter bench past its time

## Symptom

The first run of the converter bench with two 256-sample records side by side (`signoff sim signoff/pll.toml tdc --corner tt`) was stopped by signoff at the bench's 45 minutes, before either record had finished. Nothing was printed.

## Cause

A converter run costs about 12 s of CPU a reference cycle at a 25 ps step on this machine while other benches run beside it. A 45 ns transient at tt took 54 s of analysis for 1,897 time points and 8,875 iterations, and the converter as committed before the enable and the toggle took the same. The device load takes three quarters of that time, so the cost follows the number of devices and time points. KLU instead of the default solver saved about 8 % and is used. A record of 262 reference cycles therefore needs about 50 minutes of wall time on its own core, and the bench about 110 CPU minutes for two records, the start-phase sweep, the ring run and the TIN-low run at ss.

## Fix

The bench's `minutes` is 120. The next run took 65 minutes of wall time and printed `cpu_min = 123.8` beside other benches at tt. It cannot meet the plan's 75 CPU minutes and 40 minutes of wall time with two 256-sample records at this cost, so either the budget or the record count must change.
