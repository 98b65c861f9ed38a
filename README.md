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
| Lowest frequency, all units on | 3.023 GHz | 2.986 GHz | 3.042 GHz | at most 3.12 | `make tuning`, `runs/dco_*.log` |
| Highest frequency, all units off | 3.336 GHz | 3.354 GHz | 3.308 GHz | at least 3.28 | same |
| Least overlap of adjacent bands | 48.2 % | 36.6 % | 59.2 % | at least 20 % | same |
| Fine step at 3.2 GHz | 296 kHz | 291 kHz | 317 kHz | | same |
| Oscillator core power | 6.45 mW | 5.12 mW | 7.45 mW | | same |
| Converter time LSB, fL, fH | 79.0 ps, 0.665, 1.369 GHz | 100.3 ps, 0.512, 1.065 GHz | 61.5 ps, 0.877, 1.779 GHz | | `tdc` bench at tt; ring runs of the same bench at ss and ff |
| Converter shaping slope (256 samples) | 20.8 dB/decade | | | at least 30 (unmet) | `signoff sim signoff/pll.toml tdc --corner tt` |
| Converter in-band quantization noise | 5.8 ps | | | | same |
| Converter samples with stage-2 words disagreeing | 6 of 256 | | | 0 (unmet) | same |
| Quadrature error, worst of 20 mismatch samples | 2.42 ps (mean 1.45) | | | at most 4 ps | `quadrature` bench, seeds 1 to 20 |
| Phase generator power (CML /2 and four buffers into 30 fF) | 11.5 mW | 9.1 mW | 14.9 mW | | same, without mismatch |
| Highest clock that div32 still divides | 5.25 GHz | 4.0 GHz | 8.0 GHz | at least 4 GHz | `div32` bench |
| DCO buffer and div32 power at 3.2 GHz | 1.17 mW | 1.01 mW | 1.31 mW | | same |
| Bias start-up from a supply ramp | 339 ns | 377 ns | 309 ns | at most 500 ns | `bias` bench |
| Acquisition gear (alpha 0.20, rho alpha^2/12, k 7), model | 7.4 MHz, 2.0 dB peaking | | | | `model.loop.bandwidth`, `tests/test_loop.py` |
| Tracking gear (alpha 0.0678, rho alpha^2/12, k 3), model | 2.0 MHz, 0.66 dB peaking | | | | same |
| Settled phase error of the whole IP on transistors with its logic, and power | not locked in the first run (fine code at its rail, DIV drifting 28.5 ps a cycle) | | | at most 10 ps, at most 50 mW | `make lock`, `runs/lock_tt.log`, `doc/notes/loop-first-run-drift.md` |
| Logic outputs unknown after reset | 0 | | | 0 | `logic` bench (Icarus) |
| Logic routing violations, slack at ss_100C_1v60 and ff_n40C_1v95 | 0, -15.0 ns, -0.18 ns | | | 0, at least 0, at least 0 | `flow` bench (stock OpenROAD flow, sky130hd, 5 % derate) |


## The loop on transistors

The loop bench (`benches/loop.py`) measures the blocks at the corner (converter ring frequencies,
the band and fine code for 3.2 GHz, the fine step), sets the acquisition gear from them, solves the
DC state of the analog part, runs 50 ns with the codes held to find the oscillator's frequency with
its real loads and the divider's edges, and then runs the whole IP on transistors (1,272
transistors, kit cells counted by their devices) with the logic in Icarus through d_cosim, from the
preset codes with a 100 ps phase error, for 60 reference cycles. A DCO cycle is 50 steps, so the
run is about 100,000 time points. Bring-up runs cost 21 to 56 ms a point
(one ngspice thread, the lower figure on a quiet machine), which puts the run at 35 to 90 minutes
against the bench's 60, so lock_typical, power and model_agreement stay on the open-items list
until a run has locked. `make lock` runs the same bench outside the time limit and records it in
`runs/lock_tt.log`. Its first run took 103,039 time points and 51 minutes of transient, and did not
lock (`doc/notes/loop-first-run-drift.md`).

## Use

```
make          # builds the logic for simulation
make check    # pytest, then `signoff run` on every configuration in signoff/
```

`make lock` runs the loop bench at tt and draws `doc/lock_transient.png`; `make tuning` runs the
oscillator bench at the three corners and draws `doc/tuning_curves.png`; `make flow` takes the
logic through the stock OpenROAD flow. Their logs go to `runs/`.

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
