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

RESULTS_TABLE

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
