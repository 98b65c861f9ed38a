# Oscillator ran fast for 100 ns after a wake

## Symptom

The loop woken from standby locked about 5.7 fine units (1.7 MHz) below the preset that a held-code run had measured 40 to 57 ns after the wake, and DIV slipped by about 5 ps a cycle between 60 and 95 ns while the codes were still held. The proportional path then held a steady offset of about 14 ps.

We woke the oscillator alone from its standby operating point, as `make drift` builds it, at band 14 and fine code 39 (tt, schematic, 300 ns), with the supply through 1 nH and 0.2 Ω and the IP's 40 pF of decoupling. The frequency in 10 ns windows, against its value at 290 to 300 ns, and the filter nodes against their own final values were:

| After en (ns) | Frequency (kHz) | nb (mV) | nbf (mV) | Tail gate (mV) |
| --- | --- | --- | --- | --- |
| 20 to 30 | +5984 | −4.8 | −17.0 | −17.7 |
| 30 to 40 | +3537 | −2.5 | −9.5 | −9.9 |
| 40 to 50 | +2002 | −1.4 | −5.3 | −5.5 |
| 50 to 60 | +1115 | −0.8 | −2.9 | −3.0 |
| 70 to 80 | +341 | −0.3 | −0.9 | −0.9 |
| 90 to 100 | +102 | −0.1 | −0.3 | −0.3 |

The same wake on an ideal supply differed by under 20 kHz in every window, so the supply and its decoupling play no part.

## Cause

The tail gate was still below its final voltage. The filter loses charge to the tail gate at the wake, and only nb's diode can restore it: 100 µA with a transconductance of 0.58 mS (1.7 kΩ) at tt. The bypass was two standard NMOS switches in series, each passing 0.94 V from a 1.8 V gate with the body effect, so it added about 1 kΩ, and the filter (2 pF and the tail gate) came back with a time constant near 13 ns. The bypass therefore opened at 29 ns with nbf still 13.6 mV low. From then on the remainder decayed through the 5 kΩ filter resistor and the diode, with a time constant of 17 ns (a ratio of 0.55 every 10 ns in the table). The tank moves by 0.36 MHz for a millivolt on the tail gate at tt (2.0 MHz for 5.5 mV in the table), so it took until 90 ns to come within 100 kHz.

A deck with only the bias, the filter, the standby switches and the tail device at its dc drain voltage gave the same deficit (−4.8 mV on the tail gate at 40 to 50 ns), so the tank's ripple is not the cause. The bias's own mirror gate (pb) moved by under 0.02 mV.

## Fix

The filter now settles while the bypass is closed.

- The filter capacitor is about 1 pF (22 µm square) and the resistor about 9 kΩ, so the filter's time constant after the bypass opens stays at 17 ns. In an ac run from a current injected at nb, the tail gate lies 18.2 dB below nb at 100 MHz at tt, as before (20.9 and 15.8 dB at ss and ff, within 0.3 dB of before).
- The bypass is a transmission gate, an LVT NMOS of 4 µm beside a standard PMOS of 12 µm, driven by a kit and2 of en and the delayed inverse of en and by a kit inverter. With the smaller capacitor the filter comes back with a time constant of about 4 ns. The PMOS is three times the NMOS, so the charges that the two halves release when they open nearly cancel at tt, ss and ff.
- The wake delay is about 25 ns at tt (34 ns at ss, 19 ns at ff), and the bypass now opens with nbf 0.3 mV below its final value at tt (0.6 mV at ss, 0.1 mV at ff).

The same held-code wakes (schematic, band 14, fine code 39, supply through the package), against the last window of each run, then gave:

| After en (ns) | tt, 150 ns (kHz) | ss, 150 ns (kHz) | ff, 100 ns (kHz) |
| --- | --- | --- | --- |
| 20 to 30 | +297 | +589 | +290 |
| 30 to 40 | +113 | +197 | +120 |
| 40 to 50 | +59 | +64 | +52 |
| 50 to 60 | +30 | +35 | +19 |
| 60 to 70 | +15 | +18 | +4 |

From 40 ns on the frequency is within 100 kHz, a third of a fine step, at every corner. The final frequency at tt (3.191882 GHz) is that of the old filter within 3 kHz.

`make drift` now records 10 ns windows from 40 ns after en rises and prints the largest departure from the last window as `wake_settle_khz`. Its 600 ns wakes at tt (`runs/dco_drift_tt.log`, schematic, fine code 32) gave 57.9 kHz at band 0 and 60.1 kHz at band 31, against a fine step of 297.6 kHz. Over the same windows the frequency spanned 58.1 and 64.5 kHz, which is not comparable with the earlier 28 and 32 kHz, because those were taken from 100 ns on.

The dco bench on the new filter (`signoff sim signoff/pll.toml dco`, schematic) still meets its rows:

| Corner | fmin (GHz) | fmax (GHz) | Overlap (%) | Pushing (MHz/V) | Fine step (kHz) | wake_ns | Standby (nW) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.0316 | 3.3476 | 47.96 | 35.6 | 297.6 | 11.7 | 2.1 |
| ss | 2.9894 | 3.3563 | 35.23 | 77.2 | 281.2 | 16.0 | 13.0 |
| ff | 3.0696 | 3.3368 | 58.45 | 37.4 | 309.5 | 9.1 | 1.7 |

The wake is faster than in the earlier bench logs (19.8, 22.9 and 14.1 ns), because the bypass now restores the tail gate while the swing grows. The bias bench, now loaded with 1.2 pF for the filter and the tail gate, starts up in 339, 375 and 307 ns. The bench's short point runs read band 14 at fine code 39 as 3.19008 GHz at tt, 1.8 MHz below the settled 3.19188 GHz, because the start from the operating point pumps nbf up by about 2.7 mV in the first nanoseconds. With the old filter the same point read 3.19046 GHz (1.6 mV on nbf).
