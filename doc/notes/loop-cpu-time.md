# Loop bench over its 60 minutes

## Symptom

The whole-transistor loop bench did not finish inside its 60 minutes in CI. Outside it
(`make lock`) the transient alone took 51 minutes and the whole bench about 62.

## Cause

The deck holds about 1,300 transistors, and the kit cells add their own. At 50 steps a DCO cycle
the maximum step is 6.25 ps, and nearly every step is taken at that maximum, so a run costs about
167 time points a nanosecond. The device evaluation dominates. In a 71 ns held-code run woken
from standby (11,840 points, 3.5 Newton iterations a point, with four other benches running on
the machine) the matrix load took 61 % of the transient time and the factorisation 25 %.

The first bench also ran 60 reference cycles plus its start, about 610 ns.

## Fix

The run is now the wake plus 40 reference cycles after the first code update, about 500 ns, and
the two held-code runs end in the sixth cycle after the wake. We compared ngspice options on the
same 71 ns held-code deck, at tt, on the busy machine:

| Options | Time points | Newton iterations a point | Cost a point | Tank frequency after the divider release |
| --- | --- | --- | --- | --- |
| trap, 6.25 ps, reltol 1e-3, default solver | 11,840 | 3.53 | 46.3 ms | 3.1947480 GHz |
| same with KLU | 11,841 | 3.53 | 34.7 ms | 3.1947481 GHz |
| KLU, 8 ps maximum step | 10,618 | 3.63 | 34.5 ms | 3.1928727 GHz |
| KLU, 6.25 ps, reltol 2e-3 | 11,551 | 3.46 | 36.1 ms | 3.1946906 GHz |

KLU gives the same waveforms at three quarters of the cost, so the bench uses it. A coarser step
saves only a tenth of the points, because the converter's edges then limit the step, and it moves
the tank by 1.9 MHz (six fine units), the trapezoidal rule's frequency error growing with the
step. A looser reltol saves nothing. Each ngspice run also spends about 65 s reading and expanding
the kit's cell library before it starts.

The whole bench at tt (`runs/lock_tt.log`) took 78.0 CPU minutes with other benches running
beside it: the model part, three held-code runs of about 9,950 points each, and the loop run of
83,137 points at 37.6 ms a point and 3.83 Newton iterations a point. That is still over the
bench's 60 minutes. The third held run (about 8 CPU minutes) is made only when the preset leaves
the band that the oscillator bench chose, and the loop run alone is about 52 minutes.

The run on the settled bias filter (`runs/lock_tt.log`, commit 66bfa84) needed no third held run,
because the preset stayed between the two held codes. It took 80,711 points at 47.9 ms a point and
3.81 Newton iterations a point, and the whole bench 75.9 CPU minutes beside four other simulations.
About 1,150 transistors are expanded, 780 of them in the converter, whose ring edges rather than the
6.25 ps maximum set most of the steps. The row stays open in CI with this figure.

Two more options were tried on a held-code run woken from standby (60 ns at tt, commit 66bfa84's
circuits, two runs side by side on an otherwise quiet machine):

| Options | Time points | Analysis time | Tank frequency after the divider release | Second DIV edge |
| --- | --- | --- | --- | --- |
| trap, 6.25 ps, KLU (the bench) | 9,878 | 358 s | 3.2041697 GHz | 44.8305 ns |
| same with device bypass | 9,857 | 327 s | 3.1710250 GHz | 44.9497 ns |
| same with `xtrtol` 7 | 9,710 | 369 s | 3.2041563 GHz | 44.8322 ns |
| same with `xtrtol` 3 | 9,755 | 385 s | 3.2041546 GHz | 44.8304 ns |

Device bypass moved the tank by 33 MHz, so the loop keeps every device evaluated. ngspice lowers
trtol from 7 to 1 for the whole circuit because d_cosim and its bridges are XSPICE devices, but
raising it again saved under 2 % of the points: nearly every step is taken at the 6.25 ps ceiling,
so the step count is the simulated time over that ceiling. The device load is 74 % of the
transient, on a matrix of 7,502 equations for about 1,150 transistors, since the kit's transistor
models carry a resistive body network (rbodymod 1) with internal nodes of its own.

The bench therefore stays at about 80 CPU minutes, most of it the loop run on one core. For one
clean-clone CI run (commit 5573ddc) its time-out was 120 minutes. The bench finished after 86.9
CPU minutes and printed 3.94 ps, but CI took 5,822 s, 97 of its 120 minutes, with the loop bench
on its longest path. That leaves no margin against load, so the time-out is back at 60 minutes and
CI has no figure for the loop's rows. A cheaper loop run needs fewer devices or a coarser ceiling
on the step, and the latter moves the tank (see above).
