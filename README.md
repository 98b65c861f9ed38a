# scud-lock

scud-lock is a 3.2 GHz all-digital PLL with an LC oscillator, in SKY130 at 1.8 V, for the
transmitter of a 6.4 Gb/s serial-link PHY. A 100 MHz reference and a fixed divide by 32 give
3.2 GHz, and a CML divide by 2 makes the four 1.6 GHz phases of the quarter-rate serializer.
The phase detector is a 1-1 MASH noise-shaping time-to-digital converter: a switched ring
oscillator, then a gated switched ring that measures its quantization error, so the error is
shaped to second order with no gain calibration between the rings. A digital PI filter with two
IIR poles and a first-order delta-sigma modulator on the fine code closes the loop.

```
 REF 100 MHz --+---------------------------> logic clock
               v                 d1, c2, p2              coarse[4:0], fine[63:0]
        +-------------+  17 bits  +-------------------+   +------------------------+
 DIV -->| TDC: pulse, |---------->| logic: DCF, PI    |-->| DCO: core, coarse and  |--> tank p/n, 3.2 GHz
        | SRO, GSRO,  |<----------| filter, delta-    |   | fine banks, coil (pi)  |
        | counters    | force     | sigma, thermometer|   +-----------+------------+
        +-------------+           +---------+---------+               |
              ^                             | div_hold, dco_en        +--> CML /2 --> 4 x CML-to-CMOS --> 0/90/180/270, 1.6 GHz
              +------- DIV <-- TSPC /32 <-- DCO buffer <--------------+
 bias (beta multiplier with start-up) feeds the DCO tail, the converter rings and the CML tails
```

## Results

Every figure below is from the schematic (hand-written SPICE with junction areas and estimated
wire loads, ngspice 45) unless it says model; nothing is drawn or extracted yet. Rows still open
are listed in `signoff/pending`.

| Figure | tt | ss (1.71 V, 105 C) | ff (1.89 V, -40 C) | Limit | Run |
| --- | --- | --- | --- | --- | --- |
| Lowest frequency, all units on | 3.032 GHz | 2.989 GHz | 3.070 GHz | at most 3.12 | `make tuning` at commit f2bf0df, `runs/dco_*.log` |
| Highest frequency, all units off | 3.348 GHz | 3.356 GHz | 3.337 GHz | at least 3.28 | same |
| Least overlap of adjacent bands | 48.0 % | 35.2 % | 58.5 % | at least 20 % | same |
| Fine step at 3.2 GHz | 297.6 kHz | 281.2 kHz | 309.5 kHz | | same |
| Supply pushing of vdd_dco (steeper side of +-50 mV) | -35.6 MHz/V | -77.2 MHz/V | -37.4 MHz/V | at most 100 (own row) | same |
| Tail-current pushing | -27.4 MHz/mA | -16.2 MHz/mA | -32.5 MHz/mA | | same |
| Oscillator core power | 4.57 mW | 4.15 mW | 4.90 mW | | same |
| Held-code frequency from 40 ns after wake against its settled value, bands 0 and 31 | 57.9, 60.1 kHz | | | a third of a fine step | `make drift`, `runs/dco_drift_tt.log` |
| Highest clock that div32 still divides, driven by the oscillator's swing | 6.0 GHz | 4.75 GHz | 8.0 GHz | at least 4 GHz (own row) | `div32` bench |
| DCO buffer and div32 power | 1.31 mW | 1.16 mW | 1.47 mW | | same |
| Standby current of the whole IP | 262 uA | 267 uA | 506 uA | | `standby` bench |
| Bias start-up from a supply ramp | 341 ns | 377 ns | 309 ns | at most 500 ns (own row) | `bias` bench |
| Quadrature error, worst of 20 mismatch samples | 2.67 ps | | | at most 4 ps | `signoff sim signoff/pll.toml quadrature --corner tt --samples 20` |
| Phase generator power (CML /2 and four buffers into 30 fF) | 17.1 to 17.8 mW over the samples | 13.4 to 13.7 mW | 24.0 mW | | same, and 3 samples at ss and ff |
| Converter time LSB, fL, fH | 79.7 ps, 0.659, 1.356 GHz | | | | `tdc` bench |
| Converter shaping slope, two seeded 256-sample records | 20.8 dB/decade (ideal at the same fL, fH and seeds: 35.7 +- 2.1) | | | at least 30 (unmet) | clean-clone CI run of commit 5573ddc |
| Converter in-band quantization noise | 1.47 ps (ideal 0.115 ps) | | | | same |
| Stage-2 gain error, hold error | 0.18 %, 0.0045 period rms | | | | same |
| Converter samples flagged by the stage-2 decode | 0 of 512 (37 mended next to the counter's edge) | | | 0 (own row) | same |
| DCLK1 setup and hold margins | 67, 229 ps | 73 ps (setup) | | | same |
| Stage-2 words after REF with TIN low | | 6.01 ns | | | same, ss run |
| Stage-2 gain error under mismatch, worst of 10 | 1.22 % | | | at most 0.5 % (own row, unmet) | `tdc_match`, clean-clone CI run of commit 5573ddc (`runs/signoff_ci_table.md`) |
| Converter power | 1.92 mW | | | | `tdc` bench |
| Acquisition gear (alpha 0.20, rho alpha^2/12, k 7), model | 7.4 MHz, 2.0 dB peaking | | | | `model.loop.bandwidth`, `tests/test_loop.py` |
| Tracking gear (alpha 0.0678, rho alpha^2/12, k 3), model | 2.0 MHz, 0.66 dB peaking | | | | same |
| Sign of the fine path in the whole IP | +1 (3.2042 GHz with 8 units fewer than the first preset, 3.1994 GHz with 8 more) | | | +1 | `make lock` at commit 200b289, `runs/lock_tt.log` |
| Settled phase error of the whole IP on transistors with its logic, rms of the last 16 of 40 cycles from 100 ps | 11.85 ps (from 79.2 ps at the first counted cycle; model 5.0 ps); 3.94 ps in the clean-clone CI run of commit 5573ddc | | | at most 10 ps (open: not reproducible) | same |
| Power of the whole IP in lock, both supplies plus 2 mW for the logic | 27.6 mW (4.9 mW of it on vdd_dco) | | | at most 50 mW | same |
| Model against transistors over the step response | 34.06 % | | | at most 20 % (unmet) | same |
| Logic outputs unknown after reset | 0 | | | 0 | `logic` bench (Icarus) |
| Logic routing violations, slack at ss_100C_1v60 and ff_n40C_1v95 | 0, -15.65 ns, -0.335 ns | | | 0, at least 0 (unmet), at least 0 (unmet) | `flow` bench (stock OpenROAD flow, sky130hd, 5 % derate), clean-clone CI run of commit 5573ddc |

The oscillator, divider, standby and converter figures come from the runs made while these blocks
were designed, at the commit that adds them; CI repeats every bench and prints its own table.

## The loop on transistors

The loop bench (`benches/loop.py`) measures the blocks at the corner (converter ring frequencies,
the band and fine code for 3.2 GHz, the fine step) and sets the acquisition gear from them. Every
supply and `vss` is fed through a package branch of 1 nH and 0.2 Ohm. Each transient computes its
own operating point with the IP in standby, where the logic holds it out of reset, and the logic
then wakes the DCO, the converter and the divider on successive REF edges. Two runs with the codes
held through the logic's own outputs, at the preset less and plus 8 fine units, give the sign of
the fine path and the divider's edges after the wake. The loop run then steps REF for a 100 ps
phase error and runs the acquisition gear for 40 reference cycles after the first code update.
Every cycle (REF and DIV edges, codes, converter words) is written to `cycles.csv` before any
figure is judged.

`make lock` runs the same bench outside the time limit and records `runs/lock_tt.log` with its
command and commit, and draws `doc/lock_transient.png`. The recorded run (commit 200b289) locks
from 79.2 ps at the first counted cycle, crosses zero 5 cycles after the first code update and
undershoots to -22 ps with the model, but `phase_error_ps` over the last 16 of the 40 cycles is
11.85 ps against 10 ps, where the phase-domain model from the same start gives 5.0 ps. A pair of
converter words three units either side of the set code threw the fine code to its rail and back,
and the phase went to -25 ps, which the model with its ideal converter does not do
(`doc/notes/loop-converter-noise.md`). The loop run took 85,873 time points at 49.8 ms a point,
and the whole bench 81.2 CPU minutes beside a CI run. In the clean-clone CI run of commit 5573ddc,
with the same circuits and bench and a 120-minute time-out, the loop printed 3.94 ps (model
4.71 ps, agreement 31.85 %, 27.6 mW), and a held-code deck took 8 more time points there than by
hand. The settled error therefore varies from run to run with the converter's noise, and why the
same deck runs differently inside CI is open. That CI run took 97 of CI's 120 minutes, so the
bench is back at its 60-minute time-out and CI has no figure for the loop's rows
(`doc/notes/loop-cpu-time.md`).

Earlier records: commit 66bfa84 met the row with 6.88 ps (model 4.49 ps, agreement 14.95 %).
Commit 157cd85, after the stage-2 counter's clock latch and the phase generator's larger buffers,
gave 22.98 ps, because two stage-2 words with node 0 behind node 1 were read 3 states short and
each threw the fine code to its rails (`doc/notes/tdc-node0-late.md`); the decode now reads them
right. Before those, one run whose oscillator slowed for hundreds of nanoseconds after the wake did
not lock (189.9 ps), and one (commit 9cc1b14) locked with a steady offset of 14 ps (14.45 ps),
because the oscillator still ran 1.5 to 2 MHz fast where the held runs set the preset
(`doc/notes/loop-wake-drift.md`, `doc/notes/dco-bias-filter-settling.md`).

### CPU time of the benches

| Bench | Budget in the plan, CPU minutes | Measured, CPU minutes | Where measured |
| --- | --- | --- | --- |
| dco | 8 a corner | 15.3, 14.7, 19.3 (tt, ss, ff) | `make tuning`, machine loaded |
| bias | 7 a corner | 0.02 | `bias` bench |
| div32 | 7 a corner | 9.6, 7.8, 11.8 | `div32` bench |
| quadrature | 10 a corner | 1.9 to 2.2 a sample, 20 samples | `signoff sim` at tt |
| standby | | 0.2 to 1.1 | `standby` bench |
| tdc | 75 in all, 40 wall | 108.6 | clean-clone CI run of commit 5573ddc |
| tdc_match | 15 | about 19 for 10 samples | by hand |
| loop | 55 | 81.2 | `make lock` at commit 200b289, beside a CI run |
| flow | 30 (15 wall) | 94.8 | clean-clone CI run of commit 5573ddc |

## Use

```
make          # builds the logic for simulation
make check    # pytest, then `signoff run` on every configuration in signoff/
```

pytest keeps one listed miss, `tests/test_loop.py::test_acquisition_gear_peaks_about_2_db`, an
expected failure that does not fail CI: at the converter's real timing the plan's first acquisition
gear peaks by 7.1 dB (`doc/notes/acquisition-peaking.md`).

These make targets run longer sweeps outside CI and record their results in `runs/`:

| Target | Run | Record |
| --- | --- | --- |
| `make lock` | the loop bench at tt, and the lock transient plot `doc/lock_transient.png` | `runs/lock_tt.log` |
| `make tuning` | the oscillator bench at tt, ss and ff, and `doc/tuning_curves.png` | `runs/dco_*.log` |
| `make drift` | held-code oscillator runs woken from standby at bands 0 and 31, 600 ns each | `runs/dco_drift_tt.log` |
| `make tdc-step` | the converter's words at 25 ps and 10 ps steps on the same 32 samples | `runs/tdc_step.log` |
| `make flow` | the logic through the stock OpenROAD flow | the flow's own reports |

## Tools

The project needs ngspice 45 (with XSPICE and the Icarus co-simulation library), Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
NumPy, SciPy, Matplotlib and pytest, and `signoff`, the sign-off command. `signoff` judges every
figure against the specification's limits in `signoff/pll.limits.toml` (an equal copy of the
locked file); only a run that ends in SIGNOFF PASS is signed off. Rows not met yet, and parts not
built yet, are listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `circuits/` | one SPICE subcircuit a block, and the parents `dco`, `tdc` and `pll` |
| `rtl/` | the loop logic in SystemVerilog, and its co-simulation shell |
| `benches/` | the bench commands that `signoff` runs |
| `model/` | measurement code, the converter's cancellation filter, the bit-exact logic mirror and the phase-domain loop model |
| `flow/` | the OpenROAD flow script and constraints of the logic |
| `tests/` | pytest, with `cases/` written here and `fixtures/` from elsewhere |
| `doc/` | design review, notes on design failures, plots |
| `signoff/` | the sign-off configuration, the limits copy and the open items |
| `runs/` | recorded results of long make targets |
