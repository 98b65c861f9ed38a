# Ring stage without the high-band feed-forward

## Symptom

To cut the converter's device count we removed the two high-band feed-forward devices of every stage (18 of a ring's 117) and widened the high-band drive to the same total width (pfet 4.5 um, nfet 2.76 um). In the ring-only testbench at tt, fL stayed at 0.656 GHz but fH fell from 1.369 GHz to 0.970 GHz, an LSB of 177 ps.

## Cause

In the high band the feed-forward from y[k-3] starts each transition before the main input arrives, and that head start, not drive strength, sets most of the stage delay at the upper frequency.

## Fix

None. The ring keeps its ten drive devices a stage, and the device count is cut in the registers, the load matching and the buffers instead.
