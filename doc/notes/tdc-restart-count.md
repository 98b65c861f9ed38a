# Extra stage-2 count when ring 2 restarts

## Symptom

In the 32-sample sweep of a full converter run at tt, one DOUT pair read 159 and 194 where the ramp gave 177 to 178, a stage-2 disagreement of one period. An eight-cycle rerun of the same ramp with node 0, its buffer and the counter bits probed showed the fault in the window after the one where ring 2 had stopped with node 0 at 0.79 V.

## Cause

Node 0 was held next to the trip point of its inverter buffer. When QE1 rose again and the stage rails came back, the node moved by less than 0.1 V, which did not cross mid-supply but toggled the buffer, so the counter took one extra clock that the ring never made. The gate inverters, at 4 um and 2.6 um, also took about 500 ps to turn the nine headers off, so the ring ran on at reduced speed for a large part of that edge.

## Fix

The first stage of each phase-0 buffer is a Schmitt trigger with the input widths of the former inv_2 and minimum feedback devices, and the gate inverters are 10 um and 6.5 um (gate_b) and 8 um and 5.2 um (gate_on). In the eight-cycle rerun the headers are off 129 ps after QE1 falls, the last mid-supply crossing of ring 2 comes 104 to 249 ps after QE1 falls, and the stage-2 total stays within 6 eighteenths of the ring's own crossings in every sample.
