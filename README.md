# scud-lock

scud-lock is a 3.2 GHz all-digital PLL with an LC oscillator, in SKY130 at 1.8 V, for the
transmitter of a 6.4 Gb/s serial-link PHY. A 100 MHz reference and a fixed divide by 32 give
3.2 GHz, and a CML divide by 2 makes the four 1.6 GHz phases of the quarter-rate serializer.
The phase detector is a 1-1 MASH noise-shaping time-to-digital converter: a switched ring
oscillator, then a gated switched ring that measures its quantization error, so the error is
shaped to second order with no gain calibration between the rings. A two-gear digital PI filter
and a first-order delta-sigma modulator on the fine code close the loop.

## Pins

The analog part is the `pll` subcircuit (`circuits/pll.spice`). Its logic is `pll_logic`
(`rtl/pll_logic.sv`), which runs on REF.

| Pin | Direction | Description |
| --- | --- | --- |
| `vdd_dco` | supply | 1.8 V for the oscillator core, both banks and the bias |
| `vdd` | supply | 1.8 V for the converter, the dividers and the phase generator |
| `vss` | ground | common ground |
| `ref` | in | 100 MHz reference, also the logic's clock |
| `ck0`, `ck90`, `ck180`, `ck270` | out | the four 1.6 GHz phases, CMOS, 30 fF each |
| `div` | out | the oscillator divided by 32 |
| `coarse0` to `coarse4` | in, from the logic | coarse band, binary |
| `fine0` to `fine63` | in, from the logic | fine units, thermometer |
| `dco_en`, `tdc_en` | in, from the logic | oscillator and phase generator enable, converter enable; both low in standby |
| `div_hold` | in, from the logic | holds the divider; its release is retimed by the oscillator |
| `div_trim0` to `div_trim4` | in, from the logic | count loaded into the divider during hold, binary; each count brings the first DIV edge after the release one oscillator cycle earlier |
| `force_hi`, `force_lo` | in, from the logic | force the converter's input pulse for its normalisation |
| `d1_0` to `d1_4` | out, to the logic | stage-1 count |
| `c2_0` to `c2_2`, `p2_0` to `p2_8`, `t2` | out, to the logic | stage-2 count, phase register and toggle |

| Logic pin | Direction | Description |
| --- | --- | --- |
| `clk`, `rst_n`, `standby` | in | REF, asynchronous reset (released on the second REF edge after it), standby request |
| `reg_write`, `reg_address`, `reg_wdata`, `reg_rdata` | in, in, in, out | register port, 32-bit data; the map is in `doc/registers.md` |
| `div_trim` | out | the divider's count for the next release |
| `lock` | out | the second pole's output has stayed within one code for 64 cycles in tracking |

From reset the logic waits for the bias, normalises the converter, searches the band, measures
the oscillator's gain, scales both gears' coefficients and learns the divider's count, then
acquires, shifts gear and reports lock. Standby keeps every code, and a wake starts from them.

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
wire loads, ngspice 45) unless it says model; nothing is drawn or extracted yet. "CI" is the
clean-clone `.ci/run` of commit 4fe3837, which passed with SIGNOFF OPEN in 3,322 s with nothing
else on the machine. Its sign-off table, what each bench printed, each run's wall and CPU time
and the CI log are in `runs/ci/`, written by `make ci-record`. The tables of earlier CI runs are
`runs/signoff_ci_table_*.md`, and the log of commit 357c3a2 is `runs/ci_run_357c3a2.log`.
Rows still open are listed in `signoff/pending`.

| Figure | tt | ss (1.71 V, 105 C) | ff (1.89 V, -40 C) | Limit | Run |
| --- | --- | --- | --- | --- | --- |
| Lowest frequency, all units on | 3.047 GHz | 3.004 GHz | 3.086 GHz | at most 3.12 | `make tuning` at commit 68055c5, `runs/dco_*.log` |
| Highest frequency, all units off | 3.369 GHz | 3.378 GHz | 3.358 GHz | at least 3.28 | same |
| Highest frequency at ff, 1.89 V and 105 C, all units off | | | 3.288 GHz | at least 3.28 (own row) | same |
| Lowest frequency at ss, 1.71 V and 105 C with low resistors and caps, all units on | | 3.110 GHz | | at most 3.12 (own row) | same |
| Least overlap of adjacent bands | 47.9 % | 35.4 % | 58.4 % | at least 20 % | same |
| Fine step at 3.2 GHz, band | 297.1 kHz, 15 | 283.2 kHz, 13 | 309.5 kHz, 17 | | same |
| Supply pushing of vdd_dco (steeper side of +-50 mV) | -35.5 MHz/V | -77.4 MHz/V | -38.5 MHz/V | at most 100 (own row) | same |
| Tail-current pushing | -28.0 MHz/mA | -16.6 MHz/mA | -33.0 MHz/mA | | same |
| Oscillator core power | 4.57 mW | 4.15 mW | 4.90 mW | | same |
| Held-code frequency from 40 ns after wake against its settled value, bands 0 and 31 | 59.3, 64.4 kHz | | | one fine step | `make drift` at commit abc9498, `runs/dco_drift_tt.log` |
| Highest clock that div32 still divides, driven by the oscillator's swing | 6.5 GHz | 4.75 GHz | 8.0 GHz | at least 4 GHz (own row) | CI, `div32` bench (the same at commit 52f5656 with 239 fixed fingers, `runs/div32_corners.log`) |
| DCO buffer and div32 power | 1.52 mW | 1.32 mW | 1.79 mW | | same |
| Samples in which div32, clocked from the tank by the DCO buffer, does not divide, of 20 mismatch samples at ss, 1.71 V and -40 C | | 0 | | 0 (own row) | `signoff sim` of the `quadrature` bench at commit 79dfb89, `runs/quadrature_ss_cold.log` |
| Standby current of the whole IP | 262 uA | 267 uA | 535 uA | | CI, `standby` bench |
| State nodes whose standby level depends on the starting point, in standby and at the wake start | 0 of 521 | 0 of 521 | undecided: all 4 starts fall back to gmin stepping | 0 (own row, open at ff) | same, `doc/notes/standby-newton-fallback.md` |
| Bias start-up from a supply ramp | 339 ns | 375 ns | 307 ns | at most 500 ns (own row) | CI, `bias` bench |
| Quadrature error, worst of 20 mismatch samples, tank loaded by the DCO buffer and div32 | 3.26 ps | | | at most 4 ps | CI, `quadrature` bench (3.25 ps at commit 52f5656 with 239 fixed fingers, `runs/quadrature_tt.log`) |
| Quadrature error at ss, 1.71 V and -40 C, worst of 20 mismatch samples | | 7.60 ps (7 samples above 4 ps) | | at most 4 ps (own row, unmet) | `signoff sim` of the `quadrature` bench at commit 79dfb89, `runs/quadrature_ss_cold.log` |
| Phase generator power (CML /2 and four buffers into 30 fF) | 17.2 to 17.8 mW over the samples | 12.7 to 13.5 mW at 1.71 V and -40 C | | | `runs/quadrature_tt.log`, `runs/quadrature_ss_cold.log` |
| Converter time LSB, fL, fH | 78.6 ps, 0.657, 1.364 GHz | 96.2 ps, 0.513, 1.091 GHz | 62.7 ps, 0.857, 1.744 GHz | | CI, `tdc` bench (tt) and `model` bench |
| Converter shaping slope, two seeded 256-sample records | 31.72 dB/decade (ideal at the same fL, fH and seeds: 34.48, spread 2.13) | | | at least 30 | `tdc` bench at commit e526737 outside CI (`runs/tdc_tt.log`) |
| Converter in-band quantization noise, by an estimator that reads high (listed miss below) | 0.47 ps (ideal 0.08 ps) | | | | same |
| Converter words against the ideal converter on the same input and ring phases | 0.437 LSB rms: white 1.98 ps referred to TIN, first-order 0.115 LSB, 16 slips | | | | same |
| Stage-2 gain error, hold error | 0.117 %, 0.0033 period rms | | | | same |
| Peak of each ring's band-control input (TIN, and TIN gated by QE1) | 1.842, 1.846 V | | | at most 1.95 V (own rows) | same |
| Converter samples flagged by the stage-2 decode | 0 of 512 | | | 0 (own row) | same |
| DCLK1 setup and hold margins | 74, 244 ps | 78, 1342 ps | | | same |
| Latest stage-2 word after REF (tt over the records, ss with TIN low) | 3.55 ns | 6.07 ns | | | same |
| Stage-2 gain error under mismatch, worst of 10 | 0.815 % | | | at most 0.5 % (own row, unmet) | `tdc_match` bench at commit e526737 outside CI (`runs/tdc_match_tt.log`) |
| Converter power | 1.93 mW | | | | `tdc` bench at commit e526737 outside CI |
| Acquisition gear (alpha 0.17, rho alpha^2/256, no pole), model | 6.0 MHz, 0.04 dB peaking | | | | `model.loop.bandwidth` of `model.loop.GEARS`, `doc/notes/loop-gear-schedule.md` |
| Settling set from REF edge 16 (alpha 0.10, rho alpha^2/12, no pole), model | 2.6 MHz, 0.6 dB peaking | | | | same |
| Loop starts of 100 seeded ring phases under 8 ps at the bench's start, model with the word error measured at tt | 100 of 100 (100 of 100 from the loop bench's own preset) | 100 of 100 | 100 of 100 | at least 99 at tt | CI, `model` bench at each corner and `loop` bench, with the word error of the converter bench on the present ring (`tests/cases/converter_word_error_tt.json`), and `tests/test_loop_seeded.py` |
| Sign of the fine path in the whole IP | +1 (3.20042 GHz with 8 units fewer than the first preset, 3.19566 GHz with 8 more) | | | +1 | CI, `loop` bench |
| Settled phase error of the whole IP on transistors with its logic, rms of the last 16 of 48 cycles after the first update | 6.6 ps from a 186.6 ps step, where 100 ps was aimed at (model replaying the recorded words 10.3 ps, model free-running 2.4 ps) | | | at most 10 ps | CI, `loop` bench. `make lock` at commit d059d29 (`runs/lock_tt.log`) gave 10.9 ps from a 498.7 ps step, one DCO period too large (`doc/notes/loop-step-across-dco-edge.md`) |
| Power of both supplies in lock, transistors; the logic's power is not measured yet | 25.8 mW (4.9 mW of it on vdd_dco) | | | at most 50 mW for the whole IP (open) | CI, `loop` bench, logic in Icarus |
| Model against transistors over the step response | 9.88 % (free-running model 33.3 %) | | | at most 20 % | CI, `loop` bench. `make lock` at commit d059d29 gave 4.24 % |
| Logic outputs unknown after reset | 0 | | | 0 | CI, `logic` bench (Icarus) |
| Logic routing violations, slack at ss_100C_1v60 and ff_n40C_1v95 | 0, -1.836 ns, 0.086 ns | | | 0, at least 0 (unmet), at least 0 | CI, `flow` bench (stock OpenROAD flow at 25 % utilisation with padded placement and the design's own global-route layers, sky130hd, 5 % derate) |
| Logic bench: failed checks of 52 (cocotb around the plant model at tt, ss and ff), slack after synthesis at ss and ff | 21, -33.5 ns, -9.3 ns | | | 0 (unmet), at least 0 (unmet) | CI, `logic` bench |

## The loop on transistors

The loop bench (`benches/loop.py`) measures the blocks at the corner (converter ring frequencies,
the band and fine code for 3.2 GHz, the fine step) and sets the gears from them. The preset is the
band whose code for 3.2 GHz is nearest the middle of the fine range. Every supply and `vss` is
fed through a package branch of 1 nH and 0.2 Ohm. Each transient computes its own operating point
with the IP in standby, and the logic then wakes the DCO, the converter and the divider on
successive REF edges. Two runs with the codes held through the logic's own outputs, at the preset
less and plus 8 fine units, give the sign of the fine path and the divider's edges after the
wake. The loop run then steps REF for a 100 ps phase error. It runs the acquisition gear from the
wake and the settling set from REF edge 16, and ends 48 cycles after the first code update. Every
cycle (REF and DIV edges, codes, converter words, the model's error) is written to `cycles.csv`
before any figure is judged. The gear schedule and the window were chosen on the phase-domain
model over 100 seeded ring start phases with the converter's measured word error
(`doc/notes/loop-gear-schedule.md`).

`make lock` runs the bench through `signoff sim`, in the sign-off tool's own ngspice setup, and
records `runs/lock_tt.log` and `doc/lock_transient.png`. Its last record is of commit d059d29, the
first whole-loop run of the present logic, which missed the 10 ps row because its REF step came
out one DCO period too large (`doc/notes/loop-step-across-dco-edge.md`), so the recipe stopped
before the plot. `doc/lock_transient.png` was then plotted from that run's `cycles.csv` by
`python3 -m model.plots lock`. The held runs took 13,662 and 13,683 time points and the loop run
104,956, at 27.8 ms a point and 60.7 CPU minutes in all. The runs before this gear and preset are
listed in `doc/notes/loop-lock-history.md`.

### CPU time of the benches

| Bench | Budget in the plan, CPU minutes | CPU minutes in CI | Wall minutes in CI | `minutes` |
| --- | --- | --- | --- | --- |
| dco | 8 a corner | 4.5, 4.2, 5.2 (tt, ss, ff), 4.9 at ff and 105 C, 4.0 at ss with low resistors and caps | 3 to 5 | 40 |
| bias | 7 a corner | 0.01 a corner | under 1 | 5 |
| div32 | 7 a corner | 6.3, 5.2, 7.2 | 9 to 11 | 60 |
| quadrature | 10 a corner | 0.6 to 0.9 a sample at tt and 0.6 to 1.3 at ss and -40 C, 20 samples each | 1 to 2 a sample | 10 |
| standby | | 1.3, 1.1, 11.6 | 1 to 8 | 40 |
| tdc | 150 in all, 75 wall | 47.2 | 23 | 130 |
| tdc_match | 15 | 0.4 to 0.5 a sample, 10 samples | 1 a sample | 10 |
| model | 5 a corner | 0.7, 0.7, 0.9 | 1 | 15 |
| logic | 2 | 6.1 | 6 | 15 |
| loop | 60 on its own core | 52.4 | 47 | 140 |
| flow | 30 (15 wall) | 52.5 | 37 | 90 |

The figures above are from `runs/ci/times.csv` of the clean-clone CI run of commit 4fe3837, which
took 55.4 minutes (3,322 s) with nothing else on the machine. The earlier runs of commits 357c3a2
and 8a8d938, before the logic was rebuilt, took 32.8 and 31.2 minutes with one extra single-core
job beside them. Each bench off CI's longest path runs niced, so the loop and converter benches
keep a core each whatever else the machine runs. The loop bench started 3 minutes into the
sign-off run and took 47 minutes, 23.5 ms a loop point, and set CI's length. The logic bench
and the flow take 6.1 and 52.5 CPU minutes against the plan's 2 and 30. Every `minutes` is at
least twice the bench's wall time in CI, and those of `tdc` and `loop` lie past CI's own 120
minutes, which would end a stalled run first.

## Use

```
make          # builds the logic for simulation
make check    # pytest, then `signoff run` on every configuration in signoff/
```

pytest keeps three listed misses, expected failures that do not fail CI:

| Test | Miss |
| --- | --- |
| `tests/test_calibration.py::test_calibration_finds_band_code_and_count[noisy]` | with 0.6 code of converter noise the band step comes out 9.5 % off against 6 % |
| `tests/test_loop.py::test_acquisition_gear_peaks_about_2_db` | at the converter's real timing the plan's first acquisition gear peaks by 7.1 dB (`doc/notes/acquisition-peaking.md`) |
| `tests/test_tdc_bench.py::test_inband_noise_of_ideal_shaped_quantization` | over 256-sample records the in-band noise estimator reads 0.24 ps where ideal shaped quantization gives 0.032 ps, so the printed in-band noise is pessimistic (`doc/notes/tdc-inband-estimator.md`) |

These make targets run longer sweeps outside CI and record their results in `runs/`:

| Target | Run | Record |
| --- | --- | --- |
| `make lock` | the loop bench at tt through `signoff sim`, and the lock transient plot `doc/lock_transient.png` | `runs/lock_tt.log` |
| `make tuning` | the oscillator bench at tt, ss and ff, each at its own temperature, at ff and 105 C, and at ss with the kit's low resistors and caps, and `doc/tuning_curves.png`; it fails where any row misses at a point, after recording every point | `runs/dco_*.log` |
| `make drift` | held-code oscillator runs woken from standby at bands 0 and 31, 600 ns each, after a search for the fine step at 3.2 GHz | `runs/dco_drift_tt.log` |
| `make tdc-step` | the converter's white error referred to TIN at 25 ps and 10 ps steps on the same 32 samples | `runs/tdc_step.log` |
| `make slips` | pytest on copies of the tree with each planted measurement slip of `tests/slips/` | `runs/slips.log` |
| `make flow` | the logic through the stock OpenROAD flow | the flow's own reports |
| `make ci-record` | after `make check` in a clean clone: each bench's printed output, wall and CPU time, and the sign-off table | `runs/ci/` |

`make drift` and `make tdc-step` run their benches through `signoff sim` on
`benches/records.toml`, which CI does not run.

## Tools

The project needs ngspice 45 (with XSPICE and the Icarus co-simulation library), Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts, the SKY130 PDK under `$PDK_ROOT`, Python 3 with
NumPy, SciPy, Matplotlib, pytest and cocotb, and `signoff`, the sign-off command. `.ci/run` installs
the Python packages of `requirements.txt` into a virtual environment of its own in `build/venv`,
because a system Python may refuse `pip install`, and puts it first on `PATH` for the benches. `signoff` judges every
figure against the specification's limits in `signoff/pll.limits.toml` (an equal copy of the
locked file); only a run that ends in SIGNOFF PASS is signed off. Rows not met yet, and parts not
built yet, are listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `circuits/` | one SPICE subcircuit a block, and the parents `dco`, `tdc` and `pll` |
| `rtl/` | the logic in SystemVerilog (registers, sequencer, calibration, lock detection, datapath) and its co-simulation shell |
| `benches/` | the bench commands that `signoff` runs |
| `model/` | measurement code, the converter's cancellation filter, the bit-exact mirrors of the logic's modules, the plant (converter, oscillator, divider) and the phase-domain loop model |
| `flow/` | the OpenROAD flow script and constraints of the logic |
| `tests/` | pytest, with `cases/` written here and `fixtures/` from elsewhere |
| `doc/` | design review, notes on design failures, plots |
| `signoff/` | the sign-off configuration, the limits copy and the open items |
| `runs/` | recorded results of long make targets |
