# Oscillator bench points settled slowly

## Symptom

With the new fixed capacitance and the 32-unit tail, a 12 ns run of the oscillator at tt (band 0, every fine unit off) rose from 3.3478 GHz in the 2 to 4.5 ns window to 3.3504 GHz in the 6 to 12 ns window. The core current fell from 3.85 to 3.59 mA over the same time, and the swing from 1.16 to 1.02 V.

## Cause

There were two causes.

- Each point started from `.ic` values 67 mV either side of mid-supply. The tank's own common mode is 1.02 V at tt with the smaller tail (a plain operating point gives exactly that), so the common mode had to move by 0.12 V through the fixed capacitors, and the frequency followed it for about 10 ns.
- The oscillation's ripple on the tail node pumped the tail gate about 20 mV above the filtered bias through the 2 µm transmission gate. With the bias filter behind the gate, the charge drained only through the gate's own resistance, with a time constant near 3 ns.

A third fault showed in the first sweep with the bias on the oscillator's supply: the standby power read 0.94 mW, because the bench subtracted the bias sense current with the wrong sign.

## Fix

- Points now start from their own operating point and get a differential kick of about 1.4 pC (70 mA for 15 ps with 5 ps edges), which starts the tank close to its steady swing with its common mode already in place.
- The transmission gate is 6 µm on both sides, which ties the gate ripple to the 2 pF filter capacitor.
- The core current is the sum of the supply and sense currents, which ngspice reports with opposite signs. A known-answer test holds the sign.

With the first two changes, the same 12 ns run held 3.3520 to 3.3522 GHz from 3 ns on, and the bench window (2 to 4.5 ns) reads about 0.3 MHz under the settled value at that point. Every point starts the same way, so the error is common to the band ends.
