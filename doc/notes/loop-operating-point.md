# Whole-PLL deck without a DC solution

## Symptom

With the slimmed converter (own TSPC registers, Schmitt-trigger phase-0 buffers) and the new
CML-to-CMOS buffers, the loop bench's first deck stopped in ngspice's operating point: dynamic and
true gmin stepping failed, source stepping failed with a singular matrix at a buffer's coupled
node, and the transient operating point that ngspice falls back to had not finished after 22
minutes. The same options with more steps, a larger gmin, and KLU in place of SPARSE all ended in
the same fallback.

## Cause

The rings and the regenerative registers of the converter have several DC solutions, and
stepping toward one of them fails. At zero supply during source stepping, the buffer's inverter
is off and its coupled node has no DC path. The earlier converter's operating point converged,
but it sat with the rings at mid-supply and drew 0.6 A.

## Fix

The loop bench solves the DC state of everything but the converter (bias, oscillator with the
preset codes, dividers, phase generator), which converges in seconds, and starts the whole deck
from that state with `uic`. The converter starts from zero and resolves in its first nanosecond,
and its rings no longer start from the metastable point. A 14 ns run at tt confirmed that TIN,
DIV and the converter words all toggle.
