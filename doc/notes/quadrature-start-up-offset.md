# Quadrature bench: offset left by the start-up kick

The oscillator is started with `.ic` on p and n. In the first quadrature runs that kick charged the divider's clock coupling capacitors unequally, and the two clock nodes still differed by 0.29 V in mean after 8 ns, through a 60 kOhm bias resistor.

Symptom: error_ps = 38.7 at tt with no mismatch, falling slowly over a 20 ns run.

Fix: the bench now gives the divider's clock nodes the same kick as the tank, and the bias resistors were lowered to about 13 kOhm (a 100 MHz corner). The spacing error then settles to below 0.3 ps within 10 ns, and the bench measures after 10 ns.
