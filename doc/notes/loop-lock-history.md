# Lock runs on transistors before the second review

These are the whole-IP runs at tt made before the acquisition gear lost its pole, in the order they
were made. Each was one draw of the converter's noise, and none of them is a result of the present
design.

| Commit | phase_error_ps | Model | agreement_pct | What set the figure |
| --- | --- | --- | --- | --- |
| first loop | 189.9 | | | the oscillator slowed for hundreds of nanoseconds after a `uic` start and the code pinned at a rail (`loop-first-run-drift.md`) |
| 9cc1b14 | 14.45 | | | a steady 14 ps offset, because the oscillator still ran 1.5 to 2 MHz fast where the held runs set the preset (`loop-wake-drift.md`, `dco-bias-filter-settling.md`) |
| 66bfa84 | 6.88 | 4.49 | 14.95 | met the row once |
| 157cd85 | 22.98 | | 51.33 | two stage-2 words with node 0 behind node 1 were read 3 states short and each threw the fine code to its rails (`tdc-node0-late.md`) |
| 200b289 | 11.85 | 5.0 | 34.06 | a pair of converter words three units either side of the set code threw the fine code to its rail and back (`loop-converter-noise.md`) |
| 5573ddc, in CI | 3.94 | 4.71 | 31.85 | the same circuits and bench as 200b289, with a 120-minute time-out |
| abc9498 and 3006354, in CI | 2.93 | 2.30 | 6.69 | the acquisition gear without a pole, the preset at the held runs' code for 3.2 GHz, one simulator setup, and the words replayed in the model |
| 56e9add, in CI | 4.20 | 5.09 | 3.16 | the converter ring with QE1 in its band control; inside the judged window the fine code jumped by 9 to 17 units in cycles 27, 28, 32, 33 and 40 and was back within two cycles |
| 357c3a2, in CI | 3.63 | 3.79 | 2.46 | the band NAND of the converter ring with TIN's series pull-down at the rail; REF's step left 189.5 ps of initial error, and the bench's own preset gave 99 of 100 seeded model starts under 8 ps |

The run at 200b289 took 85,873 time points at 49.8 ms a point, and the whole bench 81.2 CPU minutes.
The CI run of 5573ddc took 97 of CI's 120 minutes, and a held-code deck took 8 more time points
there than by hand, because `make lock` then ran ngspice without the sign-off tool's init file.

We traced the spread to the acquisition gear as built (rho = alpha^2/12 with a pole at 7/8, which
leaves a 5 ps integrator tail over the judged window before any noise), to a preset that sat 12
codes from the middle of the fine range, to the REF flip-flop of the converter's pulse generator,
which had no state in standby, and to the two simulator setups. The fixes are in
`loop-gear-schedule.md`, `loop-div-edge-in-hold.md` and `tdc-shaping-floor.md`.

In the run of 56e9add the lock point read from the converter words was 4.8310 ns, against 4.9234 ns
with the ring whose high-band sources floated, while the pulse generator's offset measured on TIN
was the same (102.3 against 101.4 ps). REF's step, which aims at the lock point that the set code
gives, therefore left 170.6 ps of initial error instead of 100 ps. The 92 ps lie after TIN, in the
converter, where the band control now passes a NAND and a NOR inside the ring. The error still
fell under 6 ps by cycle 25, and the model replaying the recorded words, from the same initial
error, gave 5.09 ps against the transistors' 4.20 ps.

In the run of 357c3a2 the lock point read from the words moved once more, to 4.8122 ns, with the
band NAND's series pull-downs swapped, so REF's step left 189.5 ps of initial error. The pulse
generator's offset on TIN was 102.2 ps, as before.
