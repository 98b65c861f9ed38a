# cml2cmos: delay spread of the slow self-biased inverter

The first cml2cmos converted the preamplifier's `pre` output through an AC-coupled, self-biased inverter (nfet 1.5 um, pfet 3 um) and two more inverters. Its delay from the differential input crossing to the output was 190 ps at tt.

Symptom: sixteen buffers in one deck, all driven by one recorded divider output waveform, had a delay spread of 3.2 ps rms at tt (seed 1). In the quadrature bench the buffers set most of the error, and 13 of 20 samples were above 4 ps.

Cause: after the preamplifier the chain took 175 ps in three inverter stages of small devices, 82 ps of it in the self-biased stage. The output's rising edge was timed there by the 3 um pfet, which carries 8.7 mV of threshold mismatch. A sensitivity run stepped each MOSFET by its one-sigma threshold mismatch. That pfet moved the delay by 1.7 ps, the self-biased nfet and the next nfet by 0.5 ps each, and the preamplifier pair by at most 0.27 ps. Together the MOSFETs gave 1.9 ps rms. The run did not step the resistors.

Fix:
- The inverter now takes `preb`, whose rising edge times the output's rising edge, so one inverter less is needed.
- The preamplifier runs at 0.77 mA into 1.2 kOhm high_po loads, which gives a 0.9 V swing.
- The self-biased nfet, which now times the rising output, is 10 um wide (2.7 mV of mismatch), and the output pfet is 20 um wide. Only the rising edge is timed, so the output duty cycle was let go to 59 % at tt (61 % at ss, 58 % at ff).

The delay falls to 104 ps, and the spread of the sixteen buffers to 0.79 ps rms. The same sensitivity run gives 0.52 ps rms for the MOSFETs, the largest share being 0.39 ps from the self-biased nfet. The four buffers take 7.5 mW at tt instead of 5.0 mW.

A second failure appeared on the way. With a 130 fF coupling capacitor and a 36 kOhm bias resistor, the coupled nodes had not settled after the bench's 10 ns, because the kicked divider outputs start the buffers from different points. This gave 2.3 ps without any mismatch. A 75 fF capacitor with a 31 kOhm resistor settles in time (0.22 ps without mismatch). A lower resistor was tried as well, but the 14 kOhm `xhigh_po_0p35` raised the spread to 1.2 to 1.35 ps rms. The bias resistor therefore uses the 0.69 um width, so its mismatch stays small.
