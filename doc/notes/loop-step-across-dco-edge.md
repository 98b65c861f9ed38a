# Loop bench: REF step across a DCO edge at the divider's release

## Symptom

`make lock` at commit d059d29 (`runs/lock_tt.log`, schematic at tt, the present logic) aimed
the REF step at 100 ps of initial error and got 498.7 ps. The loop settled from it, but the rms
of the last 16 of 48 cycles after the first update was 10.9 ps against the 10 ps of the
lock_typical row. The model replaying the recorded words gave 27.4 ps and the free-running model
1.9 ps, and the two agreed with the transistors within 4.24 % of the step.

## Cause

The bench takes the DIV delay of the cycle where REF steps from the two held-code runs, at the
preset less and plus 8 fine units, and interpolates it to the preset (`model.loop.held_start`).
In this run the two delays at cycle 5 were 1988.9 and 1738.9 ps. They differ by 0.8 of a DCO
period, because the divider's release, which the DCO retimes, fell on different DCO edges in the
two runs. `held_start` moves the farther run by whole DCO periods onto the nearer run's edge,
and the preset lay at 0.93 of the way to the run with more units. The loop run at the preset
released on the other run's edge: its delay at cycle 5 was 2045.9 ps, against 1734.5 ps
predicted, so the step came out one DCO period (312.5 ps) too large.

Most of the remaining 87 ps is the known gap between the bench's aim, the lock point of the
logic's set code less the pulse generator's offset of 101.7 ps, and the lock point read from the
converter words (4.8155 ns).

With a step five times the designed one, the settling set (rho = alpha^2/12) leaves an
integrator tail of about 40 ps that decays over about 120 cycles, which is most of the settled
error in the window (cycles 43 to 58 run from +6 to -21 ps).

## Fix

Not made yet. A third held run at the preset gives its release edge, its delay and its
frequency directly, and the bench already makes one where the preset lies outside the two held
codes. It should make it also where the two held delays differ by more than half a DCO period.
With 242 fixed tank fingers the clean-clone CI run of commit 4fe3837 left 186.6 ps of initial
error, close to the 189.5 ps of the CI run of commit 8a8d938, and settled to 6.6 ps
(`runs/ci/loop_tt.log`), so the lock_typical row is met. We did not check which DCO edges its held
runs released on. The bench still makes no third held run where the held delays
straddle a DCO edge, so a change to the tank or the divider can bring the large step back.
