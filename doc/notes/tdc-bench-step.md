# Converter bench time step

## Symptom

To shorten the converter bench we tried a 30 ps maximum step (23 steps a cycle at fH). DOUT became noisy by several codes and 3 samples showed stage-2 disagreements that were absent at 20 ps.

## Cause

At that step the held ring-2 levels and the point where QE1 freezes the ring are resolved too coarsely, so the gated ring's phase no longer follows stage 1.

## Fix

The bench keeps a 20 ps maximum step (50 steps a cycle at 1 GHz). Relaxed tolerances (abstol 1e-9, vntol 1e-4, reltol 2e-3) gave no speed-up, so the defaults stay.

Ring 1 switches throughout the REF period, so the step count is set by the maximum step rather than by truncation error. A three-cycle converter run at tt (33 ns, slimmed converter) took 1747 time points and 31 s of analysis at 20 ps, and 1211 points and 25 s at 30 ps. Raising trtol to 20 gave no speed-up. The cost of a reference cycle therefore scales with the device count, about 9.4 s at 20 ps for the slimmed converter.

With the stages gated one by one, ring 2 stops within about 250 ps of QE1 in most windows, which removes the cause above, and a 256-sample record at 20 ps would take about 47 minutes at tt. The converter runs therefore use a 25 ps maximum step (29 steps a cycle at fH), while the ring-only frequency run keeps 10 ps. The 32-sample sweep of the first full run at 25 ps (tt) had no stage-2 disagreement and took 313 s for 41 reference cycles. The 256-sample record of that run, however, had 6 disagreements and a shaping slope of 20.8 dB/decade, so whether 25 ps is fine enough is still open. It has to be separated from the held-node hazard by a rerun of a failing window at 20 ps.

`make tdc-step` first ran one 32-sample record, woken from standby, at 25 ps and at 10 ps one after the other and compared their words. No word was equal between the two runs, and the decoded DOUT differed by up to 4 codes. Neither run slipped or flagged a stage-2 word. The two runs drift apart in absolute ring phase (ring 1 made 391 and 392 rising edges over the run), because the trapezoidal step shortens a ring period by a share that grows with the step. Mean DOUT was 183.56 at 25 ps and 184.06 at 10 ps, 0.27 % apart, and the fitted converter gain 80.58 and 80.44 ps a code. Equal words would need the two runs to keep their ring phases within a few picoseconds over 400 ns, which no practical step gives, so that comparison could not decide the step. The 0.2 to 0.3 % shift of gain and mean is removed by the logic's normalisation.

`make tdc-step` (recorded in `runs/tdc_step.log`) now compares the white error referred to TIN instead. The same record, with the bench's 30 warm-up cycles, runs at 25 ps with the bench's breakpoints and then at 10 ps without them, through `signoff sim` on the configuration of the recorded make targets. The quantization of each run is removed by the ideal converter on that run's own ring phases, so what is compared is how far ring 1 advances in each REF cycle against a line in TIN, and the 25 ps figure must lie within 0.3 ps of the 10 ps one. The words cannot serve, because 32 samples give no spectral bin inside 2 MHz.

On the foot form of the ring, which was not kept (tt, schematic, an earlier record), the white error referred to TIN was 3.06 ps at 25 ps and 3.25 ps at 10 ps, 0.19 ps apart and so within the 0.3 ps. The record's exit status is 1 all the same, because the bench compared the difference in picoseconds with its limit in seconds. The comparison now takes both in picoseconds, and a test covers differences of 0.2, 0.34 and 0.4 ps. The run took 29.8 CPU minutes, 10 at 25 ps and 20 at 10 ps.

Cycle by cycle the two runs' white errors do not follow each other (4.7 ps rms between them), most likely because their ring phases drift apart and the error depends on where a switch falls in the ring's period. An rms over 32 samples scatters by about 12 %, 0.4 ps at this size, so the 0.3 ps bar tells the two steps apart only on average, and a single record can miss it by chance.

On the ring whose high-band sources floated, with the present pulse generator (`make tdc-step` at commit abc9498, tt, schematic), the white error referred to TIN was 3.90 ps at 25 ps and 2.85 ps at 10 ps, 1.05 ps apart, so the check fails. The words against the ideal converter differed by 0.937 LSB rms at 25 ps and by 0.120 LSB at 10 ps on the same 32 samples, which points at stage-2 slips that the 25 ps step makes and the 10 ps step does not. The slips of the converter bench's records (19 in 512 words in the clean-clone CI run of that commit) may therefore be numerical. The next step is a 256-sample record at a finer step, or breakpoints over ring 2's window, to see whether the slips and part of the white floor go. The run took 38.5 CPU minutes, close to the bench's 40-minute time-out, which has to grow with it.


On the ring with QE1 in its band control (`make tdc-step` at commit 56e9add, `runs/tdc_step.log`, tt, schematic) the white error referred to TIN was 1.89 ps at 25 ps and 1.45 ps at 10 ps, 0.43 ps apart, so the check still fails, by less. The words differed from the ideal converter by 0.48 LSB rms at 25 ps and by 0.86 LSB at 10 ps. This time the finer step had the more slips: four stage-2 words lay just past the half-state tolerance against the phase that ring 2 resumed from. The run took 30.2 CPU minutes.
