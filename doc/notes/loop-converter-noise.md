# Loop over its settled error after the converter changes

## Symptom

The loop at tt had met its row once, with 6.88 ps at commit 66bfa84. After the stage-2 counter's
clock latch, its decode table and the larger phase-generator buffers went in, `make lock` gave
22.98 ps at commit 157cd85 and, with the stage-2 decode repaired, 11.85 ps at commit 200b289
(`runs/lock_tt.log`, schematic). The phase-domain model from the same start gives 4.5 to 5.0 ps
in all three runs.

| Run | DOUT in the last 30 cycles | Fine code at a rail | Error, last 16 cycles | Model |
| --- | --- | --- | --- | --- |
| 66bfa84 | 179 to 183, 1.05 rms | 1 | 6.88 ps rms, mean −5.5 ps | 4.49 ps |
| 157cd85 | 176 to 184, 1.75 rms | 3 | 22.98 ps rms, mean −20.6 ps | 4.54 ps |
| 200b289 | 178 to 184, 1.12 rms | 2 | 11.85 ps rms, mean −8.5 ps | 5.01 ps |
| 5573ddc in CI | | | 3.94 ps rms | 4.71 ps |

## Cause

At 157cd85 two stage-2 words with node 0 behind node 1 were read 3 states short and each threw
the fine code to its rail (note "Stage-2 word with node 0 behind node 1").

At 200b289 no word was misread, but the converter's own error is larger than the model's ideal
converter (1.07 LSB rms against 0.86 in the converter records, from a white floor of about 2 ps
referred to TIN, note "Converter shaping held down by a white floor"). In the acquisition gear one
DOUT unit moves the fine code by about ten units. A pair of words at 178 and 184 in cycles 29 and
30 drove the code to 64 and then to 17, and the phase went to −18 to −25 ps over cycles 32 to 36,
where the model stays within 3 ps of zero. That excursion sets most of the miss.

The figure is also less certain than its limit suggests. The lock point is taken from the last 16
converter words, and their sum carries the stage-2 quantization of its two end samples, about
0.6 LSB rms and at most 2 LSB. Over 16 words that is about 3 ps rms (at most 10 ps) of offset in
every cycle's error.

The figure also differs between runs of the same deck. In the clean-clone CI run of commit 5573ddc,
which has the same circuits and bench as 200b289, the loop printed 3.94 ps, 27.6 mW and 31.85 %
agreement. A held-code deck of that run took 10,183 time points inside CI, while the same deck run
again by hand afterwards, and the make-lock deck twice side by side, took 10,175 each time. The
transient therefore depends on where it runs (the co-simulator's timing under load, or the
environment that CI gives it), and in lock the converter words, and with them the settled error,
follow from it. The cause is open.

## Fix

Open. The converter's floor is in the ring's band switch and the pulse generator's clear, and
neither is a transient setting. Until the ring is redrawn, the row stays open with the figure of
the latest record.
