# Coil shunt resistors drew dc from the tank

## Symptom

In the first transient of the DCO at tt (band 16, fine units off) the supply current was 4.6 mA with a 3.2 mA tail mirror, and the tank common mode sat 0.15 V lower than in a dc run of the core alone.

## Cause

The pi model of the coil had its substrate loss as a plain resistor from each end to vss. With the tank common mode near 0.9 V, the two 895 Ω resistors carried about 2 mA of dc that no real coil draws, and the PMOS pair supplied it.

## Fix

The substrate resistance now sits in series with the winding capacitance in each shunt branch, so the branch carries no dc. The branch alone cannot give much loss through 30 fF, so the winding resistance was raised to 3.43 Ω, which brings the coil back to Q = 10 at 3.2 GHz (Im(Z)/Re(Z) across p and n from a one-point ac run). The same transient then drew 3.15 mA, all of it through the tail.
