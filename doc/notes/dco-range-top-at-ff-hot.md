# Top of the oscillator range fell below 3.28 GHz at ff and 105 C

## Symptom

The dco bench at ff, 1.89 V and 105 °C with low resistors and caps (`signoff sim signoff/pll.toml dco --corner ff --at temp=105`, commit 9f268e0, schematic) gave 3.0215 to 3.2680 GHz, so the top of the range missed 3.28 GHz by 12 MHz. The same bench gives 3.3368 GHz at ff's own -40 °C. The own row `range_high_ff_hot` now holds the top of the range at that crossing.

## Cause

We measured what each part of the tank presents at band 0 with no fine unit on. A 0 V source in series with each part gave its current, and the fundamental of its differential current against the differential tank voltage gave its capacitance. These were hand runs of the bench's own point deck with sense sources added, in signoff's `.spiceinit`, with corner headers written like signoff's.

| Part | ff, -40 °C | ff, 105 °C |
| --- | --- | --- |
| PMOS pair | 314 fF | 412 fF |
| NMOS pair | 70 fF | 90 fF |
| Fixed capacitors | 1931 fF | 1915 fF |
| Coarse bank, every bit off | 116 fF | 119 fF |
| Fine bank, every unit off | 26 fF | 26 fF |
| CML divider and DCO buffer | 34 fF | 36 fF |
| Frequency | 3336.8 MHz | 3268.0 MHz |

The cross-coupled pairs add 118 fF between -40 and 105 °C, 4.7 % of the tank, and that is the whole fall of 69 MHz. At 105 °C the lvt thresholds are lower, so the pair's gates stay inverted over more of each cycle. The bias current also rises with temperature and takes the tail from 2.58 to 3.65 mA. With 40 µA drawn from `nb_dco` at 105 °C, which brings the tail back to 2.75 mA, the top was 3285.0 MHz, so about a quarter of the fall comes from the larger current. The fixed capacitors work the other way, because the swing's trough reaches their knee at 105 °C. With ideal linear capacitors in their place the top fell by 80 MHz instead of 69.

The fixed capacitance had been sized at the ff corner, which is cold, so nothing left room for the pairs at 105 °C.

## Fix

The fixed capacitance is 239 fingers a side instead of 246. The whole range moves up by about 1 %, and the top at ff and 105 °C and the bottom at ff and -40 °C now lie about 22 MHz outside 3.12 to 3.28 GHz. The dco bench gave the figures below on the schematic. The first four rows are `make tuning` at commit 6037faf, and the others `signoff sim` at commit be346c0 (`runs/crossings.md`). The DCO buffer's larger first stage then loaded the tank a little more, and `make tuning` at commit d059d29 (`runs/dco_*.log`) gives 3.2985 GHz at the top at ff and 105 °C and 3.0943 GHz at the bottom at ff and -40 °C. The fixed capacitance has since gone to 242 fingers a side, because the bottom is highest at ss with low resistors and caps (Bottom of the oscillator range at ss with low resistors and caps), and the figures in this note were read before the bench took out the trapezoidal period error, about 0.12 % low.

| Run | fmin | fmax | Overlap | Fine step | Band for 3.2 GHz |
| --- | --- | --- | --- | --- | --- |
| tt | 3.0582 GHz | 3.3842 GHz | 47.7 % | 296.8 kHz | 16 |
| ss (1.71 V, 105 °C) | 3.0150 GHz | 3.3926 GHz | 35.2 % | 283.2 kHz | 14 |
| ff (1.89 V, -40 °C) | 3.0974 GHz | 3.3738 GHz | 58.2 % | 307.0 kHz | 19 |
| ff, 1.89 V, 105 °C | 3.0483 GHz | 3.3023 GHz | 59.4 % | 304.2 kHz | 11 |
| ff, 1.8 V, 105 °C | 3.0576 GHz | 3.3102 GHz | 59.2 % | 299.9 kHz | 12 |
| ff, 1.71 V, 105 °C | 3.0703 GHz | 3.3224 GHz | 59.0 % | 292.6 kHz | 14 |
| ss, 1.71 V, -40 °C | 3.0602 GHz | 3.4594 GHz | 34.0 % | 278.0 kHz | 19 |

Pushing at band 16 stays within 100 MHz/V at tt, ss and ff (36.0, 79.1 and 38.3 MHz/V). The tank's amplitude at ss, 1.71 V and -40 °C rose from 0.806 to 0.823 V at band 0 and from 0.817 to 0.833 V at band 16 with 32 units on. div32 still divides up to 4.75 GHz at ss.

At ss and -40 °C the bench's kick pumps the tail gate by about 20 mV, which relaxes through the standby transmission gate over some 20 ns. The bench stopped there on 26 points with the swing still moving, so its sessions now run once more with 6 ns of settling whenever a point still moves. Every point runs again, because the frequency creeps by about 1 MHz meanwhile and a mix of the two settling times read 29.1 % of overlap at one pair of bands.

## Tried

- A shorter PMOS pair (l = 0.3 and 0.25 µm at the same W/L) would halve the capacitance that moves with temperature. The kit's pfet_01v8_lvt has no model below l = 0.35 µm, so the pair could only be made narrower, which lowers the common mode and the swing that the next stages are sized for.
- Fewer fixed fingers move both ends. Each finger raised the top at ff and 105 °C by 4.9 MHz and the bottom at ff and -40 °C by 4.0 MHz.

## Open

At ff and 105 °C the pushing at band 16 is 85.6 MHz/V at 1.89 V, 128.7 MHz/V at 1.8 V and 176.4 MHz/V at 1.71 V, against 100 MHz/V. It was 172.7 MHz/V at 1.71 V with 246 fingers, so the miss comes from the pairs and is not caused by this change.
