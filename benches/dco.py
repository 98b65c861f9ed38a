#!/usr/bin/env python3
import argparse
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
SETTLE_S = 1.5e-9
SLOW_SETTLE_S = 6e-9      # for sessions in which a swing still moves after SETTLE_S
WINDOW_S = 2e-9           # about 6 cycles
STEP_S = 6e-12            # 50 steps a cycle at 3.33 GHz
STANDBY_S = 2e-9
KICK_A = 70e-3
KICK_S = 15e-12
WAKE_S = 40e-9

PUSHING_BAND = 16
PUSHING_UNITS = 32
SUPPLY_STEP_V = 0.05
BIAS_STEP_A = 5e-6        # into nb_dco, about 5 % of the reference current

DRIFT_BANDS = (0, 31)
TARGET_HZ = 3.2e9
DRIFT_STOP_S = STANDBY_S + 600e-9
DRIFT_FROM_S = STANDBY_S + 40e-9     # judged from 40 ns after en rises
DRIFT_WINDOW_S = 10e-9


def circuit(settings, title, coarse, units, supply_offset_v=0.0, bias_inject_a=0.0, wake_s=None):
    """Oscillator with its bias, next stages and loads, codes held by dc sources."""
    vdd = settings["vdd"]
    coarse_pins = " ".join(f"c{k}" for k in range(5))
    fine_pins = " ".join(f"f{k}" for k in range(UNITS))
    lines = [ngspice.deck_head(title, settings, includes=["dco"])]
    lines += [
        "* SUPPLIES AND BIAS",
        "* The bias shares the oscillator's supply, as in the IP, behind a 0 V sense source.",
        f"vdco vdco 0 {vdd + supply_offset_v:.6g}",
        "vbias_sense vdco vbias 0",
        "xbias vbias 0 nb_dco nb_tdc nb_cml bias",
        "cl_tdc nb_tdc 0 0.3p      ; ring tail gates",
        "cl_cml nb_cml 0 0.5p      ; divider tail gates",
        f"iinject 0 nb_dco {bias_inject_a:.6g}",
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
        "* The next stages sit on their own supply, with their enables on.",
        f"xdco vdco 0 en nb_dco {coarse_pins} {fine_pins} p n dco",
        f"vnext vnext 0 {vdd}",
        "xbuffer vnext 0 p n vnext dco_clk dco_buffer",
        "cl_clock dco_clk 0 25f   ; div32 first stage and its wire",
        "xphase vnext 0 p n nb_cml vnext i_p i_n q_p q_n cml_div2",
        "xck0 vnext 0 i_p i_n vnext ck0 cml2cmos",
        "xck90 vnext 0 q_p q_n vnext ck90 cml2cmos",
        "xck180 vnext 0 i_n i_p vnext ck180 cml2cmos",
        "xck270 vnext 0 q_n q_p vnext ck270 cml2cmos",
        "cl_ck0 ck0 0 30f",
        "cl_ck90 ck90 0 30f",
        "cl_ck180 ck180 0 30f",
        "cl_ck270 ck270 0 30f",
        "",
        ".options method=trap",
    ]
    return lines


PROBES = "v(p) v(n) i(vdco) i(vbias_sense)"


def point_deck(settings, points, name, settle_s=SETTLE_S):
    """One ngspice session for several held-code points, so the kit is parsed once.

    points are (label, coarse, units, supply_offset_v, bias_inject_a); each writes LABEL.txt."""
    vdd = settings["vdd"]
    first = points[0]
    lines = circuit(settings, f"dco points {name}", first[1], first[2], first[3], first[4])
    # Each point starts from its own operating point, whose common mode is already that of
    # the running tank, with a differential charge of about 1.4 pC, close to the steady
    # swing. An .ic start at mid-supply left the common mode to settle for some 10 ns.
    lines += [f"ikick p n pulse(0 {KICK_A} 0 5p 5p {KICK_S} 1)", ".control", "set num_threads=1",
              "set wr_singlescale", f"save {PROBES}"]
    for label, coarse, units, offset, inject in points:
        lines += [f"alter vc{k} dc = {vdd if coarse >> k & 1 else 0}" for k in range(5)]
        lines += [f"alter vf{k} dc = {vdd if k < units else 0}" for k in range(UNITS)]
        lines += [f"alter vdco dc = {vdd + offset:.6g}", f"alter iinject dc = {inject:.6g}",
                  f"tran {STEP_S} {settle_s + WINDOW_S} 0 {STEP_S}", f"wrdata {label}.txt {PROBES}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def wake_deck(settings, coarse, units, name, stop_s):
    lines = circuit(settings, f"dco wake {name}", coarse, units, wake_s=STANDBY_S)
    # A noiseless transient never leaves the balanced standby point, so a 2 fC kick
    # (about 1 mV on the tank, some 20 times its thermal noise) stands in for the noise.
    lines += [f"ikick 0 p pulse(0 20u {STANDBY_S} 10p 10p 80p 1)",
              f".tran {STEP_S} {stop_s} 0 {STEP_S}", ".control", "set num_threads=1", f"save {PROBES}", "run",
              "set wr_singlescale", f"wrdata {name}.txt {PROBES}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class SwingMoving(ngspice.SimulationError):
    pass


def point_result(wave, vdd, settle_s=SETTLE_S):
    """Frequency, differential swing and core supply current of one held-code run."""
    keep = wave["time"] >= settle_s
    time_s = wave["time"][keep]
    diff = wave["p"][keep] - wave["n"][keep]
    if diff.size < 2 or diff.max() < 0.1 or diff.min() > -0.1:
        raise ngspice.SimulationError("no oscillation")
    half = time_s < (time_s[0] + time_s[-1]) / 2
    if abs(np.ptp(diff[half]) / np.ptp(diff[~half]) - 1) > 0.05:
        raise SwingMoving("swing still moving in the measurement window")
    if not (np.all(np.isfinite(wave["supply"][keep])) and np.all(np.isfinite(wave["bias"][keep]))):
        raise ngspice.SimulationError("a supply current sample is not finite")
    # The supply source reports the current it delivers as negative and the sense source
    # the bias current as positive, so their sum is the core's. Time-weighted, because the
    # step is not uniform.
    core = -np.trapezoid(wave["supply"][keep] + wave["bias"][keep], time_s) / (time_s[-1] - time_s[0])
    return {
        "frequency": trapezoidal_frequency(time_s, measure.frequency(time_s, diff, 0.0, skip=1)),
        "swing": (diff.max() - diff.min()) / 2,
        "power": core * vdd,
        "current": core,
    }


def trapezoidal_frequency(time_s, frequency_hz):
    """A tank's frequency with the trapezoidal rule's period error taken out.

    A step h advances a resonance of angular frequency w by 2 atan(w h / 2) instead of w h, so a run
    of steps reads w (1 - w^2 sum(h^3) / (12 sum(h))) to second order, 0.12 % low at 6 ps and 3.2 GHz."""
    steps = np.diff(np.asarray(time_s, dtype=float))
    if steps.size < 1 or np.any(steps <= 0):
        raise ValueError("the time points must rise")
    omega = 2 * np.pi * frequency_hz
    return frequency_hz / (1 - omega**2 * np.sum(steps**3) / (12 * np.sum(steps)))


def simulate_points(settings, workdir, points, name, settle_s=SETTLE_S):
    """Results by label; a point that fails maps to its error instead of a dict."""
    for _, coarse, units, _, _ in points:
        if not 0 <= coarse < BANDS or not 0 <= units <= UNITS:
            raise ValueError(f"coarse {coarse} or units {units} out of range")
    workdir = Path(workdir)
    failure = None
    try:
        ngspice.run(point_deck(settings, points, name, settle_s), workdir, name)
    except ngspice.SimulationError as error:
        failure = error
    results = {}
    for label, _, _, offset, _ in points:
        try:
            wave = ngspice.read_wrdata(workdir / f"{label}.txt", ["p", "n", "supply", "bias"])
            results[label] = point_result(wave, settings["vdd"] + offset, settle_s)
        except SwingMoving as error:
            results[label] = SwingMoving(f"{label}: {failure or error}")
        except (ngspice.SimulationError, ValueError) as error:
            results[label] = ngspice.SimulationError(f"{label}: {failure or error}")
    return results


def settled_sessions(pool, settings, workdir, sessions):
    """Results by label of every (points, name) session, all after the same settling time.

    At ss and -40 C the kick pumps the tail gate, which relaxes through the standby transmission
    gate over some 20 ns, so some swings still move in the window. Every session then runs again
    with the longer settling time, because the frequency creeps by about 1 MHz meanwhile and the
    band ends must be measured alike."""
    def run(settle_s, suffix):
        futures = [pool.submit(simulate_points, settings, workdir, points, name + suffix, settle_s)
                   for points, name in sessions]
        found = {}
        for future in futures:
            found.update(future.result())
        return found

    found = run(SETTLE_S, "")
    if any(isinstance(result, SwingMoving) for result in found.values()):
        return run(SLOW_SETTLE_S, "_slow")
    return found


def simulate(settings, workdir, coarse, units, name, supply_offset_v=0.0, bias_inject_a=0.0):
    """Frequency, differential swing and core supply power of one band and fine setting."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        found = settled_sessions(pool, settings, workdir, [([(name, coarse, units, supply_offset_v, bias_inject_a)], name)])
    result = found[name]
    if isinstance(result, Exception):
        raise result
    return result


def wake(settings, workdir, coarse=15, units=32, name="dco_wake"):
    """Standby supply power, then the time from en rising to 90 % of the final swing."""
    workdir = Path(workdir)
    ngspice.run(wake_deck(settings, coarse, units, name, STANDBY_S + WAKE_S), workdir, name)
    wave = ngspice.read_wrdata(workdir / f"{name}.txt", ["p", "n", "supply", "bias"])
    return wake_figures(wave["time"], wave["p"] - wave["n"], wave["supply"] + wave["bias"], settings["vdd"])


def wake_figures(time_s, diff, core_current, vdd):
    time_s = np.asarray(time_s, dtype=float)
    diff = np.abs(np.asarray(diff, dtype=float))
    asleep = (time_s > STANDBY_S / 2) & (time_s < STANDBY_S)
    if not np.all(np.isfinite(np.asarray(core_current, dtype=float)[asleep])):
        raise ngspice.SimulationError("a standby supply current sample is not finite")
    final = diff[time_s > time_s[-1] - 1e-9].max()
    if final < 0.1:
        raise ngspice.SimulationError("no oscillation after en rises")
    if diff[(time_s > time_s[-1] - 3e-9) & (time_s < time_s[-1] - 2e-9)].max() < 0.95 * final:
        raise ngspice.SimulationError("swing still growing at the end of the run")
    started = time_s[(time_s > STANDBY_S) & (diff > 0.9 * final)]
    return {
        "standby_nw": -np.mean(np.asarray(core_current)[asleep]) * vdd * 1e9,
        "wake_ns": (started[0] - STANDBY_S) * 1e9,
    }


def frequency(settings, workdir, coarse, units, name):
    """Oscillation frequency in Hz at band coarse with units fine units on."""
    return simulate(settings, workdir, coarse, units, name)["frequency"]


# PUSHING
def pushing(f_low, f_nominal, f_high, step_v):
    """Supply pushing in Hz/V: the one-sided slope of larger magnitude, with its sign.

    f_low and f_high are measured at step_v below and above the nominal supply."""
    values = np.array([f_low, f_nominal, f_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("pushing needs three positive frequencies")
    if not step_v > 0:
        raise ValueError("the supply step must be positive")
    slopes = np.array([f_nominal - f_low, f_high - f_nominal]) / step_v
    return float(measure.worst(slopes))


def current_pushing(f_low, f_high, i_low, i_high):
    """Frequency change per unit of tail current, from two bias points."""
    values = np.array([f_low, f_high, i_low, i_high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[:2] <= 0):
        raise ValueError("current pushing needs two positive frequencies and two currents")
    if abs(i_high - i_low) < 1e-9:
        raise ValueError("the two bias points carry the same tail current")
    return float((f_high - f_low) / (i_high - i_low))


PUSHING_POINTS = {
    "nominal": (0.0, 0.0),
    "supply_low": (-SUPPLY_STEP_V, 0.0),
    "supply_high": (SUPPLY_STEP_V, 0.0),
    "bias_low": (0.0, -BIAS_STEP_A),
    "bias_high": (0.0, BIAS_STEP_A),
}


def pushing_figures(points):
    supply = pushing(points["supply_low"]["frequency"], points["nominal"]["frequency"],
                     points["supply_high"]["frequency"], SUPPLY_STEP_V)
    current = current_pushing(points["bias_low"]["frequency"], points["bias_high"]["frequency"],
                              points["bias_low"]["current"], points["bias_high"]["current"])
    return {
        "pushing_mhz_per_v": abs(supply) / 1e6,
        "pushing_signed_mhz_per_v": supply / 1e6,
        "pushing_mhz_per_ma": current / 1e9,
        "tail_ma": points["nominal"]["current"] * 1e3,
    }


# SWEEP
def sweep(settings, workdir):
    """Every band at fine codes 0 and 64, the pushing points and the wake.

    Two sessions of points and the wake share a pool of two workers, sized so that
    the two workers finish together."""
    band_points = [(f"dco_b{band}_u{units}", band, units, 0.0, 0.0) for band in range(BANDS) for units in (0, UNITS)]
    push_points = [(f"dco_push_{key}", PUSHING_BAND, PUSHING_UNITS, offset, inject)
                   for key, (offset, inject) in PUSHING_POINTS.items()]
    everything = band_points + push_points
    split = len(everything) * 9 // 20
    with ThreadPoolExecutor(max_workers=2) as pool:
        woken = pool.submit(wake, settings, workdir)
        found = settled_sessions(pool, settings, workdir,
                                 [(everything[split:], "dco_points_b"), (everything[:split], "dco_points_a")])
        try:
            woken = woken.result()
        except (ngspice.SimulationError, ValueError) as error:
            woken = ngspice.SimulationError(f"wake: {error}")
    results = {(band, units): found[label] for label, band, units, _, _ in band_points}
    pushed = {key: found[f"dco_push_{key}"] for key in PUSHING_POINTS}
    return results, pushed, woken


def failures(results, pushed, woken):
    found = list(results.values()) + list(pushed.values()) + [woken]
    return [str(item) for item in found if isinstance(item, Exception)]


def tuning_figures(results):
    """Range, overlap and steps from the band frequencies alone."""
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
    }


def figures(results):
    found = tuning_figures(results)
    found["core_power_mw"] = results[(found["band_3g2"], 0)]["power"] * 1e3
    found["swing_v"] = min(result["swing"] for result in results.values())
    return found


def write_bands(results, path):
    """Band table; a point that failed is written as nan."""
    def value(point):
        result = results.get(point)
        return result["frequency"] if isinstance(result, dict) else float("nan")

    rows = ["band,f_units_off_hz,f_units_on_hz"]
    rows += [f"{band},{value((band, 0)):.6e},{value((band, UNITS)):.6e}" for band in range(BANDS)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_bands(path):
    """Sweep results as written by write_bands, frequencies only."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no band table {path}")
    lines = path.read_text().split()
    if not lines or lines[0] != "band,f_units_off_hz,f_units_on_hz":
        raise ValueError(f"{path}: not a band table")
    results = {}
    for line in lines[1:]:
        fields = line.split(",")
        if len(fields) != 3:
            raise ValueError(f"{path}: bad row {line!r}")
        band = int(fields[0])
        results[(band, 0)] = {"frequency": float(fields[1])}
        results[(band, UNITS)] = {"frequency": float(fields[2])}
    if sorted({band for band, _ in results}) != list(range(BANDS)):
        raise ValueError(f"{path}: bands missing")
    return results


# DRIFT
def window_frequencies(time_s, diff, start_s, window_s):
    """Mean frequency in each whole window of window_s from start_s, from rising zero crossings."""
    edges = measure.edges(time_s, diff, 0.0, "rise")
    if not window_s > 0:
        raise ValueError("the window must be positive")
    count = int(np.floor((time_s[-1] - start_s) / window_s + 1e-9))
    if count < 2:
        raise ValueError("fewer than two windows in the record")
    frequencies = []
    for index in range(count):
        inside = edges[(edges >= start_s + index * window_s) & (edges < start_s + (index + 1) * window_s)]
        if inside.size < 2:
            raise ValueError(f"window {index} holds fewer than two edges")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(frequencies)


def drift(frequencies):
    """Largest minus smallest window frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise ValueError("drift needs two or more finite window frequencies")
    return float(frequencies.max() - frequencies.min())


def worst_drift(runs):
    """The largest drift over the held runs, each a series of window frequencies."""
    if not runs:
        raise ValueError("no held run to judge")
    return max(drift(frequencies) for frequencies in runs.values())


def wake_settle(frequencies):
    """The window frequency farthest from the last window's, minus the last, in Hz."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise ValueError("wake settling needs two or more finite window frequencies")
    departures = frequencies - frequencies[-1]
    return float(departures[np.argmax(np.abs(departures))])


def held_run(settings, workdir, coarse):
    name = f"dco_drift_b{coarse}"
    workdir = Path(workdir)
    ngspice.run(wake_deck(settings, coarse, PUSHING_UNITS, name, DRIFT_STOP_S), workdir, name)
    wave = ngspice.read_wrdata(workdir / f"{name}.txt", ["p", "n", "supply", "bias"])
    frequencies = window_frequencies(wave["time"], wave["p"] - wave["n"], DRIFT_FROM_S, DRIFT_WINDOW_S)
    starts = DRIFT_FROM_S - STANDBY_S + DRIFT_WINDOW_S * np.arange(frequencies.size)
    np.savetxt(workdir / f"{name}_windows.csv", np.column_stack([starts * 1e9, frequencies]), delimiter=",",
               fmt=["%.1f", "%.1f"], header="from_ns_after_en,frequency_hz", comments="")
    return frequencies


# FINE STEP AT 3.2 GHZ
def band_guess(top_hz, bottom_hz, target_hz=TARGET_HZ):
    """Band whose middle lies near the target, interpolated between the range's ends."""
    if not bottom_hz < target_hz < top_hz:
        raise ngspice.SimulationError(f"{target_hz / 1e9} GHz lies outside {bottom_hz / 1e9:.4f} to "
                                      f"{top_hz / 1e9:.4f} GHz")
    return int(np.clip(round((BANDS - 1) * (top_hz - target_hz) / (top_hz - bottom_hz)), 0, BANDS - 1))


def nearest_band(results, target_hz=TARGET_HZ):
    """Of the bands measured at fine codes 0 and 64, the one whose middle lies nearest the target, and its fine step."""
    bands = sorted({band for band, _ in results})
    top = np.array([results[(band, 0)]["frequency"] for band in bands])
    bottom = np.array([results[(band, UNITS)]["frequency"] for band in bands])
    if not bands or np.any(top - bottom <= 0):
        raise ngspice.SimulationError("a band whose fine units do not lower the frequency")
    index = int(np.argmin(np.abs((top + bottom) / 2 - target_hz)))
    return bands[index], (top[index] - bottom[index]) / UNITS


def measured_bands(settings, workdir, bands, name):
    """Frequencies of the given bands at fine codes 0 and 64, in one session."""
    points = [(f"{name}_b{band}_u{units}", band, units, 0.0, 0.0) for band in bands for units in (0, UNITS)]
    with ThreadPoolExecutor(max_workers=1) as pool:
        found = settled_sessions(pool, settings, workdir, [(points, name)])
    errors = [str(result) for result in found.values() if isinstance(result, Exception)]
    if errors:
        raise ngspice.SimulationError("; ".join(errors))
    return {(band, units): found[label] for label, band, units, _, _ in points}


def fine_step_search(settings, workdir, target_hz=TARGET_HZ):
    """Band nearest the target and its fine step, from the range's ends and the bands around the guess.

    The search widens until both neighbours of the nearest band are measured, so it finds the band that
    the whole sweep of the dco bench would."""
    ends = measured_bands(settings, workdir, [0, BANDS - 1], "drift_ends")
    guess = band_guess(ends[(0, 0)]["frequency"], ends[(BANDS - 1, UNITS)]["frequency"], target_hz)
    results = {}
    wanted = {guess - 1, guess, guess + 1}
    while True:
        bands = sorted(band for band in wanted if 0 <= band < BANDS and (band, 0) not in results)
        if bands:
            results.update(measured_bands(settings, workdir, bands, f"drift_bands_{bands[0]}_{bands[-1]}"))
        band, step = nearest_band(results, target_hz)
        wanted = {band - 1, band + 1}
        if all((other, 0) in results for other in wanted if 0 <= other < BANDS):
            return band, step


# DRIFT AND WAKE SETTLING
def drift_main(settings):
    """Held-code wakes of the range's end bands, judged by the fine step at 3.2 GHz.

    The step search and the first wake share a pool of two workers, and the second wake takes the
    search's worker when it ends."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        search = pool.submit(fine_step_search, settings, settings["dir"])
        held = {band: pool.submit(held_run, settings, settings["dir"], band) for band in DRIFT_BANDS}
        fine_band, fine_step = search.result()
        runs = {band: future.result() for band, future in held.items()}
    print(f"windows of {DRIFT_WINDOW_S * 1e9:.0f} ns from {(DRIFT_FROM_S - STANDBY_S) * 1e9:.0f} ns after en rises")
    settles = {band: wake_settle(frequencies) for band, frequencies in runs.items()}
    for band, frequencies in runs.items():
        print(f"band {band} windows (GHz): " + " ".join(f"{value / 1e9:.6f}" for value in frequencies))
        print(f"drift_b{band}_khz = {drift(frequencies) / 1e3:.1f}")
        print(f"wake_settle_b{band}_khz = {settles[band] / 1e3:.1f}")
    worst = worst_drift(runs)
    settle = max(abs(value) for value in settles.values())
    print(f"fine_step_band = {fine_band}")
    print(f"fine_step_khz = {fine_step / 1e3:.1f}")
    print(f"wake_settle_khz = {settle / 1e3:.1f}")
    print(f"drift_within_fine_step = {int(worst <= fine_step)}")
    print(f"settle_within_third_step = {int(settle <= fine_step / 3)}")
    return worst <= fine_step and settle <= fine_step / 3


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--drift", action="store_true",
                        help="held-code runs woken from standby, judged against the fine step at 3.2 GHz")
    arguments = parser.parse_args()
    settings = ngspice.corner()
    started = time.time()
    if arguments.drift:
        held = drift_main(settings)
        print(f"cpu_min = {cpu_minutes():.2f}")
        print(f"wall_min = {(time.time() - started) / 60:.2f}")
        return 0 if held else 1

    results, pushed, woken = sweep(settings, settings["dir"])
    write_bands(results, settings["dir"] / "bands.csv")
    errors = failures(results, pushed, woken)
    if errors:
        print(f"cpu_min = {cpu_minutes():.2f}")
        raise ngspice.SimulationError("; ".join(errors))
    for name, value in {**figures(results), **pushing_figures(pushed), **woken}.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    ngspice.background()
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
