# DCO buffer: no clock at ss and -40 C

The dco_buffer's first two stages are AC-coupled inverters held at their trip point by a feedback resistor. At ss and -40 C half the supply is only about 0.15 V above threshold, so these stages have almost no gain at 3.2 GHz.

Symptom: a run of the div32 bench's toggle check outside CI, with the ss models at -40 C and 1.71 V and the 1.2 V differential stand-in swing, divides by 32 at 2.0 and 2.5 GHz and fails from 2.75 GHz up. At 3.2 GHz the first stage gives 0.67 V peak to peak from 0.55 V, the second 0.5 V, the third no longer crosses the driver's trip point and the divider clock stays high, so the retimed reset is never released. The same check at ff, 105 C and 1.71 V divides up to 6 GHz, the highest step tried.

Tried and not kept, because both lost the 4 GHz margin at ss and 105 C and still failed cold:
- a resistor-loaded pair on a 1.27 V input common mode, then one self-biased inverter (with 1.6 and 3 kOhm loads);
- the same pair followed by a mirror-loaded pair and plain inverters.

This case is open. The buffer needs gain that does not depend on the inverter overdrive at mid-supply, for example a biased differential stage with more swing before the conversion to CMOS.
