# Converter fit fails on a very short record

## Symptom

A converter run at tt with TDC_SAMPLES=4 stopped with "converter gain -1.233e+10 codes/s is not positive", although the sweep run of the same job gave DOUT rising monotonically from 171 to 192 along its TIN ramp.

## Cause

Four samples give eight DOUT words, which cover a small part of one input period. The latency search then fits dither and quantization error as well as the sinusoid, and the best fit can have either sign.

## Fix

None in the testbench. Development runs use at least 16 samples, and the converter is judged by its 256-sample record.
