# Stage-1 count sampled during its ripple

## Symptom

In the first converter run at tt (eight samples, constant sinusoid period), the stage-1 count steps read 5, 13, 9, 9, 1, 18 where about 10 was expected, so DOUT jumped by whole periods.

## Cause

DCLK1 came from the retiming flip-flop through one buf_2, 360 ps after the phase-0 edge. The TSPC bits were drawn at 0.84 um carry inverters and needed 100 to 150 ps each, so bits 2 to 4 were still rippling when the registers sampled them.

## Fix

The carry inverters and output stages were enlarged, which brings the last of the five bits to 430 ps after the clock in a standalone counter run at 1.43 GHz. DCLK1 now passes through dlygate4sd1 and clkdlybuf4s25 and lands about 600 ps after the edge, inside the gap before the next edge reaches bit 0. The following converter run read steps of 9 and 10 throughout.
