# A failed gain step left the logic in the failed state

When the oscillator moved beyond the kept band, the logic ended in the failed state with the oscillator off and stayed there until reset. Every figure below is from the logic bench (`signoff sim signoff/pll.toml logic --corner tt`, which runs the RTL in Icarus around the plant model at its tt, ss and ff parameter sets). The plant is a model fitted to the schematic blocks, and nothing here was run on transistors.

## Symptom

We added two cases to the logic bench, each from its own cold lock at every corner:

- `wake_beyond_band` puts the IP in standby, moves the oscillator 10 MHz lower (about 24 °C of warming) and wakes it. Where 10 MHz leaves 3.2 GHz inside the kept band, the move is made larger so that 3.2 GHz lies 4 fine units below code 0 of that band. At tt the cold lock takes band 13 at 38.6 units, so the move there is 12.66 MHz. At ss (band 12 at 20.7 units) and ff (band 15 at 28.0 units) it is 10 MHz.
- `drift_beyond_band` drifts the oscillator 14 MHz lower at 0.7 MHz/µs while locked.

Each passes when the logic ends locked on another band that reaches 3.2 GHz, with no cycle in the failed state and with the phase under 10 ps within the cold-lock limit from the start of the cold calibration.

At commit c02e1a9 five of the six failed. The bench gave 23 failed checks of 52 (4.48 CPU minutes).

| Case | tt | ss | ff |
| --- | --- | --- | --- |
| `wake_beyond_band` | failed, 1,413 cycles in the failed state | failed, 1,413 cycles | failed, 1,413 cycles |
| `drift_beyond_band` | failed, 2,026 cycles | passed (band step in tracking) | failed, 2,438 cycles |

Two older cases ended the same way. The loss-of-lock case at tt spent 630 cycles in the failed state, and the band-step case at ff 113.

## Cause

A wake first acquires from the kept codes. The acquisition gear freezes the integrator at the rail of the fine bank and cannot change the band, so the relock times out after 511 edges. The sequencer then calibrates again from the oscillator gain, keeping the band, which costs about 170 cycles. With 3.2 GHz below code 0 of that band, the gain step's preset falls outside it (flag 3). The sequencer took every failed calibration as final. It stopped the oscillator and entered the failed state, so the cold calibration that a second time-out would have started was never reached.

In the drift case at tt and ff, lock is lost before the band step in tracking can act. This happens at tt 18.0 µs into the ramp (12.6 MHz) and at ff 13.9 µs into it (9.7 MHz), after 183 cycles with the fine code at 0 or 1 unit. The recovery then takes the same path as the wake. At ss the integrator reached its rail first and the band stepped in tracking at 10.1 µs, so that case passed before the fix.

## Fix

A gain step that fails now sets its flag and starts a cold calibration with band search at once, in `rtl/pll_sequencer.sv` and in its mirror `model/sequencer.py`. The failed state is entered only when a cold calibration fails. Directed tests in `tests/test_sequencer.py` and `tests/test_pll_logic.py` compare the RTL and the mirror cycle by cycle on both paths. In the first, a failed gain step goes on to lock on the next band. In the second, the cold calibration that follows also fails, so the sequencer ends in the failed state.

At commit bac4bef the six new checks pass, and the bench gives 18 failed checks of 52 (5.18 CPU minutes). The slack after synthesis is unchanged at −33.548 ns at ss and −9.31 ns at ff (20,399 cells against 20,545).

| Case | Corner | Cold calibration after the move | Settled from its start | Band | 3.2 GHz at |
| --- | --- | --- | --- | --- | --- |
| `wake_beyond_band` | tt | 7.00 µs | 4.89 µs | 13 to 12 | 29.3 units |
| `wake_beyond_band` | ss | 7.00 µs | 5.20 µs | 12 to 11 | 27.0 units |
| `wake_beyond_band` | ff | 7.00 µs | 4.86 µs | 15 to 14 | 21.8 units |
| `drift_beyond_band` | tt | 24.87 µs | 5.17 µs | 13 to 12 | 24.7 units |
| `drift_beyond_band` | ss | none | 3.28 µs after the ramp | 12 to 11 | 12.8 units |
| `drift_beyond_band` | ff | 20.75 µs | 4.80 µs | 15 to 13 | 35.2 units |

At ff the drift case ends two bands away. Band 14 also reaches 3.2 GHz (at 9.0 units), but the band search takes the bracketing band nearer code 32.

## Still open

- The loss-of-lock case at tt now relocks (0.91 ps settled) but misses its limit. It settles 11.72 µs after the loss against 11.11 µs, because the limit allows the time-out and a cold lock but not the failed gain step between them.
- The band-step case at ff still fails for its own reason. Lock drops before the band steps in tracking, and the case stops 200 cycles after the first band change, which is now the cold calibration's band search.
- The two new cases add about 1.6 CPU minutes to the bench, mostly in the 2,000-cycle drift ramp.
