# Oscillator frequency followed its supply

## Symptom

The first core moved −324 MHz per volt of its supply at tt (band 16, fine code 32, ±50 mV). Over the ±5 % supply range that is ±29 MHz, about 1.5 fine ranges. Replacing its inversion-mode fixed capacitors with thin-oxide PMOS in accumulation (pfet_01v8_hvt, w = 5, l = 0.5, source, drain and well at vss) gave −159 MHz/V, and with thick-oxide PMOS in accumulation (pfet_g5v0d10v5) −136 MHz/V. An ideal linear capacitor of the same value, put in for one run, gave −47 MHz/V.

## Cause

The PMOS pair sets the tank common mode at vdd less its own gate drive, so the common mode follows the supply (0.76 V/V at tt with the 44-unit tail, 0.85 to 0.95 V/V with the smaller tails tried). Capacitors to vss see all of that shift.

- Inversion-mode MOS crosses threshold inside the swing, so its capacitance changes by half with the common mode.
- Thin-oxide accumulation devices stay sloped: about 9 to 13 % from 0.5 to 1.3 V.
- Every accumulation device loses capacitance below its flat-band knee. The swing's trough sat near 0.25 V, so a higher supply lifted the trough out of the knee and added capacitance.

A one-point ac run at 3.2 GHz gives, for one device of w = 5 µm:

| Device (l) | Corner | 0.3 V | 0.5 V | 0.9 V | 1.5 V |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8, inverted (0.3) | tt | 6.36 fF | 8.67 fF | 12.62 fF | 13.34 fF |
| pfet_01v8_hvt, accumulation (0.5) | tt | 17.13 fF | 18.47 fF | 19.88 fF | 21.17 fF |
| pfet_g5v0d10v5, accumulation (0.5) | tt | 5.85 fF | 7.31 fF | 7.70 fF | 7.78 fF |
| pfet_g5v0d10v5, accumulation (0.5) | ss, 105 °C | 5.15 fF | 6.49 fF | 7.59 fF | 7.68 fF |
| pfet_g5v0d10v5, accumulation (0.5) | ff, −40 °C | 6.61 fF | 7.67 fF | 7.80 fF | 7.88 fF |

The thick-oxide device is flat within 2 % above about 0.5 V at tt, but at ss its knee reaches 0.7 V.

## Fix

- The fixed capacitance is pfet_g5v0d10v5 (w = 5, l = 0.5) in accumulation, 246 fingers a side at first and 242 now (oscillator notes, Bottom of the oscillator range at ss with low resistors and caps).
- The tail mirror is 26 units instead of 44 and the PMOS pair 110 µm instead of 80 µm. The smaller swing and the higher common mode keep the trough at 0.57 to 0.65 V at ss, above most of the knee.

Pushing of the 32-unit tail at ss was −117 MHz/V, of 28 units −91, and of 26 units with the wider pair −66 (central difference). The bench prints the steeper of the two one-sided slopes. For the final core, `make tuning` (`runs/dco_tt.log`, `runs/dco_ss.log`, `runs/dco_ff.log`, schematic) gave:

| Corner | Pushing | Tail current pushing | Core power | Swing | fmin | fmax | Overlap |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | −34.7 MHz/V | −28.0 MHz/mA | 4.55 mW | 0.88 V | 3.037 GHz | 3.356 GHz | 47.9 % |
| ss | −77.9 MHz/V | −16.7 MHz/mA | 4.14 mW | 0.85 V | 2.996 GHz | 3.365 GHz | 35.4 % |
| ff | −37.0 MHz/V | −33.2 MHz/mA | 4.86 mW | 0.87 V | 3.075 GHz | 3.344 GHz | 58.4 % |

The crossings (ss cold, ff hot at low supply, passives against transistors) were not run on this core.

The cost is swing: the tank's differential amplitude is about 0.9 V at tt against 1.38 V before, and the core takes about 4.5 mW. The next stages (dco_buffer, div32, cml_div2) see that smaller drive. The oscillator is also steep in its tail current (the bench's `pushing_mhz_per_ma`), because the swing moves the trough through the knee, so noise on nb_dco matters more than it did.
