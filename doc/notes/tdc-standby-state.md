# Converter without a standby state

## Symptom

The converter had no enable. Its rings ran whenever they were supplied, so a deck that held the converter had no usable operating point (see the note on the whole-PLL deck without a DC solution), and the loop bench had to start the whole IP with `uic` from the DC state of the rest. The kit's internal body nodes then started at 0 V and the bias took about 300 ns to recover.

## Cause

A free-running ring has no stable DC solution, and a gated ring that is merely cut from its rails floats at whatever its leakage gives. Started from such a point, a ring can sit near its metastable state and restart with more than one edge in flight.

## Fix

`tdc_en` (port `en` of the converter) is buffered by a kit buf_2 and inv_2 inside the converter and does three things while it is low:

- ring 1's headers and footers are off, as ring 2's are between windows, and a minimum reset device on every ring node holds the even nodes low and the odd nodes high, the state with a single edge about to leave node 0;
- the arming flip-flop of the QE generator is held clear, so QE1 stays low and ring 2 stays cut;
- TIN is gated low at the pulse generator's output.

Both rings take TIN through an and2_2, ring 1 with `en` and ring 2 with QE1, so they switch band through equal delays.

An `op` of the converter alone at tt with `en` low converged at once (schematic, standalone deck with the bias and kit buffers on REF, DIV and `en`). Ring nodes sat at the rails, QE1 and TIN at 0 V, and the supply carried 262 µA with the bias. A 45 ns transient from that point with `en` rising at 1 ns gave the first ring-1 edge 1.4 ns later, stage-1 steps of 10 per REF cycle and a consistent stage-2 word (c2[0] XOR toggle equal to the phase-0 bit) on every REF edge. The reset devices lowered the loaded ring from 0.665 and 1.369 GHz to 0.659 and 1.356 GHz (ring-only testbench at tt), an LSB of 79.7 ps.
