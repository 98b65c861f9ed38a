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

In the circuit: the retiming chain should take `held` asynchronously and release synchronously, so
that `reset` is high in standby whatever the clock did. That is a change to div32, and it also
gives the divider's flip-flops the defined standby state that every flip-flop of the IP needs. The
bench needs no change for its figures.
