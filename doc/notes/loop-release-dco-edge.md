# Loop run started 234 ps from the lock point instead of 100 ps

## Symptom

A short loop run at tt (14 cycles after the wake, development snapshot of the circuits) started
with 234 ps of phase error where the bench had aimed at 100 ps. Its first DIV edge after the
divider release came 1.763 ns after REF, about 300 ps later than the two held-code runs had put it
at the same fine code.

## Cause

The divider's release is retimed by the DCO, so the first DIV edge lands a whole number of DCO
cycles after the first DCO edge that follows the release. Where that edge falls depends on the
DCO's phase at the release, which the fine code moves by about 0.2 of a cycle for 16 units over
the 40 ns between the wake and the release. The bench interpolated the DIV delay linearly in the
fine code, and for that run it extrapolated from 21.4 and 37.4 units to 5.5 units, across a DCO
edge. The error is one DCO period, 312 ps.

## Fix

- When the two held runs' delays differ by more than half a DCO period, a DCO edge fell between
  them, and the farther run's delay is moved by whole DCO periods to the nearer one before the
  interpolation (`held_start` in the loop model, with known-answer cases in the loop tests).
- When the preset falls outside the two held codes, the bench makes a third held run at the
  preset and takes the DIV delay and the frequency from it directly.

The interpolation can still be one DCO period off when a DCO edge falls between the preset and
the nearer held run. The bench prints `initial_error_ps`, and the model starts from the measured
error, so the agreement figure is unaffected.
