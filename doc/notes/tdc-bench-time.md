# Converter bench past its time

## Symptom

The first run of the converter bench with two 256-sample records side by side (`signoff sim signoff/pll.toml tdc --corner tt`) was stopped by signoff at the bench's 45 minutes, before either record had finished. Nothing was printed.

## Cause

A converter run costs about 12 s of CPU a reference cycle at a 25 ps step on this machine while other benches run beside it. A 45 ns transient at tt took 54 s of analysis for 1,897 time points and 8,875 iterations, and the converter as committed before the enable and the toggle took the same. The device load takes three quarters of that time, so the cost follows the number of devices and time points. KLU instead of the default solver saved about 8 % and is used. A record of 262 reference cycles therefore needs about 50 minutes of wall time on its own core, and the bench about 110 CPU minutes for two records, the start-phase sweep, the ring run and the TIN-low run at ss.

## Fix

The bench's `minutes` is 120. The next run took 65 minutes of wall time and printed `cpu_min = 123.8` beside other benches at tt. It cannot meet the plan's 75 CPU minutes and 40 minutes of wall time with two 256-sample records at this cost, so either the budget or the record count must change.

Later, `.options bypass=1` was added to the converter decks. Devices whose terminals have not moved since the last iteration are then not evaluated again, which covers most of ring 2 between windows, the registers and the pulse flip-flops. A 14-cycle run at tt took 133 s of analysis against 165 s without it, with the same time points (6,126). The start-phase sweep was cut from 24 to 16 samples, since its window-end cases (10 in the run below) are few against the 171 of the two records. Neither a 30 ps maximum step (8 % less time with bypass, in a 12-sample run) nor relaxed tolerances paid for their loss of accuracy.

The run with these changes (`signoff sim signoff/pll.toml tdc --corner tt`, while other benches of the project used the machine's remaining cores) printed `cpu_min = 104.4` and took 49.5 minutes of wall time. That is still above the plan's 75 CPU minutes and 40 minutes of wall time. Each record is 262 reference cycles on its own core, and its time cannot be shortened without a shorter record, a coarser step or fewer devices, so the budget is open. The bench keeps `minutes = 120`, twice the wall time that a full CI run should take.

With 30 warm-up cycles and breakpoints every 20 ps from 0.4 to 0.9 ns after each DIV edge, the bench on the redesigned converter (`signoff sim signoff/pll.toml tdc --corner tt`, while other benches of the project used the machine's remaining cores) printed `cpu_min = 94.2` and took 45.6 minutes of wall time, within the plan's 150 CPU minutes and 75 minutes of wall time. Its `minutes` is 60. The start-phase sweep keeps 3 warm-up cycles, since the decode events that it counts do not move with the drift after the wake. The nominal mismatch bench took 50 s, and its `minutes` is 5.
