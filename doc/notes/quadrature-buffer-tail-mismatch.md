# Quadrature error set by the buffer tail and the self-biased inverter

## Symptom

After the changes in the note "Quadrature error grew with the smaller tank swing", `signoff sim signoff/pll.toml quadrature --corner tt --samples 20` gave 4.23 ps worst, with two samples over the specification's 4 ps.

## Cause

We ran the quadrature bench deck (schematic, tt) at fixed mismatch seeds and split each sample's error into the divider's part, taken at the differential crossings of ip/in and qp/qn, and the delay of each CML-to-CMOS buffer from that crossing to its output edge. The four buffers delayed by 106 to 110 ps. Over seeds 1 to 10 their delays within a sample differed by 0.73 ps rms, and the divider's own spacing errors were 0.54 ps rms, so the buffers set most of the error.

To find the devices, the same seed was rerun with the kit's mismatch removed from one group of devices at a time. A private copy of each kit model with the mismatch term multiplied by zero still draws its random number, so every other device keeps its own offset. These seeds draw in a different order from the signoff samples, so seed N is not sample N.

| seed | mismatch removed from | error, ps | buffer delays, ps |
| --- | --- | --- | --- |
| 2 | nothing | 2.02 | 107.36, 107.35, 109.01, 106.67 |
| 2 | buffer preamplifier tail resistor | 0.64 | 107.56, 107.56, 108.09, 107.23 |
| 2 | buffer pair, loads or self-biased inverter | 1.77 to 2.04 | 109.0 stays on ck180 |
| 4 | nothing | 1.92 (divider 1.46) | |
| 4 | latch clock pairs | 1.31 (divider 0.33) | |
| 4 | latch data pairs, latch pairs, tail mirrors, loads or clock coupling | 1.86 to 2.02 (divider 1.38 to 1.52) | |

Two sources stand out:
- The preamplifier tail was a generic poly resistor (w = 2, l = 29), whose kit mismatch is 1.6 %. The self-biased inverter slices `preb` away from the middle of its swing (the output duty cycle is 61 %), so the tail current, which sets that swing, moves the timed edge.
- The divider's clock pairs (16/0.15) see about 0.65 V of differential clock at their gates. Their threshold offset shifts the moment each latch opens, and a difference between master and slave appears as an I/Q skew (the four spacings alternate in sign).

With the tail in high_po, a second run at seed 4 removed the mismatch of the self-biased inverter (nfet 10 um, pfet 6 um). The spread of the four buffer delays fell from 1.8 ps to 0.8 ps, while the pair, the loads and the tail each left it unchanged.

## Fix

The phase generator's buffer (`cml2cmos`) was changed as follows:
- The preamplifier tail is two high_po_5p73 resistors in parallel (l = 9.8, about 330 Ohm), for about 0.3 % of mismatch.
- The preamplifier runs at about 1.5 mA instead of 0.77 mA, into high_po_5p73 loads of about 600 Ohm, which keeps about 0.9 V of swing with half the load resistance.
- The self-biased inverter is twice as wide (nfet 20 um, pfet 12 um, header 40 um). The coupling capacitor doubles to about 150 fF and the bias resistor halves to about 16 kOhm, so the 3 ns bias time constant is kept.

The buffer delay falls to about 86 ps. On seeds 1, 3, 4 and 5 the rms spread of the buffer delays within a sample went from 0.63 ps to 0.48 ps.

The four buffers now take about 13.5 mW at tt instead of 8.0 mW, and the phase generator 17.1 to 17.8 mW. Because the tail is a resistor, the buffers' current follows the CML common mode and the thresholds: they take 9.9 mW at ss and 20 mW at ff.

`signoff sim signoff/pll.toml quadrature --corner tt --samples 20 -j 2` (schematic) then gave 2.67 ps worst (sample 7) and 1.27 ps mean, against 4.23 ps and 2.09 ps before, and the signed error had a standard deviation of 1.47 ps. Every sample took 1.9 to 2.2 CPU minutes, 41 CPU minutes for the 20, in 25 minutes of wall time on two workers.

At ss and ff, three mismatch samples each (`signoff sim signoff/pll.toml quadrature --corner ss,ff --samples 3 -j 2`, schematic), the phases divide at 1.575 GHz and 1.594 to 1.600 GHz. The worst error is 2.99 ps at ss and 1.93 ps at ff, and the output duty cycle is 60.5 % at ss and 57.5 % at ff (only the rising edges are timed).

Longer clock pairs in the divider (16/0.3) cut the divider's part at seed 4 from 1.46 ps to 1.15 ps. They were not taken, because their gate capacitance loads the tank and moved the output period from 630.4 ps to 631.8 ps. A larger clock swing at those gates remains the lever for the divider's share.
