Written by `signoff run signoff/pll.toml` (spec/table.md) in the clean-clone CI run of commit 19404d1, recorded by `make ci-record`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached, all coarse and fine units on | at most 3.12 | 3.0696 | GHz | ff | 2.9894 | 3.0696 | met on the schematic |
| highest frequency reached, all units off | at least 3.28 | 3.3368 | GHz | ff | 3.3368 | 3.3564 | met on the schematic |
| least overlap of adjacent coarse bands, as a share of the fine range | at least 20 | 35.442 | % | ss | 35.442 | 58.454 | met on the schematic |
| cold lock with band search, phase error under 10 ps | at most 6 |  | us |  |  |  | not measured |
| relock from standby with codes kept, phase error under 10 ps | at most 1 |  | us |  |  |  | not measured |
| tracking bandwidth after normalisation | at least 1.5, at most 2.5 |  | MHz |  |  |  | not measured |
| tracking peaking after normalisation | at most 1 |  | dB |  |  |  | not measured |
| integrated jitter 10 kHz to 50 MHz, estimated from .noise and simulated sensitivities | at most 2 |  | ps |  |  |  | not measured |
| integrated jitter, stretch target | at most 1.5 |  | ps |  |  |  | not measured (stretch) |
| reference spur from detector and oscillator benches with the oscillator gain | at most -40 |  | dBc |  |  |  | not measured |
| worst quadrature error of the untrimmed 1.6 GHz phases over mismatch samples | at most 4 | 2 | ps | tt sample 15 | 0.422 | 2 | met on the schematic |
| whole IP with the phase generator, transistors, in lock | at most 50 |  | mW |  |  |  | not measured |
| slope of the converter's quantization noise spectrum below 20 MHz, second order near 40 | at least 30 | 26.989 | dB/dec | tt | 26.989 | 26.989 | missed on the schematic |
| in-band quantization noise over 2 MHz from a 1,024-sample transient | at most 0.3 |  | ps |  |  |  | not measured (stretch) |
| settled phase error of the whole IP on transistors with its logic | at most 10 |  | ps |  |  |  | not measured |
| settled phase error in tracking, behavioural oscillator and dividers fitted at the corner, transistor converter and logic | at most 10 |  | ps |  |  |  | not measured |
| ten reference cycles on transistors started in lock: converter count against the simulated input | at most 2 |  | LSB |  |  |  | not measured |
| ten reference cycles on transistors started in lock: the fine code corrects a phase offset in the right direction | at least 1 |  |  |  |  |  | not measured |
| model against the whole-transistor loop on the phase-step response | at most 20 |  | % |  |  |  | not measured |
| model against the settling run on the phase-step response | at most 20 |  | % |  |  |  | not measured |
| failed checks of the self-checking logic bench around the model | at most 0 | 18 |  | tt | 18 | 18 | missed |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| routing violations of the logic in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst slack at the slow corner with a 5 % derate | at least 0 | -0.947 | ns | tt | -0.947 | -0.947 | missed |
| worst slack at the fast corner with a 5 % derate | at least 0 | 0.095 | ns | tt | 0.095 | 0.095 | met |
| highest clock at which the buffer and div32 still divide by 32; the first TSPC stage must reach 4 GHz at ss | at least 4 | 4.75 | GHz | ss | 4.75 | 8 | met on the schematic |
| magnitude of the oscillator's frequency change per volt of vdd_dco at band 16 and fine code 32, steeper side of a 50 mV step either way | at most 100 | 76.962 | MHz/V | ss | 35.585 | 76.962 | met on the schematic |
| bias start-up from a supply ramp, within the 0.6 us that cold lock allows for bias and oscillator start | at most 500 | 374.9 | ns | ss | 307 | 374.9 | met on the schematic |
| converter samples whose stage-2 counter and phase register disagree away from the counter's edge | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| highest level of ring 1's band-control input over the converter records, against the 1.8 V devices' rating | at most 1.95 | 1.8419 | V | tt | 1.8419 | 1.8419 | met on the schematic |
| highest level of ring 2's band-control input, TIN gated by QE1, over the converter records, against the 1.8 V devices' rating | at most 1.95 | 1.8457 | V | tt | 1.8457 | 1.8457 | met on the schematic |
| stage-2 gain error of the converter under device mismatch, ring 2's phase against ring 1's inside the QE1 windows | at most 0.5 | 0.86297 | % | tt sample 6 | 0.030177 | 0.86297 | missed on the schematic |
| state nodes of the converter, dividers and phase generator whose standby level differs by more than a tenth of the supply between the operating points solved plainly, from every state node high and from every state node low | at most 0 |  |  |  |  |  | not measured |
