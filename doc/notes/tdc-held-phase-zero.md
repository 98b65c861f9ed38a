# Stage-2 counter and phase register disagree on a held node 0

## Symptom

With DCLK2 already a settling delay after QE1, a six-sample converter run at tt still showed 2 of 6 samples whose stage-2 total phase was one period away from the ring's own node crossings.

## Cause

The gated ring keeps running for up to 250 ps on the charge of its floating rails after QE1 falls, and then holds its nodes at about 0.4 and 1.4 V with one node in flight stuck near mid-supply. When that node was node 0, the TSPC counter clock and the phase-register flip-flop resolved it at different thresholds.

## Fix

Node 0 of each ring now drives one inv_2 and inv_4 pair, and the counter, the phase register (or its dummy) and the QE flip-flops all take that buffered phase, so the held level is decided once. The next six-sample run (at relaxed tolerances) had no disagreement in 5 samples whose last stage-2 edge fell within 250 ps of the window end. The pair is now drawn as two single-device inverters of the same widths, and the dummy phase register is a load capacitor.

The stage-2 words are now also checked against each other by a toggle sampled with them (see the note on the stage-2 word check), so a disagreement that the shared buffer does not prevent is mended or flagged in the logic.
