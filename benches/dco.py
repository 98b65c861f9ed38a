#!/usr/bin/env python3
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, ngspice  # noqa: E402

BANDS = 32
UNITS = 64
SETTLE_S = 3e-9           # the .ic kick starts near the final swing
WINDOW_S = 4e-9           # about 13 cycles
STEP_S = 5e-12            # 50 steps a cycle at 4 GHz
LOAD_F = 30e-15           # dco_buffer input and the two CML latch clock pairs, a side


def deck(settings, coarse, units, name):
    vdd = settings["vdd"]
    coarse_pins = " ".join(f"c{k}" for k in range(5))
    fine_pins = " ".join(f"f{k}" for k in range(UNITS))
    lines = [ngspice.deck_head(f"dco band {coarse} with {units} fine units", settings, includes=["dco"])]
    lines += [
        "* SUPPLIES AND BIAS",
        f"vdco vdco 0 {vdd}",
        f"vbias vbias 0 {vdd}",
        "xbias vbias 0 nb_dco nb_tdc nb_cml bias",
        "cl_tdc nb_tdc 0 0.3p      ; ring tail gates",
        "cl_cml nb_cml 0 0.5p      ; divider tail gates",
        "",
        "* CODES",
        f"ven en 0 {vdd}",
    ]
    lines += [f"vc{k} c{k} 0 {vdd if coarse >> k & 1 else 0}" for k in range(5)]
    lines += [f"vf{k} f{k} 0 {vdd if k < units else 0}" for k in range(UNITS)]
    lines += [
        "",
        "* OSCILLATOR AND NEXT STAGES",
        f"xdco vdco 0 en nb_dco {coarse_pins} {fine_pins} p n dco",
        "* The dco_buffer and the CML divider are not built yet, so their inputs are",
        "* estimated: an inverter input of about 8 fF and two latch clock pairs of about 22 fF.",
        f"cl_p p 0 {LOAD_F}",
        f"cl_n n 0 {LOAD_F}",
        "",
        f".ic v(p)={vdd / 2 + 0.6:.3f} v(n)={vdd / 2 - 0.6:.3f}",
        ".options method=trap",
        f".tran {STEP_S} {SETTLE_S + WINDOW_S} 0 {STEP_S}",
        ".control",
        "set num_threads=1",
        "run",
        "set wr_singlescale",
        f"wrdata {name}.txt v(p) v(n) i(vdco)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(settings, workdir, coarse, units, name):
    """Frequency, differential swing and supply power of one band and fine setting."""
    if not 0 <= coarse < BANDS or not 0 <= units <= UNITS:
        raise ValueError(f"coarse {coarse} or units {units} out of range")
    workdir = Path(workdir)
    ngspice.run(deck(settings, coarse, units, name), workdir, name)
    wave = ngspice.read_wrdata(workdir / f"{name}.txt", ["p", "n", "i"])
    keep = wave["time"] >= SETTLE_S
    time_s = wave["time"][keep]
    diff = wave["p"][keep] - wave["n"][keep]
    if diff.max() < 0.1 or diff.min() > -0.1:
        raise ngspice.SimulationError(f"{name}: no oscillation")
    # Time-weighted mean, because the step is not uniform.
    current = np.trapezoid(wave["i"][keep], time_s) / (time_s[-1] - time_s[0])
    return {
        "frequency": measure.frequency(time_s, diff, 0.0, skip=1),
        "swing": (diff.max() - diff.min()) / 2,
        "power": -current * settings["vdd"],
    }


def frequency(settings, workdir, coarse, units, name):
    """Oscillation frequency in Hz at band coarse with units fine units on."""
    return simulate(settings, workdir, coarse, units, name)["frequency"]


def sweep(settings, workdir):
    points = [(band, units) for band in range(BANDS) for units in (0, UNITS)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {point: pool.submit(simulate, settings, workdir, point[0], point[1], f"dco_b{point[0]}_u{point[1]}")
                for point in points}
        return {point: job.result() for point, job in jobs.items()}


def figures(results):
    top = np.array([results[(band, 0)]["frequency"] for band in range(BANDS)])
    bottom = np.array([results[(band, UNITS)]["frequency"] for band in range(BANDS)])
    span = top - bottom
    if np.any(span <= 0):
        raise ngspice.SimulationError("a band whose fine units do not lower the frequency")

    # Band k + 1 holds one more coarse unit, so it lies below band k.
    step = top[:-1] - top[1:]
    mean_span = (span[:-1] + span[1:]) / 2
    overlap = (top[1:] - bottom[:-1]) / mean_span
    nearest = int(np.argmin(np.abs((top + bottom) / 2 - 3.2e9)))
    return {
        "fmin_ghz": bottom.min() / 1e9,
        "fmax_ghz": top.max() / 1e9,
        "overlap_pct": 100 * overlap.min(),
        "fine_step_khz": span[nearest] / UNITS / 1e3,
        "fine_range_mhz": span[nearest] / 1e6,
        "coarse_step_ratio": float(np.mean(step / mean_span)),
        "coarse_step_ratio_max": float(np.max(step / mean_span)),
        "band_3g2": nearest,
        "core_power_mw": results[(nearest, 0)]["power"] * 1e3,
        "swing_v": min(result["swing"] for result in results.values()),
    }


def main():
    settings = ngspice.corner()
    start = time.time()
    results = sweep(settings, settings["dir"])
    for name, value in figures(results).items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
