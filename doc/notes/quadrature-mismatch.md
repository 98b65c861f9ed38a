# Quadrature error under mismatch

Without mismatch the phase generator is within 0.2 ps at tt, 0.7 ps at ss and 0.04 ps at ff. With the kit's mismatch switched on, the error over 20 fixed-seed samples at tt is 2.3 to 9.3 ps (mean 5.3 ps, 7 of 20 within 4 ps), so the specification's 4 ps is not met.

We split the error of single samples into the CML divider's own part (differential crossings of ip/in and qp/qn against a quarter period) and the delay of each cml2cmos from its differential input crossing to its output edge:

- The divider contributes up to about 2.6 ps. Making its load resistors 16 times larger in area did not change the error, so it comes from the transistors.
- The buffers contribute the rest. Their delay is 170 to 190 ps at tt, and it differs between the four buffers by 3 to 10 ps in a sample, which is about 2 to 5 % of the delay.

Buffer variants tried with the same six seeds on a sinusoidal stand-in for the tank:

| cml2cmos | worst of six, ps |
| --- | --- |
| two AC-coupled self-biased inverter stages, then two inverters | 10.8 |
| the same with every device at twice w and l | 18.6 |
| resistor-loaded pair, one self-biased inverter, two inverters (nfet 1 to 5 um) | 7.1 |
| the same with wider inverters (nfet 1.5 to 6 um), now in circuits/cml2cmos.spice | 5.8 |

A self-biased inverter senses its input single-ended, and longer devices made every stage slower, which raised the spread. The preamplifier switches at the differential crossing and helped. The remaining spread scales with the chain's delay, so closing the row needs either a buffer with a much shorter delay into 30 fF or a correction that couples the four phases, and the power budget of 6 mW for the four buffers is already at 5 mW.

The 20 samples were run as the bench command with the signoff sample header (seeds 1 to 20), two at a time, because `signoff sim ... --samples 20` starts eight simulations at once.

## Later finding and fix

A sensitivity run that stepped one device at a time by its one-sigma mismatch showed that the
statement above about the load resistors is wrong: a one-sigma step of a single generic-poly load
resistor moved two of the four spacings by 0.97 ps. The loads are now res_high_po_5p73
(`cml-div2-load-mismatch.md`), and the buffer is a resistor-loaded preamplifier into one
self-biased inverter and one driver, with about 103 ps of delay (`cml2cmos-delay-spread.md`).
Over the same 20 seeds at tt the worst error is then 2.42 ps and the mean 1.45 ps.
