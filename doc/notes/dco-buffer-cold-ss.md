# DCO buffer: no clock at ss and -40 C

The dco_buffer's first two stages are AC-coupled inverters held at their trip point by a feedback resistor. At ss and -40 C half the supply is only about 0.15 V above threshold, so these stages have almost no gain at 3.2 GHz.

Symptom: a run of the div32 bench's toggle check outside CI, with the ss models at -40 C and 1.71 V and the 1.2 V differential stand-in swing, divides by 32 at 2.0 and 2.5 GHz and fails from 2.75 GHz up. At 3.2 GHz the first stage gives 0.67 V peak to peak from 0.55 V, the second 0.5 V, the third no longer crosses the driver's trip point and the divider clock stays high, so the retimed reset is never released. The same check at ff, 105 C and 1.71 V divides up to 6 GHz, the highest step tried.

Tried and not kept, because both lost the 4 GHz margin at ss and 105 C and still failed cold:
- a resistor-loaded pair on a 1.27 V input common mode, then one self-biased inverter (with 1.6 and 3 kOhm loads);
- the same pair followed by a mirror-loaded pair and plain inverters.

## With the real tank swing

The div32 bench now drives the buffer from the oscillator itself. With the core of that time (about 1.16 V differential amplitude at ss, -40 C, 1.71 V) the unchanged buffer divided at the top of the range, 3.358 GHz. The core was then changed to a smaller tail for its accumulation-mode fixed capacitance, and the amplitude fell to 1.02 V.

Symptom: at ss, -40 C, 1.71 V, band 0 with no fine units (3.403 GHz), the divider clock stayed between 1.47 and 1.78 V and div32 gave no edge. A stand-in of the same swing (0.5 V a side through 180 Ohm) showed every stage swinging about 1 V but slowly, each with a gain near one, and the driver's output reaching only 0.4 V.

Cause: the standard nfet and pfet thresholds at -40 C add up to nearly the 1.71 V supply, so at the trip point both devices of a self-biased inverter have almost no overdrive. Low-threshold nfets in the first two stages alone made their output swing full, but the standard driver behind them then had a higher trip point than the signal's centre and its output stayed low. Low-threshold pfets need a length of 0.35 um, and a chain built of them failed at 3.5 GHz at ss and 105 C.

Fix: every nfet of the inverter chain is `nfet_01v8_lvt`, the pfets stay standard, so all stages keep one trip point. The first stage is 1.5 times wider and its coupling capacitors grew from 4 to 5 um square to keep the ratio to its input. On the stand-in of 0.5 V a side through 180 Ohm the chain then divides by 32 up to 4.25 GHz at ss and -40 C (fails at 4.5), up to at least 4.5 GHz at ss and 105 C, and at 6 to 7 GHz at tt and at ff (both ends of the temperature range). At ss and -40 C it still divides at 3.4 GHz with 0.4 V a side.

The div32 bench at ss, -40 C, 1.71 V with high resistors and capacitors, driven by the oscillator of the working tree (0.92 V amplitude, one more core change later), then divided at the top of the range (3.428 GHz) and at band 18 (3.187 GHz), and its stand-in sweep reached 4.0 GHz (fails at 4.25). The run is in the crossings record of the runs folder. The low-threshold first stage draws more standing current, and the buffer with div32 took 1.02 mW in that run.
