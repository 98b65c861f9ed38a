# Ring 2 gated at each stage

## Symptom

Gating each ring stage by a series pfet and nfet placed between its drive devices and its output node stopped the node cleanly, but in the ring-only testbench at tt the ring fell to fL = 0.449 GHz and fH = 0.960 GHz (LSB 108.7 ps against 78.3 ps for the shared-rail ring under the same loads). Widening the series devices to 12 um and 6 um, or raising the tail to 45 units, left the ring at about 0.45 GHz.

## Cause

With the gate devices beside the output, the drains of every drive device sit on the node behind them and swing with the output, so each stage switches its own junctions plus both gate devices. Widening the gate devices only adds capacitance.

## Fix

Each stage now has its own header (pfet, 12 um) from vdd and its own footer (nfet, 6 um) to the shared tail, on the rail side of its drive devices. The ring-only testbench at tt gave fL = 0.665 GHz, fH = 1.369 GHz and an LSB of 79.0 ps. A 6 um and 3 um pair gave only 0.607 and 1.163 GHz (99.9 ps), so the wider pair is kept. The gate inverters drive the nine headers and footers (see the note on the extra stage-2 count for their final widths). They, the TIN inverters and the phase-0 buffers are single devices rather than kit cells, because the simulation cost of the converter grows with its device instances (see the note on the converter bench time step).

The rail charge left behind each stage is now one stage's worth, not the whole ring's. With the final gate inverters, ring 2 makes its last mid-supply crossing 104 to 249 ps after QE1 falls in an eight-cycle run at tt. DCLK2 keeps its delay of about 1.07 ns after QE1.
