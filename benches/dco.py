#!/usr/bin/env python3
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import measure, ngspice  # noqa: E402

BANDS = 32
UNITS = 64
SETTLE_S = 3e-9
WINDOW_S = 4e-9           # about 13 cycles
STEP_S = 5e-12            # 50 steps a cycle at 4 GHz
STANDBY_S = 2e-9
WAKE_S = 40e-9


def deck(settings, coarse, units, name, wake_s=None):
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
    ]
    if wake_s is None:
        lines.append(f"ven en 0 {vdd}")
    else:
        lines += [f"ven en_source 0 pulse(0 {vdd} {wake_s} 40p 40p 1 2)",
                  "ren en_source en 200"]
    lines += [f"vc{k} c{k} 0 {vdd if coarse >> k & 1 else 0}" for k in range(5)]
    lines += [f"vf{k} f{k} 0 {vdd if k < units else 0}" for k in range(UNITS)]
    lines += [
        "",
        "* OSCILLATOR AND NEXT STAGES",
        "* The next stages sit on their own supply so that the core power is the core's alone.",
        f"xdco vdco 0 en nb_dco {coarse_pins} {fine_pins} p n dco",
        f"vnext vnext 0 {vdd}",
        "xbuffer vnext 0 p n dco_clk dco_buffer",
        "cl_clock dco_clk 0 5f    ; div32 first stage and wire",
        "xphase vnext 0 p n nb_cml i_p i_n q_p q_n cml_div2",
        "xck0 vnext 0 i_p i_n ck0 cml2cmos",
        "xck90 vnext 0 q_p q_n ck90 cml2cmos",
        "xck180 vnext 0 i_n i_p ck180 cml2cmos",
        "xck270 vnext 0 q_n q_p ck270 cml2cmos",
        "cl_ck0 ck0 0 30f",
        "cl_ck90 ck90 0 30f",
        "cl_ck180 ck180 0 30f",
        "cl_ck270 ck270 0 30f",
        "",
    ]
    if wake_s is None:
        # The operating point treats the coil as its 3.43 ohm winding, so this small offset
        # starts the tank at a voltage zero with about 40 mA in the coil, close to its
        # steady swing. A large offset would start it with some amperes.
        lines.append(f".ic v(p)={vdd / 2 + 0.067:.3f} v(n)={vdd / 2 - 0.067:.3f}")
        stop = SETTLE_S + WINDOW_S
    else:
        # A noiseless transient never leaves the balanced standby point, so a 2 fC kick
        # (about 1 mV on the tank, some 20 times its thermal noise) stands in for the noise.
        lines.append(f"ikick 0 p pulse(0 20u {wake_s} 10p 10p 80p 1)")
        stop = wake_s + WAKE_S
    lines += [
        ".options method=trap",
        f".tran {STEP_S} {stop} 0 {STEP_S}",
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
    half = time_s < (time_s[0] + time_s[-1]) / 2
    if abs(np.ptp(diff[half]) / np.ptp(diff[~half]) - 1) > 0.05:
        raise ngspice.SimulationError(f"{name}: swing still moving in the measurement window")
    # Time-weighted mean, because the step is not uniform.
    current = np.trapezoid(wave["i"][keep], time_s) / (time_s[-1] - time_s[0])
    return {
        "frequency": measure.frequency(time_s, diff, 0.0, skip=1),
        "swing": (diff.max() - diff.min()) / 2,
        "power": -current * settings["vdd"],
    }


def wake(settings, workdir, coarse=15, units=32, name="dco_wake"):
    """Standby supply power, then the time from en rising to 90 % of the final swing."""
    workdir = Path(workdir)
    ngspice.run(deck(settings, coarse, units, name, wake_s=STANDBY_S), workdir, name)
    wave = ngspice.read_wrdata(workdir / f"{name}.txt", ["p", "n", "i"])
    time_s = wave["time"]
    diff = np.abs(wave["p"] - wave["n"])
    asleep = (time_s > STANDBY_S / 2) & (time_s < STANDBY_S)
    final = diff[time_s > time_s[-1] - 1e-9].max()
    if final < 0.1:
        raise ngspice.SimulationError(f"{name}: no oscillation after en rises")
    if diff[(time_s > time_s[-1] - 3e-9) & (time_s < time_s[-1] - 2e-9)].max() < 0.95 * final:
        raise ngspice.SimulationError(f"{name}: swing still growing at the end of the run")
    started = time_s[(time_s > STANDBY_S) & (diff > 0.9 * final)]
    return {
        "standby_nw": -np.mean(wave["i"][asleep]) * settings["vdd"] * 1e9,
        "wake_ns": (started[0] - STANDBY_S) * 1e9,
    }


def frequency(settings, workdir, coarse, units, name):
    """Oscillation frequency in Hz at band coarse with units fine units on."""
    return simulate(settings, workdir, coarse, units, name)["frequency"]


def sweep(settings, workdir):
    points = [(band, units) for band in range(BANDS) for units in (0, UNITS)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {point: pool.submit(simulate, settings, workdir, point[0], point[1], f"dco_b{point[0]}_u{point[1]}")
                for point in points}
        woken = pool.submit(wake, settings, workdir)
        results = {point: job.result() for point, job in jobs.items()}
        return results, woken.result()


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


def write_bands(results, path):
    rows = ["band,f_units_off_hz,f_units_on_hz"]
    rows += [f"{band},{results[(band, 0)]['frequency']:.6e},{results[(band, UNITS)]['frequency']:.6e}"
             for band in range(BANDS)]
    Path(path).write_text("\n".join(rows) + "\n")


def main():
    settings = ngspice.corner()
    results, woken = sweep(settings, settings["dir"])
    write_bands(results, settings["dir"] / "bands.csv")
    for name, value in {**figures(results), **woken}.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
