# Ring 1's load copy from the kit's devices

## Symptom

Ring 2 carries the phase register on nodes 1 to 8 and on its buffered phase 0, and ring 1 got the same load as eight ideal 2.52 fF capacitors. The two clocks carried ideal capacitors as well, 35.6 fF on clock1 and 6 fF on clock2. No kit device stood behind any of the ten, so a layout had nothing to draw or to match, and none of them moved with the corner or under mismatch.

## Design

Ring 1 now carries a second `tdc_sampler` on its nodes 1 to 8, with its phase-0 input on clock1, as ring 2's register has its phase-0 input on clock2. The copy's clock is tied to vdd. Its input stages then never switch, its outputs go nowhere, and the standby bench still finds every state node defined (tt and ss, 623 state nodes set, none differing, 0.042 uA from vdd at tt).

Ring 2's register clock (DCLK2) is high when each QE1 window opens and falls about 0.89 ns later (mismatch deck, tt), while the windows last 0.74 to 1.24 ns. In the later part of the longer windows ring 2's register is transparent and loads ring 2 more than the held copy loads ring 1. Two minimum nfets, held off, with their drains on ring 1's nodes 4 and 5 make up that difference. Nodes 4 and 5 are next to each other, so one rising and one falling edge carry the trim.

Each clock keeps the load that the converter's timing was set with, now as kit MIM capacitors. Clock1 carries 32.5 fF (3.88 by 3.88 um) beside the copy's phase-0 pin, and clock2 5.8 fF (1.55 by 1.55 um). The clock loads barely move the rings. With the copy in place, leaving both out moved the stage-2 gain without mismatch by 0.002 %, and leaving out either one by at most 0.004 % (`tdc_match`, tt, schematic). They do set where QE1, DCLK1 and the counters' edges fall after each phase-0 edge. Without the 35.6 fF, QE1 closed 69 ps earlier after ring 1's phase-0 edge.

## Trim

The trim was judged with the mismatch deck on copies of the converter (`signoff sim signoff/pll.toml tdc_match --corner tt`, schematic). The single figure without mismatch scatters by about 0.05 %. One off-device drain moved it by -0.004 %, while the mean of the ten samples moved by +0.115 %. The trim was therefore judged by the mean over the ten fixed-seed samples, paired against the ideal capacitors on the same draws (mean -0.097 %).

| Ring 1's load | Without mismatch (%) | Mean of ten, less the capacitors' (%) | Worst of ten (%) |
|---|---|---|---|
| ideal capacitors, 2.52 fF | +0.045 | 0 | 0.863 |
| copy clocked by DCLK2 | -0.042 | -0.190 | 0.970 |
| copy held high | -0.118 | -0.257 | 1.111 |
| copy held low | +0.182 | not run | not run |
| copy held high, one off drain | -0.121 | -0.142 | 0.985 |
| copy held high, one off drain of twice the area | -0.025 | -0.072 | 0.932 |
| copy held high, two off drains (kept) | +0.071 | +0.035 | 0.819 |

The first four rows kept the ideal clock capacitors, and the last three had none. A copy held low draws switching power at ring 1's rate in its input stages, and a copy clocked by DCLK2 adds nine clock pins to DCLK2, so neither was run further. Unlike the copy, the drains do not follow the kit's gate oxide over the corners.

## Attempts

Both attempts were run with the converter bench (`signoff sim signoff/pll.toml tdc --corner tt`), the mismatch run (`signoff sim signoff/pll.toml tdc_match --corner tt`, and `--seed 2` and `--seed 3` for twenty more samples) and the step record (`make tdc-step`), all outside CI at tt on the schematic. The first column is the converter as it was, from the records of commit 664b6ce, and its draws at seeds 2 and 3 were run on the same circuit at commit ce40ead.

| Figure | Ideal capacitors | Copy, no clock loads (136851a) | Copy, MIM clock loads (e526737, kept) |
|---|---|---|---|
| Shaping slope (dB/decade, at least 30) | 26.99 | 26.48 | 31.72 |
| In-band noise (ps) | 0.84 | 0.50 | 0.47 |
| Word error (LSB rms) | 0.373 | 0.391 | 0.437 |
| White error referred to TIN (ps) | 1.90 | 1.88 | 1.98 |
| First-order error (LSB rms) | 0.120 | 0.128 | 0.115 |
| Slips in 512 words | 10 | 12 | 16 |
| Flagged samples, disagreeing words | 0, 0 | 0, 0 | 0, 0 |
| Stage-2 gain error, hold error | -0.220 %, 0.0033 | -0.258 %, 0.0033 | -0.117 %, 0.0033 |
| DCLK1 setup and hold at tt, at ss (ps) | 74, 243 and 79, 1341 | 82, 237 and 88, 1334 | 74, 244 and 78, 1342 |
| Latest stage-2 word after REF, tt and ss (ns) | 4.07, 6.05 | 3.50, 6.05 | 3.55, 6.07 |
| TIN peaks, ring 1 and ring 2 (V) | 1.842, 1.846 | 1.842, 1.846 | 1.842, 1.846 |
| Converter power (mW) | 1.93 | 1.81 | 1.93 |
| Mismatch, worst of ten at seeds 1, 2, 3 (%) | 0.863, 0.703, 0.839 | 0.819, 0.738, 0.770 | 0.815, 0.715, 0.817 |
| Mismatch, mean and spread of the thirty (%) | +0.097, 0.423 | +0.100, 0.404 | +0.113, 0.403 |
| Step record, 25 and 10 ps (ps) | 1.87, 1.48 | 2.15, 1.05 | 1.89, 1.53 |
| White error at 25 ps less that at 10 ps (ps, at most 0.3) | 0.39 | 1.10 | 0.36 |
| Converter bench CPU (minutes) | 37.1 | 39.9 | 35.0 |

The first attempt dropped both clock loads and kept clock1's phase-0 pin alone. Every row held, and the converter's power fell by the 0.12 mW that the two clock loads had cost, but the step record's two white errors moved 1.10 ps apart against 0.39 ps. On copies of the converter the same record gave 0.79 ps with the ideal ring capacitors and no clock loads, and 0.25 ps with the register copy and the ideal clock loads, so the clock loads and not the ring copy moved it. The attempt was left out, and the second keeps the clock loads as MIM capacitors.

The kept form's shaping slope of 31.72 dB/decade meets its 30 dB/decade by 1.7 dB, within the estimator's spread of 2.13 dB over seeds on the ideal converter, so a circuit change that only reshuffles the records can miss it again. Its in-band noise fell from 0.84 to 0.47 ps and its slips rose from 10 to 16, and what moved the slope was not split. The mismatch row still misses 0.5 %, set by the rings' own devices, as before. The model's word-error case (`tests/cases/converter_word_error_tt.json`) is written from the kept form's converter bench by `python3 benches/tdc.py --word-error-case`. With it, 100 of 100 seeded model starts stay under 8 ps at the preset and at both ends of the band choice (`tests/test_loop_seeded.py`), where the low end gave 98 with the previous case.
