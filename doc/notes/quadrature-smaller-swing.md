# Quadrature error grew with the smaller tank swing

## Symptom

The quadrature row was met at 2.42 ps, worst of 20 mismatch samples at tt. After the linear tank and the standby switches went in, `signoff sim signoff/pll.toml quadrature --corner tt --samples 20` gave 5.08 ps worst, with two samples over the specification's 4 ps and a spread of the signed error of 2.6 ps.

## Cause

The linear tank runs with about 0.9 V of differential swing against 1.38 V before, because the accumulation-mode capacitance falls off near the bottom of the swing. The CML divider takes its clock from the tank through coupling capacitors, so every offset in its clock pair and in the CML-to-CMOS preamplifiers turns into about 1.5 times more time than before. The bench also measures 10 ns after the start, so the clock common mode, which settled in about 8 ns through 13 kOhm and 100 fF, was still moving in the first samples.

A 200 fF coupling capacitor, tried to raise the swing at the clock gates, made things worse (6.82 ps worst): its common mode settles in about 16 ns, after the bench starts to measure.

## Fix

The clock pair of each latch went from 8 to 16 um, the preamplifier pair of each CML-to-CMOS buffer from 6 to 12 um, and the coupling resistors from 13 to 7 kOhm (4 ns settling). The same 20 samples then gave 4.76 ps after the first two changes and 4.23 ps after the third, with a spread of the signed error of 2.0 ps. The row is still missed by 0.23 ps and stands on the open-items list. The phase generator now takes about 11.5 to 12.5 mW at tt.

## Later fix

Runs with the mismatch removed from one group of devices at a time showed that most of the error came from the CML-to-CMOS buffers, through their generic poly preamplifier tail and the self-biased inverter that follows the preamplifier (note "Quadrature error set by the buffer tail and the self-biased inverter"). With a high_po tail, twice the preamplifier current and a wider self-biased inverter, the same 20 samples at tt give 2.67 ps worst and 1.27 ps mean (`signoff sim signoff/pll.toml quadrature --corner tt --samples 20 -j 2`, schematic). The phase generator then takes about 17.5 mW at tt, of which 13.5 mW is in the four buffers.
