# DIV edge while the divider is held

## Symptom

A held-code run of the loop bench's deck showed a DIV edge at 12.46 ns, while `div_hold` was still
asserted, and TIN then stayed high from 13.5 ns until the divider's release.

## Cause

We repeated the held-code deck at tt (band 13, fine code 38.2, gains at 0, 10,193 time points,
schematic, in signoff's ngspice setup) and recorded the divider's nodes.

| Time (ns) | Event |
| --- | --- |
| 0 | operating point with every logic output low, `div_hold` included; `reset` of the divider at 0 V, q1 to q4 at 0.35, 0.36, 0.31 and 0.64 V |
| 0.08 | `div_hold` and the divider's `held` high |
| 3.1 | wake edge, `dco_en` high |
| 11.75 | first rising edge of the DCO clock at the divider |
| 11.85 to 12.35 | q1 to q5 rise in turn, DIV rises at 12.456 |
| 13.1 | REF edge 1, `tdc_en` high, TIN rises at 13.53 |
| 14.70 | second rising clock edge; `reset` rises at 14.84 and clears q1 to q5, DIV falls at 15.09 |
| 43.1 | `div_hold` falls; `reset` falls at 43.83 and the first DIV edge of the run comes at 44.80 |

The co-simulator holds every logic output low through the operating point, so the operating point
is solved with `div_hold` low and the divider out of reset. The two retiming flip-flops that carry
`held` to `reset` are clocked by the DCO, which stands still in standby, so `reset` stays low until
the second clock edge after the wake. The first clock edge therefore clocks the stages out of the
intermediate levels where the operating point left them, and DIV rises once. TIN rising at 13.5 ns
and staying high is the pulse generator's normal state while DIV is held: REF edge 1 sets it, and
no DIV edge clears it before the release.

The converter is still off at 12.46 ns, so the edge does not reach its words, and the release at
43.1 ns starts from a divider in reset. The edge moves the record of cycle 0 alone, which no figure
reads. A part can do the same at a cold start, where the retiming chain has never been clocked.

## Fix

The divider is now held whenever the oscillator is off, as well as while `div_hold` is high. A kit
or2b gate in the IP combines `div_hold` with the buffered `dco_en`, so the operating point with every
logic output low holds the divider too. Inside div32, `held` presets the retiming chain without a
clock. It turns on the keep pfet of the first retiming flip-flop, whose evaluate node then drives
`sample1` low, and a new minimum pfet pulls the input node of the second flip-flop high, which drives
`reset` high while the clock is high. The clock stops high in standby, so `reset` is high at the
operating point and every stage is cleared. The release still waits for two rising clock edges and
comes just after the second.

All figures are from the schematic, in signoff's ngspice setup. The held-code wake repeats the run
above to 50 ns with the model bench's corner header and cells.

| Run | Figure | Before | After |
| --- | --- | --- | --- |
| held-code wake, tt | `reset` at the operating point | 0 V | 1.8 V |
| held-code wake, tt | DIV edges while held | one, at 12.456 ns | none, DIV below 0.1 V |
| held-code wake, tt | `reset` falls, first DIV edge | 43.83 ns, 44.80 ns | 44.14 ns, 45.12 ns |
| standby bench, tt, with `div_hold` low | `reset`, q1 to q4 | 0 V, 0.35 to 0.64 V | 1.8 V, 0 V |
| standby bench, tt, with `div_hold` low | current from vdd | 29.0 uA | 0.033 uA |
| standby bench, tt | standby current | 262.25 uA | 262.25 uA |
| standby bench, tt | state nodes differing | 0 of 512 | 0 of 513 |
| div32 bench, ss | toggle_max_ghz | 4.75 | 4.75 |
| div32 bench, ss | release cycles, edge after the clock | 6 to 7, 52.7 ps | 6 to 7, 52.6 ps |
| div32 bench, tt | toggle_max_ghz | 6.0 | 6.0 |

The held-code wake ran 8,518 time points (band 13, fine code 38.22, gains at 0). The or2b gate
delays the release by 0.18 ns, and in that run it then met the next DCO edge, so `reset` fell one DCO
period later than before. The loop bench's held runs measure the delay from REF to DIV, so the loop
takes this in.

The standby bench drives `div_hold` high, and there the old divider had a unique state with `reset`
high, so its uniqueness figure was 0 before the fix as well. The rows with `div_hold` low come from
the bench's own deck with that one level changed. With the old divider that operating point was
unique too, but it left the stages at intermediate levels that drew 29 uA.

While held with the clock starting up, `reset` dips at each rising clock edge, to 1.13 V at full
edges and to 0.85 V after a runt clock pulse at 16.0 ns. The second retiming flip-flop's output
stage does this whenever `reset` is high and the clock runs, as before the fix. q1 stayed below
0.09 V through the hold.
