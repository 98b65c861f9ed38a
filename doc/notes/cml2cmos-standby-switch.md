# cml2cmos: standby switch in the bias feedback

The cml2cmos buffer got an `en` port that cuts its current in standby. The preamplifier's resistor tail returns to vss through a wide nfet switch, and the self-biased inverter must also stop conducting, because its bias resistor holds it at its trip point.

Symptom: the first cut opened the inverter's bias feedback with a minimum-size transmission gate in series with the 31 kOhm resistor, and pulled the coupled node low in standby. The quadrature bench at tt with mismatch (seeds 1 to 14, bench command with a mismatch header) gave a mean error of 2.4 ps and 4.44 ps at seed 12, against the 4 ps of the specification. The earlier buffer in the same deck gave 0.74 to 1.93 ps over five seeds. With the earlier cml2cmos and the new CML divider two seeds gave 0.75 and 1.20 ps, and with the new cml2cmos and the earlier divider 1.05 and 3.54 ps.

Cause: the gate sat on `first`, which swings from rail to rail at 1.6 GHz. Its resistance, a few kOhm and strongly dependent on that swing and on the gate's own threshold mismatch, joined the bias resistor, whose current at that frequency shapes the coupled node's edge. The resistor is wide for matching for exactly that reason.

Fix: the feedback path is left as it was. A wide pfet header (20 um) in series with the inverter's pfet, which only drives the untimed edge, opens in standby, and a minimum nfet pulls `first` low. The bias resistor then takes the coupled node low as well, so nothing conducts and the output rests high. Over seeds 1 to 20 the same bench then gave a worst error of 3.33 ps (seed 5) and a mean of 1.80 ps:

| Seeds | Error, ps |
| --- | --- |
| 1 to 5 | 2.44, 0.84, 1.18, 1.53, 3.33 |
| 6 to 10 | 1.28, 2.09, 1.26, 2.26, 1.55 |
| 11 to 15 | 2.28, 1.75, 1.81, 2.26, 0.74 |
| 16 to 20 | 2.25, 1.76, 2.17, 1.03, 2.18 |

This is above the 2.42 ps worst and 1.45 ps mean recorded before the standby switches and the last oscillator changes, with the oscillator now running at 3.18 GHz at the bench's band. Each added device also takes its own mismatch draw and moves the draws of those after it, so single seeds cannot be compared across netlists, only the spread.
