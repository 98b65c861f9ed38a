# CI under load

## Symptom

A clean clone of the tree that first locked on transistors ended in SIGNOFF FAIL when one more
job ran on the machine beside CI. The `dco` bench at tt did not finish within its 20 minutes in
any of three runs, although it takes 14 CPU minutes alone. On a machine whose `python3` is the
Debian system Python, `.ci/run` stopped at `pip install`, which that Python refuses.

## Cause

`signoff run` starts its runs in the order of the rows, eight at a time, and several benches start
workers of their own. The oscillator, model and quadrature runs at the start asked for about 14
cores, so every run there shared a core with one or two others. Their `minutes` had been set a
quarter above their wall time in a CI run with nothing else on the machine, which left no room
for one more job. The loop and converter benches, which set CI's length, shared the machine with
the same runs.

## Fix

- Every bench but the loop and the converter records lowers its own priority by 10 before it
  starts a simulation (`model/ngspice.py`), so the loop and converter runs keep a core each
  while the others share the rest.
- Each bench's `minutes` is at least twice its wall time in CI. Those of the loop and converter
  benches lie past CI's own 120 minutes.
- `.ci/run` makes a virtual environment under `build/` and installs the Python packages there.

Two clean-clone CI runs in a row, of commits 357c3a2 and 8a8d938, each with a Python busy loop
beside it from start to end, passed in 32.8 and 31.2 minutes (`runs/ci_run_357c3a2.log`,
`runs/ci/ci_run.log`, `runs/ci/times.csv`). In both the loop run started 8.8 minutes in and set
the length. The suite also passed in a virtual environment of Debian's
Python 3.13.
