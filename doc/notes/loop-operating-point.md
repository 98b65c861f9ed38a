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

The first fix solved the analog part without the converter and started the whole deck from that
state with `uic`. That start left the kit's internal body nodes at 0 V, which `.ic` cannot set,
and cost the first loop run its lock (see the note on the first run's drift).

The IP now has a standby state that is static. `tdc_en` low stops both rings and the pulse path,
`dco_en` low cuts the DCO tail, the DCO buffer and the phase generator, and the logic holds both low
through the transient's own operating point, because d_cosim drives every output low until it is
first stepped. The loop bench therefore runs one transient with no `uic` and no initial
conditions. ngspice finds the standby point by dynamic gmin stepping in about 20 s at tt, the
logic loads its presets 10 ps later (the d_cosim `delay`), and the IP is woken by its own logic:

| REF edge after the wake | Event |
| --- | --- |
| 0 | `standby` sampled low, `dco_en` rises |
| 1 | `tdc_en` rises |
| 4 | `div_hold` falls; the DCO has run for 40 ns, and it needs 15 to 36 ns to start |
| 7 | first converter word that the filter keeps |
| 10 | first code update |
