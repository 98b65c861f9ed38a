# Bottom of the oscillator range at ss with low resistors and caps

## Symptom

With 239 fixed fingers a side, band 31 with all 64 fine units on gave 3122.6 MHz at ss, 1.71 V and 105 °C with the kit's low resistors and caps, against at most 3.12 GHz. That is the crossing of passives against transistors at the slow corner. The same tank gave 3015.7 MHz with ss's own high passives, and the bottom at ff and -40 °C, whose passives are low, was 3098 MHz.

The dco bench itself read 3119.0 MHz there and so showed no fault. Its 6 ps trapezoidal step runs a resonance slow by (ωh)²/12, 0.12 % or 3.6 MHz at that frequency.

## Cause

We had sized the fixed capacitance for equal margins at the top at ff and 105 °C and at the bottom at ff and -40 °C, the two corners whose passives are low. The coarse bank's MIM capacitors are about 11 % smaller with low caps, so the bottom rises by about 107 MHz against ss's own passives. At ss and 105 °C that lifts the bottom 25 MHz above the ff corner. The crossing runs of the range had covered ff at 105 °C and ss at -40 °C, each with its corner's own passives, and none took the passives against the transistors.

## Fix

- The dco bench takes the trapezoidal period error out of each frequency, using the steps of its own window, to second order in ωh. At band 31 on that crossing the corrected figure was 3122.61, 3122.58 and 3122.57 MHz at 6, 3 and 1.5 ps steps.
- The condition `low_passives = 1` swaps the kit's low resistor and cap files into signoff's corner header, and `high_passives = 1` the high ones. The own row `range_low_ss_low_passives` holds the bottom at ss with low passives, beside `range_high_ff_hot`, and `make tuning` records that point with the corners.
- The fixed capacitance is 242 fingers a side. Each finger lowered the bottom at that crossing by 4.0 MHz and the top at ff and 105 °C by 4.9 MHz, so three fingers leave 9.6 MHz at the bottom and 8.0 MHz at the top.

`make tuning` at commit 68055c5 (`runs/dco_*.log`) gave the figures below on the schematic, with the period error taken out.

| Run | fmin | fmax | Overlap | Fine step | Band for 3.2 GHz | Pushing |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 3.0472 GHz | 3.3691 GHz | 47.9 % | 297.1 kHz | 15 | -35.5 MHz/V |
| ss (1.71 V, 105 °C) | 3.0044 GHz | 3.3777 GHz | 35.4 % | 283.2 kHz | 13 | -77.4 MHz/V |
| ff (1.89 V, -40 °C) | 3.0859 GHz | 3.3583 GHz | 58.4 % | 309.5 kHz | 17 | -38.5 MHz/V |
| ff, 1.89 V, 105 °C | 3.0371 GHz | 3.2880 GHz | 59.6 % | 305.0 kHz | 9 | -83.3 MHz/V |
| ss, 1.71 V, 105 °C, low R and C | 3.1104 GHz | 3.3750 GHz | 53.7 % | 260.5 kHz | 20 | -165.5 MHz/V |

The other crossings (`runs/crossings.md`) hold both ends: ff at 105 °C and 1.71 V reaches 3.3078 GHz, ss at -40 °C spans 3.0491 to 3.4435 GHz, and ff at -40 °C with high passives spans 3.0048 to 3.3695 GHz. The quadrature bench at ss and -40 °C gave 7.599 ps worst of 20 samples against 7.587 ps with 239 fingers (`runs/quadrature_ss_cold.log`).

## Open

- At ss with low passives the supply pushing is 165.5 MHz/V. The low bias resistor raises the tail from 2.43 to 3.10 mA there, and with it the swing, so the pairs' capacitance follows the supply as it does at ff and 105 °C.
- At ss and -40 °C with low passives the bottom is 3.1292 GHz. No count of fixed fingers meets that together with the top at ff and 105 °C, so that crossing of three ranges would need a wider range from the banks.
