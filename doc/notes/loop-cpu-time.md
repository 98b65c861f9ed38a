# Loop bench over its 60 minutes

## Symptom

The whole-transistor loop bench did not finish inside its 60 minutes in CI. Outside it
(`make lock`) the transient alone took 51 minutes and the whole bench about 62.

## Cause

The deck holds 1,272 transistors, kit cells counted by their devices:

| Part | Transistors |
| --- | --- |
| oscillator (core, coarse bank, fine bank with its 64 kit inverters, drivers) | 333 |
| converter (pulse, two rings, two counters, QE generator, phase register) | 753 |
| div32 and the DCO buffer | 103 |
| CML divide by 2 and four CML-to-CMOS buffers (with their kit resistors and capacitors) | 69 |
| bias | 14 |

The run is 60 reference cycles plus the start, about 610 ns. At 50 steps a DCO cycle the maximum
step is 6.25 ps, so it takes at least 98,000 time points. Measured step costs with one ngspice
thread:

| Run | Time points | Newton iterations a point | Cost a point |
| --- | --- | --- | --- |
| held codes, 50 ns, first slimmed converter, machine lightly loaded | 10,055 | 3.8 | 38.7 ms |
| held codes, first 8 ns, same netlist, quieter machine | 1,613 | 3.8 | 21.4 ms |
| held codes from the DC state with `uic`, 14 ns, final netlist, with CI running beside it | 2,282 | | 56 ms |
| held codes from the DC state with `uic`, 50 ns, final netlist (`make lock`), CI beside it | 8,066 | 3.8 | 26.7 ms |
| the whole loop with the logic, 610 ns (`make lock`), CI beside it for most of the run | 103,039 | 3.9 | 29.6 ms |

The device evaluation dominates (the matrix load took about 70 % of the transient time), and the
cost a point doubles when the machine is busy. The run therefore needs 35 to 90 minutes, and about
60 in CI, where the converter bench and the flow run beside it.

## Fix

Not closed yet. The converter went from 1,314 to 753 transistors and the bench from a 5 ps to a
6.25 ps step. What is left: fewer converter devices (its registers and QE generator), and ngspice
options that cut the Newton iterations without moving the oscillator's frequency. `make lock` runs the bench outside
the time limit.
