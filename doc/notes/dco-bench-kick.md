# DCO bench kick put amperes into the coil

## Symptom

In a crossing run of the dco bench (ff transistors, −40 °C, 1.89 V, high resistors and caps) the sweep stopped at band 0 with "swing still moving in the measurement window". The differential swing started at 8.6 V peak to peak and was still falling 7 ns later.

## Cause

Each point started from `.ic v(p)` and `v(n)` 0.6 V either side of mid-supply. The operating point that ngspice solves for an `.ic` treats the coil as its 3.43 Ω winding, so it started the tank with about 350 mA in the coil, some ten times the energy of the steady swing. At the three sign-off corners the swing had settled enough for the check, which compares the two halves of the window, but at this crossing it had not.

## Fix

The offset is now 67 mV either side, which starts the tank at a voltage zero with about 40 mA in the coil, close to its steady state. The same point then settled to 2.51 V peak to peak at 3.2768 GHz, which a 28 ns run held within 0.5 MHz from 3 ns on. At tt, band 0, a 28 ns run with the new kick drifted by 1 MHz from the 3 to 7 ns window that the bench uses. The old kick had read 16 MHz high there (fmax 3.353 against 3.337 GHz at tt), so the sign-off corners were run again with the new kick.
