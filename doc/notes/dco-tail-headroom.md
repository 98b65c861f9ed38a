# DCO tail mirror had no headroom

## Symptom

The first core, with standard-threshold cross-coupled pairs and the standby switch in series with the tail mirror, oscillated at tt with a 2.4 mA supply current against a 3.9 mA target. The operating point showed the tail node at 8 mV and the mirror deep in triode.

## Cause

In the kit's models the 1.8 V devices need about 0.9 V of gate drive each for 2 mA at practical widths (nfet_01v8 carries about 33 µA per µm at 0.9 V, pfet_01v8 about 12 µA per µm). The NMOS and PMOS gate voltages stacked to more than the supply, so nothing was left for the mirror (which needs about 0.3 V at l = 0.5) or for the series switch.

## Fix

- The pairs use nfet_01v8_lvt (40 µm) and pfet_01v8_lvt (80 µm, l = 0.35), which leave the tail at about 0.2 V at tt.
- The standby switch moved from the tail path into the tail gate line (a transmission gate from nb and a pull-down), so it costs no headroom.
- The mirror is 44 units, because at 0.2 V it delivers less than its nominal 100 µA a unit. The core then takes about 6.5 mW at tt.

The band-16 transient at tt then ran at 3.5 to 3.6 mA with a 1.4 V differential amplitude.
