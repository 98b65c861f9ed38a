# Bias filter held the oscillator off frequency after a wake

## Symptom

The first bias filter in the core was about 25 kΩ into 2 pF (a pole near 2.5 MHz), with a bypass closed for the first 30 ns after en rises. A wake from the standby operating point at tt (band 0, fine code 32, 90 ns) showed the filtered bias still 36 mV low when the bypass opened, and the frequency then fell from 3.3547 to 3.3511 GHz between 30 and 90 ns, still 0.7 MHz per 10 ns at the end. One fine step is about 0.3 MHz.

## Cause

On wake the tail gate, pulled to vss through standby, takes its charge from the filter capacitor, which dropped by about 0.1 V. The bias mirror can replace that charge only at the few tens of microamperes that its diode gives up as nb sags, so 30 ns of bypass did not bring the capacitor back. Behind 25 kΩ the remainder then settled with a 65 ns time constant. The oscillator is steep in its tail current (about −28 MHz/mA at tt, so about 0.7 MHz for a millivolt on the tail gate), and the tank's ripple also pumps the gate about 2 mV above nb through the transmission gate, which a large resistor turns into a slow offset.

## Fix

The filter resistor is now about 5 kΩ (res_high_po), so the pole is near 13 MHz, which still takes 18 dB off a 100 MHz ripple on nb_dco. The transmission gate to the tail is 6 µm on both sides. The same 90 ns wake then fell from 3.3495 to 3.3461 GHz between 30 and 90 ns with a time constant near 18 ns, set by nb's own recovery in the bias, and moved 0.16 MHz in its last 10 ns. `make drift` judges the 600 ns runs from 100 ns on.

The 600 ns held-code wakes of `make drift` at tt (`runs/dco_drift_tt.log`, schematic) then moved 27.8 kHz at band 0 and 31.8 kHz at band 31 over their last 500 ns, almost all of it in the first 50 ns window, against a fine step of 296.7 kHz.

## Superseded

The 5 kΩ filter still left the oscillator 2.0 MHz fast 40 to 50 ns after a wake at tt, because its bypass was too weak to restore the capacitor and opened with nbf 13.6 mV low. The filter is now about 9 kΩ and 1 pF behind a transmission-gate bypass (see the note on the filter's settling after a wake), and `make drift` judges its runs in 10 ns windows from 40 ns after en rises.
