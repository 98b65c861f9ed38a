Written by `signoff run signoff/pll.toml` (spec/table.md), from `.ci/run` in a clean clone of commit 07a1412, with an empty HOME; verdict SIGNOFF OPEN, pytest 138 passed and 1 expected failure.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, all coarse and fine units on | at most 3.12 | 3.0416 | GHz | ff | 2.9858 | 3.0416 | met on the schematic |
| highest frequency reached, all units off | at least 3.28 | 3.3083 | GHz | ff | 3.3083 | 3.3539 | met on the schematic |
| least overlap of adjacent coarse bands, as a share of the fine range | at least 20 | 36.64 | % | ss | 36.64 | 59.233 | met on the schematic |
| cold lock with band search, phase error under 10 ps | at most 6 |  | us |  |  |  | not measured |
| relock from standby with codes kept, phase error under 10 ps | at most 1 |  | us |  |  |  | not measured |
| tracking bandwidth after normalisation | at least 1.5, at most 2.5 |  | MHz |  |  |  | not measured |
| tracking peaking after normalisation | at most 1 |  | dB |  |  |  | not measured |
| integrated jitter 10 kHz to 50 MHz, estimated from .noise and simulated sensitivities | at most 2 |  | ps |  |  |  | not measured |
| integrated jitter, stretch target | at most 1.5 |  | ps |  |  |  | not measured (stretch) |
| reference spur from detector and oscillator benches with the oscillator gain | at most -40 |  | dBc |  |  |  | not measured |
| worst quadrature error of the untrimmed 1.6 GHz phases over mismatch samples | at most 4 | 2.424 | ps | tt sample 14 | 0.607 | 2.424 | met on the schematic |
| whole IP with the phase generator, transistors, in lock | at most 50 |  | mW |  |  |  | not measured |
| slope of the converter's quantization noise spectrum below 20 MHz, second order near 40 | at least 30 |  | dB/dec |  |  |  | not measured |
| in-band quantization noise over 2 MHz from a 1,024-sample transient | at most 0.3 |  | ps |  |  |  | not measured (stretch) |
| settled phase error of the whole IP on transistors with its logic | at most 10 |  | ps |  |  |  | not measured |
| settled phase error in tracking, behavioural oscillator and dividers fitted at the corner, transistor converter and logic | at most 10 |  | ps |  |  |  | not measured |
| ten reference cycles on transistors started in lock: converter count against the simulated input | at most 2 |  | LSB |  |  |  | not measured |
| ten reference cycles on transistors started in lock: the fine code corrects a phase offset in the right direction | at least 1 |  |  |  |  |  | not measured |
| model against the whole-transistor loop on the phase-step response | at most 20 |  | % |  |  |  | not measured |
| model against the settling run on the phase-step response | at most 20 |  | % |  |  |  | not measured |
| failed checks of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations of the logic in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst slack at the slow corner with a 5 % derate | at least 0 | -15.011 | ns | tt | -15.011 | -15.011 | missed |
| worst slack at the fast corner with a 5 % derate | at least 0 | -0.18 | ns | tt | -0.18 | -0.18 | missed |
| highest clock at which the buffer and div32 still divide by 32; the first TSPC stage must reach 4 GHz at ss | at least 4 | 4 | GHz | ss | 4 | 8 | met on the schematic |
| bias start-up from a supply ramp, within the 0.6 us that cold lock allows for bias and oscillator start | at most 500 | 376.9 | ns | ss | 309 | 376.9 | met on the schematic |
