# DCO range drifted with threshold at the crossing corners

## Symptom

The first fixed tank capacitance was NMOS inverted from vss and PMOS inverted from vdd in equal parts. It met the range rows at tt, ss and ff, but the crossing runs moved the whole range far more than the three corners did:

| Run | fmin (GHz) | fmax (GHz) | Overlap (%) |
| --- | --- | --- | --- |
| ss, −40 °C, 1.71 V, high caps | 3.096 | 3.507 | 22.9 |
| ff, 105 °C, 1.71 V, low caps | 3.021 | 3.287 | 55.8 |

That left 24 MHz against the 3.12 GHz limit of fmin and 7 MHz against the 3.28 GHz limit of fmax.

## Cause

The tank common mode sits near mid-supply, where an inversion-mode MOS capacitor is close to its threshold for part of every cycle. A one-point ac run at 0.9 V gave 5.3 fF for a PMOS finger (w = 5, l = 0.2) inverted from vdd at ss and −40 °C, 6.9 fF at tt and 7.7 fF at ff and 105 °C. The fixed part is about half the tank, so this moved the centre of the range by about 2 %.

## Fix

Half of the PMOS fingers now run in accumulation, with source, drain and well at vss. The same ac run gives 12.4, 12.0 and 11.2 fF a finger at those three points, which moves the opposite way. The fine unit was lengthened from l = 0.225 to 0.23 at the same time, to win back some overlap at ss and −40 °C. The sweep of the dco bench (its `sweep` and `figures`), run outside signoff at the two crossings with corner headers built like those of signoff, then gave:

| Run | fmin (GHz) | fmax (GHz) | Overlap (%) |
| --- | --- | --- | --- |
| ss, −40 °C, 1.71 V, high caps | 3.060 | 3.459 | 24.3 |
| ff, 105 °C, 1.71 V, low caps | 3.052 | 3.327 | 56.4 |

At these two crossings the least margin is now 47 MHz (fmax at ff and 105 °C) and 60 MHz (fmin at ss and −40 °C). The overlap at ss and −40 °C stays the tightest figure, because there the MIM units are large and the fine units small.

Two more crossings, with the resistors and caps against the transistors, are tighter. At ss, 105 °C and 1.71 V with low resistors and caps the same sweep gave fmin = 3.105 GHz (15 MHz of margin) and 54 % overlap. At ff, −40 °C and 1.89 V with high resistors and caps, point runs gave 3.277 GHz at band 0 with every unit off, 3 MHz under the 3.28 GHz limit, and 2.924 GHz at band 31 with every unit on. There the high resistors cut the bias and so the tail current (5.3 mW against 7.8 mW at ff), the swing falls, and the inversion-mode capacitors probably spend more of each cycle inverted (not checked by a run). This case misses the range_high row and is open.

The crossing sweeps in this note started each point from the earlier, larger kick described in the note on the bench kick, which read about 16 MHz high at the top of the range at tt. Their fmin margins are likely a little larger and their fmax margins a little smaller than the tables show. The point runs at ff with high resistors and caps used the new kick, and a 28 ns run there confirmed 3.2768 GHz at band 0.

## Superseded

The fixed capacitance is no longer inversion-mode MOS. It moved the frequency with the supply as well as with threshold, and it is now thick-oxide PMOS in accumulation (see the note on supply pushing). The crossing figures above belong to the earlier core, and the crossings have to be run again on the new one.
