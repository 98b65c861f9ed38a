#!/usr/bin/env python3
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ngspice  # noqa: E402
from model.measure import crossings, frequency  # noqa: E402

BAND = 16                 # coarse code near the middle of the range
UNITS = 32                # fine units on
STEP_S = 2e-12            # about 150 steps a DCO cycle
SETTLE_S = 10e-9          # oscillator start and the AC-coupled bias of divider and buffers
WINDOW_S = 5e-9           # about eight output periods
CLOCK_CM = 1.25           # bias of the divider's clock nodes
PHASES = ("ck0", "ck90", "ck180", "ck270")


def deck(settings, name):
    vdd = settings["vdd"]
    coarse_pins = " ".join(f"c{k}" for k in range(5))
    fine_pins = " ".join(f"f{k}" for k in range(64))
    codes = [f"vc{k} c{k} 0 {vdd if BAND >> k & 1 else 0}" for k in range(5)]
    codes += [f"vf{k} f{k} 0 {vdd if k < UNITS else 0}" for k in range(64)]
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
* dco_buffer input, the other load on the tank
cl_p p 0 8f
cl_n n 0 8f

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
.ic v(p)={vdd / 2 + 0.6:.3f} v(n)={vdd / 2 - 0.6:.3f} v(ip)={vdd:.3f} v(in)={vdd - 0.5:.3f}
.ic v(xdivider.ckp)={CLOCK_CM + 0.6:.3f} v(xdivider.ckn)={CLOCK_CM - 0.6:.3f}
.options method=trap
.tran {STEP_S} {SETTLE_S + WINDOW_S} 0 {STEP_S}
.control
set num_threads=1
run
meas tran divider_a avg i(vdiv) from={SETTLE_S} to={SETTLE_S + WINDOW_S}
meas tran buffers_a avg i(vbuf) from={SETTLE_S} to={SETTLE_S + WINDOW_S}
set wr_singlescale
wrdata {name}.dat v(p) v(n) v(ck0) v(ck90) v(ck180) v(ck270)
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
    wave = ngspice.read_wrdata(settings["dir"] / f"{name}.dat", ["p", "n"] + list(PHASES))
    keep = wave["time"] >= SETTLE_S
    time_s = wave["time"][keep]
    waves = {key: value[keep] for key, value in wave.items()}
    tank = crossings(time_s, waves["p"] - waves["n"], 0.0, "rise")
    if tank.size < 3:
        raise ngspice.SimulationError("the oscillator does not run")
    error, period, duty = quadrature(time_s, waves, settings["vdd"])
    for key in ("divider_a", "buffers_a"):
        if key not in values:
            raise ngspice.SimulationError(f"no supply measure {key}")
    divider_mw = supply_mw(values["divider_a"], settings["vdd"])
    buffers_mw = supply_mw(values["buffers_a"], settings["vdd"])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"dco_ghz = {frequency(time_s, waves['p'] - waves['n'], 0.0) / 1e9:.4f}")
    print(f"output_ghz = {1e-9 / period:.4f}")
    print(f"error_ps = {abs(error) * 1e12:.3f}")
    print(f"error_signed_ps = {error * 1e12:.3f}")
    print(f"duty_pct = {duty:.2f}")
    print(f"divider_mw = {divider_mw:.3f}")
    print(f"buffers_mw = {buffers_mw:.3f}")
    print(f"power_mw = {divider_mw + buffers_mw:.3f}")
    print(f"cpu_min = {(time.process_time() - begin + usage.ru_utime + usage.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    ngspice.background()
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
