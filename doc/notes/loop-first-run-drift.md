# First whole-transistor loop run did not lock

## Symptom

The first `make lock` run at tt finished its 60 reference cycles (103,039 time points, 3.9 Newton
iterations a point, 3,048 s of transient with CI running beside it) but did not lock. The first
DIV edge landed 5.60 ns after REF, about 0.6 ns later than the held-code run had predicted. The
loop drove the fine code to its rail at 0 in the fourth cycle and held it there, and DIV then
drifted later by up to 28.5 ps a cycle. The DIV period rose from 9.985 ns to 10.0285 ns over the
run, so the oscillator slowed from 3.205 to 3.191 GHz with every fine unit off, about 19 MHz below
the frequency that the 50 ns held-code run measured at the same band. The bench then stopped on
its own check that every settled cycle has a DIV edge.

## Cause

Not found yet. The slow, steady fall of the frequency points at a node that settles over
microseconds after the `uic` start from the DC state, such as an AC-coupled input of the DCO buffer
or of the CML divider on the tank, whose bias in oscillation differs from its DC value. The
oscillator bench and the 50 ns held-code run both measure within the first tens of nanoseconds
and would not see it. This has not been checked by a simulation yet.

## Fix

Not done. The next step is a held-code run of 600 ns that records the DCO period and the
AC-coupled nodes, and then either a start state taken from the oscillating circuit or shorter
coupling time constants.
