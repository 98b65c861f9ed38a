# div32: first TSPC stage at 4 GHz, ss

The first div32 gated the DCO clock with a NOR gate driven by the retimed hold, and every stage was the same nine-transistor TSPC flip-flop with a reset device on its output.

Symptom: at ss (1.71 V, 105 C) and 4.0 GHz the first stage's output reached only 1.13 V, so the second stage missed edges. The output of a TSPC stage can only rise while the clock is high, and the NOR gate's series pfets gave a clock of 1.5 V peak with a 44 % high phase. Enlarging the output devices made it worse, because their gates load the precharged node.

Fix: the clock gate was removed and the first stage is clocked straight from the buffer. The retimed reset now pulls the first stage's input node low and cuts its pull-up (a three-high pfet stack), so the output is driven low on every clock pulse while reset lasts and no device fights. The retiming flip-flops sample on the rising edge, so the reset changes while the input node is not driven. The divider then divides by 32 at 4.0 GHz at ss and fails at 4.25 GHz. The plan's fallback (TSPC divide by 16 from the CML divider) is not needed at this margin, which is one 0.25 GHz step.
