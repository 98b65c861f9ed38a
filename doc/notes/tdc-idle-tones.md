# Idle tones in a noiseless converter record

## Symptom

With a plain coherent sinusoid the quantization error of an ideal 1-1 MASH model, fed with the 256-sample bench input, had a shaping slope of 28 to 30 dB/decade between 1 and 20 MHz rather than about 40.

## Cause

Devices are silent in transient and the input is periodic, so the stage-2 error is a deterministic pattern whose tones fill the low bins.

## Fix

The bench adds a seeded uniform dither of ±40 ps to the DIV edges and fits DOUT against the known TIN sequence (gain, offset and latency), so the dither leaves the error. The same ideal model then gives 35 to 42 dB/decade depending on the dither amplitude.
