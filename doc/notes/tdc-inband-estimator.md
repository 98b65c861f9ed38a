# Converter in-band noise estimator

## Symptom

The known-answer test of the in-band noise compares the estimator with one LSB of ideal second-order shaped quantization, for which the in-band rms below 2 MHz is 0.032 ps at the test's ring frequencies. The comparison was made in seconds, where `pytest.approx` adds an absolute tolerance of 1 ps, so it passed. In picoseconds it fails: over 64 seeded 256-sample records the estimator reads 0.243 ps, 7.5 times the known answer.

## Cause

We ran the test's own records (`shaped_words` with `tdc.sinusoid`, `tdc.quantization_error` and `tdc.shaping`) in Python at commit 4bdadaa, with the model only. Two effects add up:

- The gain is fitted to the words over the sinusoid plus the 40 ps dither. The shaped noise is large at high frequency and correlates with the dither's broadband part, so the fitted gain is off by about 3e-4. That share of the 1 ns sinusoid stays in the residue, at the signal's bin inside the band.
- With the gain known and no fit, the estimator still reads 0.104 ps. At 256 samples the bins are 390 kHz apart, so only five lie below 2 MHz, and the Hann window's main lobe carries in the steeply rising noise of the bins above.

Over 16 records of 1,024 samples, the length that the stretch target uses, the estimator reads 0.062 ps with the fit and 0.039 ps with the gain known, against the same 0.032 ps.

## Fix

None yet. The estimator reads high, so the recorded in-band noise is pessimistic, never optimistic. A fit of the gain that leaves the dither out, or an in-band sum without the signal's bin and its main lobe, would remove the first effect. The test stays in as an expected failure until the estimator meets the known answer within its 20 %.
