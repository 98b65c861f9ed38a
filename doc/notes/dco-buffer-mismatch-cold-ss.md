# DCO buffer: div32 stopped under mismatch at ss and -40 C

## Symptom

The quadrature bench now drives the DCO buffer and div32 from the tank, with the phase generator on the tank as in `pll`, and releases div32 with count 31 once the tank has settled. At ss, 1.71 V and -40 C over 20 fixed-seed mismatch samples (`signoff sim signoff/pll.toml quadrature --corner ss --at temp=-40 --samples 20 -j 2`, commit 8bc0bae, schematic), div32 did not divide in 4 samples:

| Sample | Tank swing, V differential peak | First DIV edge after the release, tank cycles |
| --- | --- | --- |
| 1 | 0.590 | 25.5 |
| 3 | 0.585 | 17.1 |
| 6 | 0.474 | none, the clock swung 0.11 V |
| 13 | 0.523 | none, the clock swung 0.72 V |

The other 16 samples had 0.570 to 0.839 V and gave their first edge after 7.1 to 8.2 cycles. Without mismatch the tank settles to about 0.70 V at that crossing (a hand run of 150 ns on the earlier tank of 246 fixed fingers).

## Cause

The first stage of the buffer is an AC-coupled inverter held at its own trip point, with a low-threshold nfet and a standard pfet. At ss and -40 C the standard pfet's threshold leaves it little overdrive at that point, so the stage has little gain at 3.2 GHz. Mismatch moves the tank swing by about 13 % (one sigma over the 20 samples), which leaves the worst samples near 0.24 V a side. We did not split that spread between the bias and the core. On a sinusoidal stand-in through 180 Ohm a side at 3.43 GHz, the top of the range at that crossing, the chain without mismatch needed more than 0.3 V a side to divide.

The earlier crossing run of the div32 bench missed this, because it had no mismatch and judged the swing a few nanoseconds after a kick.

## Fix

The first stage takes low-threshold pfets (3.8/0.35 um, the shortest that device allows) and a 1.9 um nfet. On the same stand-in it divides from 0.15 V a side. The second stage keeps its standard pfets, because low-threshold pfets there too lost division at 4.5 GHz at ss and 105 C (table below).

The same 20 samples at commit 52f5656 then divided in every sample, with the first DIV edge after 7.06 to 7.33 cycles. The tank swings were 0.470 to 0.835 V, slightly lower than before because the first stage loads the tank with about 9.6 fF a side instead of 4.1 fF (ac run at tt, 3.2 GHz). The buffer and div32 take 1.51 to 1.55 mW at tt in the quadrature bench, against 1.38 to 1.39 mW before. The larger load moves the oscillator range down by about 4 MHz at every corner, and the top at ff, 1.89 V and 105 C falls from 3.3023 GHz (`make tuning` at commit 6037faf) to 3.2985 GHz (`runs/dco_corners.log`, and `make tuning` at commit d059d29 in `runs/dco_ff_hot.log`). The div32 bench at tt, ss and ff gives 1.518, 1.321 and 1.785 mW and divides up to 6.5, 4.75 and 8 GHz (`runs/div32_corners.log`), and the standby current is unchanged (`runs/standby_corners.log`).

Variants tried on the stand-in at ss and -40 C, without mismatch:

| First stage, and what else changed | Least amplitude a side that divides | Input, fF |
| --- | --- | --- |
| nfet 1.26, standard pfet 2.52 (before) | above 0.3 V | 4.1 |
| nfet 1.26, low-threshold pfet 2.52/0.35 | 0.25 V | 6.5 |
| the same, third stage AC-coupled and self-biased | 0.2 V | 6.5 |
| low-threshold pfets in the first two stages, third stage AC-coupled | 0.2 V, and no division at 4.5 GHz at ss and 105 C | 6.5 |
| nfet 1.9, low-threshold pfet 2.52/0.35 | 0.175 V | 7.3 |
| nfet 2.5, low-threshold pfet 2.52/0.35 | 0.175 V | 8.4 |
| nfet 1.9, low-threshold pfet 3.8/0.35 (kept) | 0.15 V | 9.6 |

The kept stage still divides on the stand-in at 4.5 GHz with 0.4 V a side at ss and 105 C, as before, and neither version divides at 5 GHz there.

## Quadrature error at the crossing

The quadrature error at ss, 1.71 V and -40 C misses 4 ps with either buffer: 5.27 ps worst with 5 samples above 4 ps before the fix, and 7.59 ps worst with 7 samples above after it. The two figures come from different draws of the CML devices, because the low-threshold pfet's model draws its mismatch differently, and every device after the buffer in the deck then gets another offset. In sample 19 the DCO tail's threshold is the same in both, and the two latches' clock devices differ by 4 and 8 mV. The same happens at tt, where the worst of 20 went from 2.25 to 3.25 ps. At tt and -40 C the worst was 2.51 and 3.80 ps. The error grows with the smaller tank swing at the cold crossing, as in the note on the quadrature error and the smaller swing, and that row is open.

## Bench start

The quadrature bench used to start the tank with a 0.6 V kick and judge it from 10 ns. The kick puts about 4 V across the tank in the first nanosecond and couples a step onto the tail gate of the core. At ss and -40 C the gate's transmission gate barely conducts at mid-supply, so the step then decays with a time constant of about 30 ns. The swing at 10 to 15 ns was 1.17 V against 0.695 V when settled (after about 100 ns, without mismatch), so the bench judged both the divider clock and the quadrature error at a much larger swing than the locked IP has. At tt the same start left the swing 3 % high.

The bench now starts the tank with a kick of 0.067 V, runs 3 ns to measure the step on the tail gate and on the bias filter, and starts the measured run with both that far below nb_dco, the level that they settle to. In a hand run without mismatch with the starting levels set this way, the swing at ss and -40 C was within 3 % of its settled value from 6 ns, approaching it from below. With 5 ps steps instead of 2 ps, the quadrature error moved by 0.003 ps in one mismatch sample at ss and -40 C and by 0.006 ps in the worst sample at tt (3.245 against 3.239 ps), in hand runs of the bench deck in signoff's ngspice setup. A sample now costs 0.5 to 0.7 CPU minutes, about what the shorter run with 2 ps steps cost.
