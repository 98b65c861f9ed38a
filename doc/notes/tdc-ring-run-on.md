# Gated ring runs on after QE1 falls

## Symptom

A 64-sample converter run at tt, after the ring tail mirror went from 18 to 27 units, gave one DOUT sample 72 codes low and the next 36 codes high. The stage-2 total phase of that sample was two periods away from the ring's own node crossings, and the shaping slope fell to 11 dB/decade.

## Cause

QE1 cut the ring from two shared rails, but the floating rails still held charge, so ring 2 kept switching for up to 600 ps after QE1 fell (median 440 ps). DCLK2 landed 600 ps after QE1 fell and sampled a counter that was still rippling. With the register and load changes of the slimmed converter, a 4-sample run at tt still showed ring-2 nodes crossing mid-supply 0.6 to 1.8 ns after QE1 fell, as held nodes drifted.

## Fix

DCLK2 passes two clkdlybuf4s50 cells and lands about 1.07 ns after QE1 falls. The shared rails were then replaced by a header and footer on every stage (see the note on ring 2 gated at each stage), which cut the last mid-supply crossing to 370 to 670 ps after QE1 in a three-cycle run at tt, and stronger gate inverters brought it to 104 to 249 ps in an eight-cycle run. Held nodes still rest anywhere between the rails, because any gate freezes the node in flight. A gate directly at the output node cost a third of the ring frequency, so the residue is still added to the stage-2 word.

Ring 2's switches also followed TIN directly, so the DIV edge reached them while ring 2 held and during its run-on. Ring 2 now takes TIN AND QE1 (an and2_2, with ring 1 behind an equal gate), so it runs in ring 1's state only inside the window and always runs on in the low band.
