import csv
import json
from pathlib import Path

import numpy as np

from model import registers as reg
from model.sequencer import ACQUIRE, CALIBRATE, FAILED, LOCKED, RELOCK_LIMIT, TRACK  # noqa: F401

CYCLE_US = 0.01
COLD_LOCK_US = 6.0
RELOCK_US = 1.0
SETTLED_PS = 10.0
SETTLE_WINDOW = 16            # cycles of each rms window that must stay under SETTLED_PS
JUDGED_CYCLES = 32            # last cycles of a run whose rms is its settled error
REALIGNED_PS = 200.0
# A relock that never settles times out after RELOCK_LIMIT edges and falls back to a cold lock
FALLBACK_US = RELOCK_LIMIT * CYCLE_US + COLD_LOCK_US
LOCK_CODES = 4                # lock reported beyond this many converter codes is false
STEP_JUDGED = (118, 150)      # cycles after a step whose rms is judged
# The gear shift needs 16 quiet cycles of the second pole. A DIV edge reaches the status six
# edges later (capture, error, both poles, the window count, the sequencer), and the poles
# take about three cycles more to fall within one code after the phase has.
SHIFT_WINDOW_CYCLES = 16 + 6 + 3
STATE_SHIFT = 4               # status[6:4] of the sequencer
UNITS = 64
NUMBERS = ("cycle", "standby", "coarse", "units", "lock", "dco_en", "tdc_en", "force_hi", "force_lo", "div_hold",
           "div_trim", "status", "tin_ps", "error_ps", "frequency_mhz")


# RECORDS

def read_trace(folder, corner, name):
    """Per-cycle columns and the marks of one case's run; raises when missing or garbled."""
    folder = Path(folder)
    table, notes = folder / f"{corner}_{name}.csv", folder / f"{corner}_{name}.json"
    if not table.is_file() or not notes.is_file():
        raise ValueError(f"no record of {name} at {corner}")
    try:
        info = json.loads(notes.read_text())
        marks, error = info["marks"], info["error"]
    except (ValueError, KeyError, TypeError):
        raise ValueError(f"garbled marks of {name} at {corner}") from None
    if error:
        raise ValueError(f"the run of {name} at {corner} stopped: {error}")
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(NUMBERS) - set(rows[0]):
        raise ValueError(f"the record of {name} at {corner} is empty or lacks columns")
    try:
        columns = {key: np.array([float(row[key]) for row in rows]) for key in NUMBERS}
    except (TypeError, ValueError):
        raise ValueError(f"an unreadable number in the record of {name} at {corner}") from None
    if np.any(np.diff(columns["cycle"]) != 1):
        raise ValueError(f"cycles missing from the record of {name} at {corner}")
    columns["label"] = [row["label"] for row in rows]
    return columns, marks


# MEASUREMENTS

def settle_cycle(error_ps, start, limit_ps=SETTLED_PS, window=SETTLE_WINDOW):
    """First cycle from start after which every window of cycles stays under limit_ps rms.

    A cycle without a DIV edge fails its windows. None unless two windows follow."""
    error = np.asarray(error_ps, dtype=float)[int(start):]
    if error.size < 2 * window:
        return None
    squares = np.where(np.isfinite(error), error ** 2, np.inf)
    sums = np.convolve(squares, np.ones(window), "valid")
    good = np.sqrt(sums / window) < limit_ps
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if first > error.size - 2 * window:
        return None
    return int(start) + int(first)


def settled_rms(error_ps, count=JUDGED_CYCLES, stop=None):
    """rms of the count cycles before stop (the end); inf when one of them has no DIV edge."""
    error = np.asarray(error_ps, dtype=float)[:stop]
    if error.size < count:
        raise ValueError(f"need {count} cycles, have {error.size}")
    tail = error[-count:]
    return float(np.sqrt(np.mean(tail ** 2))) if np.all(np.isfinite(tail)) else float("inf")


def releases(div_hold):
    """Cycles whose div_hold is low after a cycle with it high."""
    hold = np.asarray(div_hold) > 0
    return np.nonzero(hold[:-1] & ~hold[1:])[0] + 1


def first_edge_error(error_ps, start):
    """Error of the first DIV edge from cycle start on, nan if none."""
    error = np.asarray(error_ps, dtype=float)[int(start):]
    found = np.nonzero(np.isfinite(error))[0]
    return float(error[found[0]]) if found.size else float("nan")


def first(flags, start=0):
    found = np.nonzero(np.asarray(flags)[int(start):] > 0)[0]
    return int(start) + int(found[0]) if found.size else None


def false_lock_cycles(lock, error_ps, lsb_ps):
    """Cycles with lock reported and the phase more than LOCK_CODES converter codes off."""
    error = np.abs(np.asarray(error_ps, dtype=float))
    off = ~np.isfinite(error) | (error > LOCK_CODES * lsb_ps)
    return int(np.sum((np.asarray(lock) > 0) & off))


def states(status):
    return (np.asarray(status, dtype=np.int64) >> STATE_SHIFT) & 7


def shift_window(error_ps, status, start, lsb_ps):
    """Gear shift after start and the cycles it took from the phase's last entry within one code.

    Returns (shift cycle, window), or (None, None) without a shift."""
    state = states(status)
    shift = first((state == TRACK) | (state == LOCKED), start)
    if shift is None:
        return None, None
    error = np.abs(np.asarray(error_ps, dtype=float)[int(start):shift])
    outside = np.nonzero(~(error < lsb_ps))[0]
    quiet = int(start) + (int(outside[-1]) + 1 if outside.size else 0)
    return shift, shift - quiet


def aim_ps(entry, period_s=10e-9):
    """Lock point that a set code aims at, from the middle of the period, for rings at fL and fH.

    entry is (cycle, set code in 1/16 codes, fL, fH) as the bench notes it."""
    _, set16, f_low, f_high = entry
    return 1e12 * ((set16 / (16 * 18) - f_low * period_s) / (f_high - f_low) - period_s / 2)


def segment_aim(marks, start, stop):
    """Aim of the set code noted at the end of the run [start, stop), 0 when none was noted."""
    entries = [entry for entry in marks.get("set_codes", []) if start < entry[0] <= stop]
    return aim_ps(entries[-1]) if entries else 0.0


def segment_end(marks, start, stop):
    """End of the run [start, stop): the cycle where its set code was noted, else stop."""
    entries = [entry[0] for entry in marks.get("set_codes", []) if start < entry[0] <= stop]
    return int(entries[0]) if entries else stop


def aim_before(marks, cycle):
    """Aim of the last set code noted at or before cycle, 0 when none was noted."""
    entries = [entry for entry in marks.get("set_codes", []) if entry[0] <= cycle]
    return aim_ps(entries[-1]) if entries else 0.0


def wake_marks(marks):
    return [marks[key] for key in sorted(key for key in marks if key.startswith("wake_"))]


def run_bounds(marks, prefix, length):
    """(start, stop) of each run of a case whose runs are marked prefix_0, prefix_1..."""
    starts = [marks[key] for key in sorted(key for key in marks if key.startswith(prefix + "_"))]
    return list(zip(starts, starts[1:] + [length]))


# JUDGES

def lock_figures(columns, start, stop, lsb_ps, limit_us, aim=0.0):
    """Settling time from start, lock flag, settled error and false lock over [start, stop).

    The error is taken against aim, the lock point of the logic's set code."""
    error = columns["error_ps"][:stop] - aim
    lock = columns["lock"][:stop]
    settle = settle_cycle(error, start)
    flag = first(lock, start)
    figures = {"settle_us": float("nan") if settle is None else (settle - start) * CYCLE_US,
               "lock_flag_us": float("nan") if flag is None else (flag - start) * CYCLE_US,
               "settled_ps": settled_rms(error[start:]) if stop - start >= JUDGED_CYCLES else float("inf"),
               "false_lock": false_lock_cycles(lock[start:], error[start:], lsb_ps), "aim_ps": aim}
    reasons = []
    if settle is None or figures["settle_us"] > limit_us:
        reasons.append(f"phase not under {SETTLED_PS:g} ps within {limit_us:g} us ({figures['settle_us']:.2f})")
    if flag is None:
        reasons.append("lock never reported")
    if not figures["settled_ps"] < SETTLED_PS:
        reasons.append(f"settled error {figures['settled_ps']:.2f} ps")
    if figures["false_lock"]:
        reasons.append(f"lock reported in {figures['false_lock']} cycles beyond {LOCK_CODES} codes")
    return figures, reasons


def judge_cold_lock(columns, marks, lsb_ps):
    stop = len(columns["cycle"])
    figures, reasons = lock_figures(columns, marks["start"], stop, lsb_ps, COLD_LOCK_US,
                                    segment_aim(marks, marks["start"], stop))
    figures["kept_count"] = marks.get("kept_count")
    return figures, reasons


def judge_realignment_trim(columns, marks, lsb_ps):
    found = releases(columns["div_hold"])
    if found.size < 2:
        return {"releases": int(found.size)}, ["fewer than two divider releases"]
    figures = {"releases": int(found.size), "first_release_ps": first_edge_error(columns["error_ps"], found[-2]),
               "realigned_ps": first_edge_error(columns["error_ps"], found[-1])}
    reasons = []
    if not abs(figures["realigned_ps"]) <= REALIGNED_PS:
        reasons.append(f"first DIV edge {figures['realigned_ps']:.1f} ps from the lock point after the realignment")
    return figures, reasons


def judge_relocks(columns, marks, lsb_ps, limit_us=RELOCK_US):
    wakes = wake_marks(marks)
    if not wakes:
        return {}, ["no wake recorded"]
    worst, realigned, reasons = 0.0, 0.0, []
    for index, (start, stop) in enumerate(zip(wakes, wakes[1:] + [len(columns["cycle"])])):
        stop = segment_end(marks, start, stop)
        figures, why = lock_figures(columns, start, stop, lsb_ps, limit_us, segment_aim(marks, start, stop))
        reasons += [f"wake {index}: {reason}" for reason in why]
        worst = max(worst, figures["settle_us"]) if np.isfinite(figures["settle_us"]) else float("inf")
        after = releases(columns["div_hold"][start:stop])
        if after.size:
            realigned = max(realigned, abs(first_edge_error(columns["error_ps"], start + after[0])))
    return {"wakes": len(wakes), "relock_us_worst": worst, "realigned_ps_worst": realigned}, reasons


def judge_relock_wake_phase(columns, marks, lsb_ps):
    figures, reasons = judge_relocks(columns, marks, lsb_ps)
    if not figures.get("realigned_ps_worst", np.inf) <= REALIGNED_PS:
        reasons.append(f"a wake's first DIV edge {figures.get('realigned_ps_worst', np.nan):.1f} ps from the lock point")
    return figures, reasons


def judge_never_locks(columns, marks, flag, prefix=None):
    keys = [key for key in marks if key.startswith("flags")]
    figures = {"lock_cycles": int(np.sum(columns["lock"] > 0))}
    reasons = []
    if not keys:
        reasons.append("no flags read")
    for key in keys:
        figures[key] = marks[key]
        if not marks[key] & flag:
            reasons.append(f"{key}: not flagged ({marks[key]:#x})")
    if figures["lock_cycles"]:
        reasons.append(f"lock reported in {figures['lock_cycles']} cycles")
    return figures, reasons


def judge_rings_stuck(columns, marks, lsb_ps):
    """Rings with NH below NL must be flagged as stuck; equal rings as stuck or as a gain out of range."""
    figures, reasons = judge_never_locks(columns, {key: value for key, value in marks.items() if key != "flags_0"},
                                         reg.RINGS_STUCK)
    equal, why = judge_never_locks(columns, {"flags_0": marks.get("flags_0", 0)}, reg.RINGS_STUCK | reg.GAIN_RANGE)
    figures.update(equal)
    return figures, reasons + [reason for reason in why if reason not in reasons]


def judge_outside_bands(columns, marks, lsb_ps):
    return judge_never_locks(columns, marks, reg.OUTSIDE_BANDS)


def judge_cold_runs(columns, marks, lsb_ps, prefix):
    """Each run of a case from its own reset: cold lock within its limit."""
    runs = run_bounds(marks, prefix, len(columns["cycle"]))
    if not runs:
        return {}, ["no run recorded"]
    worst, settled, reasons = 0.0, 0.0, []
    for index, (start, stop) in enumerate(runs):
        stop = segment_end(marks, start, stop)
        figures, why = lock_figures(columns, start, stop, lsb_ps, COLD_LOCK_US, segment_aim(marks, start, stop))
        reasons += [f"run {index}: {reason}" for reason in why]
        worst = max(worst, figures["settle_us"]) if np.isfinite(figures["settle_us"]) else float("inf")
        settled = max(settled, figures["settled_ps"])
    return {"runs": len(runs), "settle_us_worst": worst, "settled_ps_worst": settled}, reasons


def judge_band_stays(columns, marks, lsb_ps):
    steps = [marks[key] for key in sorted(key for key in marks if key.startswith("step_"))]
    if not steps:
        return {}, ["no step recorded"]
    ends = steps[1:] + [len(columns["cycle"])]
    reasons, moved, units = [], 0, []
    for index, (step, stop) in enumerate(zip(steps, ends)):
        stop = segment_end(marks, step, stop)
        bands = columns["coarse"][step:stop]
        moved = max(moved, int(np.sum(np.diff(bands) != 0)))
        if np.any(np.diff(bands) != 0):
            reasons.append(f"step {index}: band moved from {int(bands[0])} to {int(bands[-1])}")
        figures, why = lock_figures(columns, step, stop, lsb_ps, COLD_LOCK_US, segment_aim(marks, step, stop))
        reasons += [f"step {index}: {reason}" for reason in why]
        units.append(float(np.mean(columns["units"][stop - JUDGED_CYCLES:stop])))
    return {"band_moves": moved, "lock_units": units}, reasons


def judge_search_midway(columns, marks, lsb_ps):
    stop = len(columns["cycle"])
    figures, reasons = lock_figures(columns, marks["start"], stop, lsb_ps, COLD_LOCK_US,
                                    segment_aim(marks, marks["start"], stop))
    figures["band"] = int(columns["coarse"][-1])
    if figures["band"] not in marks.get("bands", []):
        reasons.append(f"locked in band {figures['band']}, not one of {marks.get('bands')}")
    return figures, reasons


def judge_gear_shift_cold(columns, marks, lsb_ps):
    steps = [marks[key] for key in sorted(key for key in marks if key.startswith("step_"))]
    if not steps:
        return {}, ["no step recorded"]
    worst, reasons = 0.0, []
    ends = steps[1:] + [len(columns["cycle"])]
    for index, (step, end) in enumerate(zip(steps, ends)):
        stop = step + STEP_JUDGED[1]
        if stop > end:
            reasons.append(f"step {index}: the run ended before {STEP_JUDGED[1]} cycles")
            worst = float("inf")
            continue
        error = columns["error_ps"] - segment_aim(marks, step, end)
        rms = settled_rms(error, STEP_JUDGED[1] - STEP_JUDGED[0], stop)
        worst = max(worst, rms)
        if not rms < SETTLED_PS:
            reasons.append(f"step {index}: {rms:.2f} ps rms over cycles {STEP_JUDGED[0]} to {STEP_JUDGED[1]}")
    return {"steps": len(steps), "rms_ps_worst": worst}, reasons


def judge_shift_window(columns, marks, lsb_ps):
    wakes = wake_marks(marks)
    if not wakes:
        return {}, ["no wake recorded"]
    worst, reasons = 0, []
    for index, (start, stop) in enumerate(zip(wakes, wakes[1:] + [len(columns["cycle"])])):
        stop = segment_end(marks, start, stop)
        error = columns["error_ps"][:stop] - segment_aim(marks, start, stop)
        shift, window = shift_window(error, columns["status"], start, lsb_ps)
        if shift is None:
            reasons.append(f"wake {index}: no gear shift")
            worst = float("inf")
            continue
        worst = max(worst, window)
        if window > SHIFT_WINDOW_CYCLES:
            reasons.append(f"wake {index}: the shift came {window} cycles after the phase settled within one code")
    return {"wakes": len(wakes), "window_cycles_worst": worst}, reasons


def judge_ring_drift(columns, marks, lsb_ps):
    drift = marks.get("drift")
    if drift is None:
        return {}, ["no drift recorded"]
    reasons = []
    dropped = int(np.sum(columns["lock"][drift:] == 0))
    rms = settled_rms(columns["error_ps"][drift:] - aim_before(marks, drift))
    if dropped:
        reasons.append(f"lock dropped for {dropped} cycles while the rings drifted")
    if not rms < SETTLED_PS:
        reasons.append(f"error {rms:.2f} ps rms at the end of the drift")
    return {"unlocked_cycles": dropped, "settled_ps": rms}, reasons


def judge_freeze_at_band_step(columns, marks, lsb_ps):
    drift, band = marks.get("drift"), marks.get("band")
    if drift is None or band is None:
        return {}, ["no drift recorded"]
    bands = columns["coarse"][drift:]
    moves = np.nonzero(np.diff(bands) != 0)[0]
    error = columns["error_ps"][drift:] - aim_before(marks, drift)
    figures = {"band_moves": int(moves.size), "band_after": int(bands[-1]),
               "peak_ps": float(np.nanmax(np.abs(error))) if np.any(np.isfinite(error)) else float("inf"),
               "settled_ps": settled_rms(error),
               "unlocked_cycles": int(np.sum(columns["lock"][drift:] == 0))}
    reasons = []
    if moves.size != 1 or figures["band_after"] != band + 1:
        reasons.append(f"band went from {band} to {figures['band_after']} in {moves.size} moves, not one step up")
    if figures["peak_ps"] > LOCK_CODES * lsb_ps:
        reasons.append(f"phase peaked at {figures['peak_ps']:.1f} ps")
    if figures["unlocked_cycles"]:
        reasons.append(f"lock dropped for {figures['unlocked_cycles']} cycles")
    if not figures["settled_ps"] < SETTLED_PS:
        reasons.append(f"error {figures['settled_ps']:.2f} ps rms after the band step")
    return figures, reasons


def judge_loss_of_lock(columns, marks, lsb_ps):
    step, lost = marks.get("step"), marks.get("lost")
    if step is None:
        return {}, ["no step recorded"]
    if lost is None:
        return {"lost_cycles": float("nan")}, ["lock never dropped after the frequency step"]
    stop = len(columns["cycle"])
    figures, reasons = lock_figures(columns, lost, stop, lsb_ps, FALLBACK_US, segment_aim(marks, lost, stop))
    figures["lost_cycles"] = lost - step
    if not marks.get("flags", 0) & reg.LOSS_OF_LOCK:
        reasons.append("loss of lock not flagged")
    return figures, reasons


def judge_beyond_band(columns, marks, lsb_ps):
    """Lock regained on another band that reaches 3.2 GHz, with no cycle in the failed state.

    The lock is timed from the cold calibration's first forced-low cycle when one ran, else from
    the end of the move."""
    moved, before = marks.get("moved"), marks.get("band_before")
    if moved is None or before is None:
        return {}, ["no move recorded"]
    stop = len(columns["cycle"])
    state = states(columns["status"])
    cold = first((state == CALIBRATE) & (columns["force_lo"] > 0), moved)
    if cold is None:
        start, limit = marks.get("drift_end", moved), FALLBACK_US
    else:
        start, limit = cold, COLD_LOCK_US
    figures, reasons = lock_figures(columns, start, stop, lsb_ps, limit, segment_aim(marks, moved, stop))
    reach = marks.get("reach_units")
    figures.update(band_before=int(before), band_after=int(columns["coarse"][-1]),
                   reach_units=float("nan") if reach is None else float(reach),
                   cold_start_us=float("nan") if cold is None else (cold - moved) * CYCLE_US,
                   failed_cycles=int(np.sum(state == FAILED)))
    if figures["failed_cycles"]:
        reasons.append(f"{figures['failed_cycles']} cycles in the failed state")
    if not columns["lock"][-1]:
        reasons.append("not locked at the end")
    if figures["band_after"] == figures["band_before"]:
        reasons.append(f"still on band {figures['band_before']}")
    if not 0 <= figures["reach_units"] <= UNITS:
        reasons.append(f"band {figures['band_after']} reaches 3.2 GHz at {figures['reach_units']:.1f} units")
    return figures, reasons


def judge_register_refusals(columns, marks, lsb_ps):
    writes = marks.get("writes")
    if not writes:
        return {}, ["no writes recorded"]
    reasons = []
    for write in writes:
        if not write["flagged"]:
            reasons.append(f"{write['write']}: not flagged")
        if write["changed"]:
            reasons.append(f"{write['write']}: changed registers {write['changed']}")
        if not write["outputs_kept"]:
            reasons.append(f"{write['write']}: changed the loop")
    return {"writes": len(writes), "missed": len(reasons)}, reasons


def judge_standby_each_step(columns, marks, lsb_ps):
    wakes = wake_marks(marks)
    names = marks.get("steps", [])
    if not wakes or len(names) != len(wakes):
        return {}, ["no standby recorded"]
    worst, reasons = 0.0, []
    ends = [marks[f"start_{index + 1}"] for index in range(len(wakes) - 1)] + [len(columns["cycle"])]
    for name, start, stop in zip(names, wakes, ends):
        stop = segment_end(marks, start, stop)
        figures, why = lock_figures(columns, start, stop, lsb_ps, COLD_LOCK_US, segment_aim(marks, start, stop))
        reasons += [f"standby in {name}: {reason}" for reason in why]
        worst = max(worst, figures["settle_us"]) if np.isfinite(figures["settle_us"]) else float("inf")
    return {"steps": len(wakes), "settle_us_worst": worst}, reasons


def judge_wake_far_off(columns, marks, lsb_ps):
    return judge_relocks(columns, marks, lsb_ps, FALLBACK_US)


JUDGES = {
    "cold_lock": judge_cold_lock,
    "realignment_trim": judge_realignment_trim,
    "relock_wake_phase": judge_relock_wake_phase,
    "wake_drifted": judge_relocks,
    "rings_stuck": judge_rings_stuck,
    "outside_bands": judge_outside_bands,
    "band_stays": judge_band_stays,
    "search_end": lambda columns, marks, lsb_ps: judge_cold_runs(columns, marks, lsb_ps, "start"),
    "search_midway": judge_search_midway,
    "gear_shift_cold": judge_gear_shift_cold,
    "gear_shift_relock": judge_relocks,
    "shift_window": judge_shift_window,
    "ring_drift": judge_ring_drift,
    "freeze_at_band_step": judge_freeze_at_band_step,
    "loss_of_lock": judge_loss_of_lock,
    "register_refusals": judge_register_refusals,
    "standby_each_step": judge_standby_each_step,
    "wake_far_off": judge_wake_far_off,
    "wake_beyond_band": judge_beyond_band,
    "drift_beyond_band": judge_beyond_band,
}


# Cases judged on another case's run
TRACE_OF = {"realignment_trim": "cold_lock"}


def judge(folder, corner, name, lsb_ps):
    """Figures and reasons for failing of one case at one corner; a run that is missing fails."""
    try:
        columns, marks = read_trace(folder, corner, TRACE_OF.get(name, name))
        return JUDGES[name](columns, marks, lsb_ps)
    except (ValueError, KeyError, IndexError, TypeError) as error:
        return {}, [f"can't judge: {error}"]
