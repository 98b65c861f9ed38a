# Converter words late at ss with TIN low

## Symptom

In the converter bench's TIN-low run at ss (105 °C, 1.71 V, six REF cycles, schematic), the last stage-2 word bit settled 5.95 ns after REF. The plan expected about 4.8 ns for this case.

## Cause

Ring 1 runs at fL = 0.504 GHz there, so QE1 lasts about 2/fL. It rose 0.57 ns after REF and fell 4.0 to 4.4 ns after it. DCLK2 then follows QE1's fall by 1.39 ns at ss, through two clkdlybuf4s50 and a buf_2 that give about 1.07 ns at tt. The words settle shortly after DCLK2.

## Fix

None in the converter. The words still settle about 4 ns before the REF edge that registers them, so the logic must take 6 ns as the input delay of d1, c2, p2 and t2 in its timing constraints. The same run gave a DCLK1 setup margin of 72 ps at ss, against 68 ps in the records at tt.
