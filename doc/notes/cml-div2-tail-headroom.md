# cml_div2: no headroom for the mirrored tail

The first CML divider clocked its latches straight from the tank and mirrored its tails from nb with 14 units of w = 4, l = 0.5.

Symptom: in the quadrature bench with the oscillator at tt the four outputs stayed high. The latch outputs moved by 0.1 V around 1.7 V and the tail node sat at 0.05 to 0.13 V. An operating-point check showed nb at 0.94 V for 100 uA, so each tail unit needs about 0.4 V across it, while the clock pair's sources on a tank common mode of 0.94 V leave about 0.1 V. The starved tail gave 0.7 mA per latch, the latch pairs (w = 3) ran at a large overdrive, and the hold-mode loop gain fell below 1: a DC check of one latch found no second stable state.

Fix: the clock is AC-coupled through 100 fF onto a 1.25 V common mode made by a resistor divider, the data and latch pairs were widened to 12 and 16 um and the loads raised to about 500 Ohm. The tail node now sits near 0.3 to 0.45 V and the latch holds a 0.6 V swing.

The bench also kicks the divider outputs with `.ic`: without mismatch the divider starts exactly balanced and stays there.
