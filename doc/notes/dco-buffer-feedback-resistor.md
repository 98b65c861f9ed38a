# DCO buffer: feedback resistor too small

The first dco_buffer used `sky130_fd_pr__res_high_po_0p35` with l = 10 as the feedback resistor of its self-biased input inverters, taken to be about 60 kOhm. That device is about 320 Ohm/sq, so it gave 11 kOhm, and the inverter's Miller gain brought the high-pass corner of the AC coupling up to about 3 GHz.

Symptom: in `signoff sim` of the div32 bench at tt the buffer's duty cycle drifted from 26 % to 82 % over the first 20 ns, and above 3.25 GHz the divider fell from divide by 2 to divide by 4 in its first stage (toggle_max_ghz = 3.25).

Fix: `sky130_fd_pr__res_xhigh_po_0p35` with l = 10, about 70 kOhm in an operating-point check. The same divider then divided by 32 up to 4.0 GHz at tt with the clock gate still in place.
