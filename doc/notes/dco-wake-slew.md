# DCO woke slowly from standby

## Symptom

A wake transient (en rising through a kit buffer at band 15 with 32 fine units on, the tank kicked by 2 fC) showed no oscillation within 20 ns of en at ss. At tt the swing reached 90 % of its final value only 19 ns after en.

## Cause

Standby pulls the tail gate to vss. On wake the bias output, which is a 100 µA PMOS mirror, has to recharge the gate of the 44-unit tail mirror plus a 0.85 pF decoupling capacitor to about 0.94 V, so the tail current ramps up over some 15 ns before the tank can grow.

## Fix

The decoupling capacitor was removed. By estimate, not by a run, the tail's own gate capacitance (about 0.75 pF) against its overlap capacitance to the tail node (about 50 fF) still divides the 2f ripple of the tail by about 15 on its way to the gate. The dco bench reports the figure as `wake_ns`: 15.3 ns at tt, 19.4 ns at ss and 12.6 ns at ff, and 36 ns in a crossing run at ss, −40 °C and 1.71 V.
