#!/usr/bin/env python3
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import div32 as div32_bench  # noqa: E402
from model import ngspice  # noqa: E402
from model.measure import crossings, frequency  # noqa: E402

BAND = 16                 # coarse code near the middle of the range
UNITS = 32                # fine units on
STEP_S = 5e-12            # about 60 steps a DCO cycle
KICK = 0.067              # starts the tank near its final swing without amperes in the coil
PROBE_S = 3e-9            # first run, for the tail's start-up step
SETTLE_S = 10e-9          # oscillator start and the AC-coupled bias of divider and buffers
WINDOW_S = 5e-9           # about eight output periods
CLOCK_CM = 1.25           # bias of the divider's clock nodes
PHASES = ("ck0", "ck90", "ck180", "ck270")

# The feedback divider is held through the settling and then released with count 31, whose first
# DIV edge is the earliest. The run ends after its first whole DIV period at 3.0 GHz or faster,
# on a whole 100 ps: ngspice stopped with a time step too small at an end of 24.333 ns.
RELEASE_S = SETTLE_S
COUNT = 31
FIRST_CYCLES = 10         # longest release to first DIV edge for count 31, tank cycles
CHECKED = 1               # whole DIV periods judged
STOP_S = np.ceil((RELEASE_S + (FIRST_CYCLES + CHECKED * div32_bench.RATIO + 1) / 3.0e9) / 1e-10) * 1e-10


def deck(settings, name):
    vdd = settings["vdd"]
    coarse_pins = " ".join(f"c{k}" for k in range(5))
    fine_pins = " ".join(f"f{k}" for k in range(64))
    codes = [f"vc{k} c{k} 0 {vdd if BAND >> k & 1 else 0}" for k in range(5)]
    codes += [f"vf{k} f{k} 0 {vdd if k < UNITS else 0}" for k in range(64)]
    trims = " ".join(f"trim{bit}" for bit in range(div32_bench.TRIM_BITS))
    return ngspice.deck_head("* quadrature bench", settings, includes=["dco"]) + f"""
* SUPPLIES AND BIAS
vdco vdco 0 {vdd}
vdiv vdiv 0 {vdd}
vbuf vbuf 0 {vdd}
vbias vbias 0 {vdd}
xbias vbias 0 nb_dco nb_tdc nb_cml bias
cl_tdc nb_tdc 0 0.3p

* OSCILLATOR AND STANDBY CONTROL, ON
ven en 0 {vdd}
{chr(10).join(codes)}
xdco vdco 0 en nb_dco {coarse_pins} {fine_pins} p n dco

* FEEDBACK DIVIDER
vclock vclock 0 {vdd}
vlogic vlogic 0 {vdd}
vhold hold_source 0 pwl(0 {vdd} {RELEASE_S:.4e} {vdd} {RELEASE_S + 40e-12:.4e} 0)
rhold hold_source hold_in 1k
xholddrv hold_in 0 0 vlogic vlogic hold sky130_fd_sc_hd__buf_1
{div32_bench.trim_sources(settings, COUNT)}xbuffer vclock 0 p n en clk dco_buffer
xcounter vclock 0 clk hold {trims} div div32
cw_clk clk 0 5f
xload div 0 0 0 vlogic vlogic load_q sky130_fd_sc_hd__dfxtp_1
cw_div div 0 10f

* PHASE GENERATOR
xdivider vdiv 0 p n nb_cml en ip in qp qn cml_div2
x0 vbuf 0 ip in en ck0 cml2cmos
x90 vbuf 0 qp qn en ck90 cml2cmos
x180 vbuf 0 in ip en ck180 cml2cmos
x270 vbuf 0 qn qp en ck270 cml2cmos
cl0 ck0 0 30f
cl90 ck90 0 30f
cl180 ck180 0 30f
cl270 ck270 0 30f

* Kick the tank and the divider: without mismatch both would start balanced and stay there.
* The divider's clock nodes get the same kick, so its coupling capacitors start without offset.
.ic v(p)={vdd / 2 + KICK:.3f} v(n)={vdd / 2 - KICK:.3f} v(ip)={vdd:.3f} v(in)={vdd - 0.5:.3f}
.ic v(xdivider.ckp)={CLOCK_CM + KICK:.3f} v(xdivider.ckn)={CLOCK_CM - KICK:.3f}

* The start-up couples a step of some 35 mV onto the tail gate, and at ss and -40 C its
* transmission gate barely conducts, so the tank swing then takes about 100 ns to settle. A
* short first run measures the step on the gate and on the bias filter, and the measured run
* starts both that far below nb_dco, the level that they settle to.
.param gate_start=0 filter_start=0
.ic v(xdco.xcore.gate)={{gate_start}} v(xdco.xcore.nbf)={{filter_start}}
.options method=trap
.control
set num_threads=1
op
let level = v(nb_dco)
set level = $&level
alterparam gate_start = $level
alterparam filter_start = $level
reset
tran {STEP_S} {PROBE_S} 0 {STEP_S}
meas tran gate_step avg v(xdco.xcore.gate) from={PROBE_S - 1e-9} to={PROBE_S}
meas tran filter_step avg v(xdco.xcore.nbf) from={PROBE_S - 1e-9} to={PROBE_S}
let gate_start = 2 * $level - gate_step
let filter_start = 2 * $level - filter_step
alterparam gate_start = $&gate_start
alterparam filter_start = $&filter_start
reset
tran {STEP_S} {STOP_S:.4e} 0 {STEP_S}
meas tran divider_a avg i(vdiv) from={SETTLE_S} to={SETTLE_S + WINDOW_S}
meas tran buffers_a avg i(vbuf) from={SETTLE_S} to={SETTLE_S + WINDOW_S}
meas tran clock_a avg i(vclock) from={RELEASE_S:.4e} to={STOP_S:.4e}
set wr_singlescale
wrdata {name}.dat v(p) v(n) v(ck0) v(ck90) v(ck180) v(ck270) v(clk) v(div)
.endc
.end
"""


def quadrature(time_s, waves, vdd):
    """Worst spacing error of the rising edges ck0 -> ck90 -> ck180 -> ck270 -> ck0, and worst duty cycle.

    Returns (error_s, period_s, duty_pct), duty_pct being the one furthest from 50 %."""
    rises = [crossings(time_s, waves[name], vdd / 2, "rise") for name in PHASES]
    falls = [crossings(time_s, waves[name], vdd / 2, "fall") for name in PHASES]
    if min(edges.size for edges in rises) < 3:
        raise ValueError("fewer than three rising edges on a phase")
    period = float(np.mean([np.mean(np.diff(edges)) for edges in rises]))

    # Every ck0 edge but the last starts one round ck0 -> ck90 -> ck180 -> ck270 -> ck0.
    errors = []
    for start in rises[0][:-1]:
        chain = [start]
        for edges in rises[1:] + [rises[0]]:
            later = edges[edges > chain[-1]]
            if later.size == 0:
                break
            chain.append(later[0])
        if len(chain) == 5:
            errors += list(np.diff(chain) - period / 4)
    if not errors:
        raise ValueError("no complete round of the four phases")

    duties = []
    for rise, fall in zip(rises, falls):
        fall = fall[fall > rise[0]]
        count = min(rise.size - 1, fall.size)
        if count < 1:
            raise ValueError("no complete output period")
        duties.append(100 * np.mean(fall[:count] - rise[:count]) / period)
    duty = max(duties, key=lambda value: abs(value - 50))
    return max(errors, key=abs), period, duty


def division(tank_rises, div_rises, release_s, checked=CHECKED, first_cycles=FIRST_CYCLES):
    """Whether div32 divides after its release: the first DIV rising edge within first_cycles tank
    cycles, then checked whole periods of 32 tank cycles each.

    Returns (fails, first, periods): fails is 1 or 0, first is the tank cycles from the release to
    the first DIV edge (nan without one), periods the tank cycles of each whole DIV period found."""
    tank_rises = np.asarray(tank_rises, dtype=float)
    div_rises = np.asarray(div_rises, dtype=float)
    if tank_rises.size < 2 or np.any(np.diff(tank_rises) <= 0) or not np.all(np.isfinite(tank_rises)):
        raise ValueError("the tank needs two or more ascending rising edges")
    if not np.isfinite(release_s) or not tank_rises[0] <= release_s < tank_rises[-1]:
        raise ValueError("the tank record does not span the release")
    div_rises = div_rises[(div_rises > release_s) & (div_rises <= tank_rises[-1])]
    if div_rises.size == 0:
        return 1, float("nan"), np.array([])
    index = np.arange(tank_rises.size, dtype=float)
    first = float(np.interp(div_rises[0], tank_rises, index) - np.interp(release_s, tank_rises, index))
    periods = div32_bench.cycles_per_period(tank_rises, div_rises) if div_rises.size >= 2 else np.array([])
    good = first <= first_cycles and periods.size >= checked and div32_bench.divides(periods[:checked])
    return int(not good), first, periods


def write_record(path, first, periods):
    lines = ["release_to_div_cycles,div_period_cycles", f"{first:.3f},"]
    lines += [f",{cycles:.3f}" for cycles in periods]
    Path(path).write_text("\n".join(lines) + "\n")


def supply_mw(current_a, vdd):
    """Power drawn from a supply whose source reads current_a; a delivering source reads negative."""
    if current_a is None or not np.isfinite(current_a):
        raise ValueError("no supply current")
    return -current_a * vdd * 1e3


def main():
    settings = ngspice.corner()
    begin = time.process_time()
    name = "quadrature"
    log = ngspice.run(deck(settings, name), settings["dir"], name)
    values = ngspice.measures(log)
    wave = ngspice.read_wrdata(settings["dir"] / f"{name}.dat", ["p", "n"] + list(PHASES) + ["clk", "div"])
    tank_rises = crossings(wave["time"], wave["p"] - wave["n"], 0.0, "rise")
    if np.count_nonzero(tank_rises > SETTLE_S) < 3:
        raise ngspice.SimulationError("the oscillator does not run")

    # Feedback divider, recorded before it is judged
    div_rises = crossings(wave["time"], wave["div"], settings["vdd"] / 2, "rise")
    fails, first, periods = division(tank_rises, div_rises, RELEASE_S)
    write_record(settings["dir"] / "division.csv", first, periods)

    keep = (wave["time"] >= SETTLE_S) & (wave["time"] <= SETTLE_S + WINDOW_S)
    time_s = wave["time"][keep]
    waves = {key: value[keep] for key, value in wave.items()}
    error, period, duty = quadrature(time_s, waves, settings["vdd"])
    for key in ("divider_a", "buffers_a", "clock_a"):
        if key not in values:
            raise ngspice.SimulationError(f"no supply measure {key}")
    divider_mw = supply_mw(values["divider_a"], settings["vdd"])
    buffers_mw = supply_mw(values["buffers_a"], settings["vdd"])
    clock_mw = supply_mw(values["clock_a"], settings["vdd"])
    clock_swing = np.ptp(wave["clk"][wave["time"] >= SETTLE_S])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"dco_ghz = {frequency(time_s, waves['p'] - waves['n'], 0.0) / 1e9:.4f}")
    print(f"tank_swing_v = {np.ptp(waves['p'] - waves['n']) / 2:.4f}")
    print(f"output_ghz = {1e-9 / period:.4f}")
    print(f"error_ps = {abs(error) * 1e12:.3f}")
    print(f"error_signed_ps = {error * 1e12:.3f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"divider_mw = {divider_mw:.3f}")
    print(f"buffers_mw = {buffers_mw:.3f}")
    print(f"power_mw = {divider_mw + buffers_mw:.3f}")
    print(f"div_fails = {fails:d}")
    if np.isfinite(first):
        print(f"div_first_cycles = {first:.2f}")
    if periods.size:
        print(f"div_ratio = {div32_bench.worst_ratio(periods):.3f}")
    print(f"clock_swing_v = {clock_swing:.3f}")
    print(f"clock_mw = {clock_mw:.3f}")
    print(f"cpu_min = {(time.process_time() - begin + usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    ngspice.background()
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
