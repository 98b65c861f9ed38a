import numpy as np


def crossings(time, signal, level, edge="rise"):
    """Times at which signal crosses level, linearly interpolated.

    edge is 'rise', 'fall' or 'both'."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be equal-length arrays of two or more samples")
    if not np.all(np.isfinite(signal)) or not np.all(np.isfinite(time)):
        raise ValueError("waveform holds non-finite samples")
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise ValueError(f"unknown edge {edge!r}")
    t0, t1 = time[change], time[change + 1]
    v0, v1 = signal[change], signal[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, signal, level, skip=0):
    """Mean frequency from rising crossings, after skipping the first few."""
    edges = crossings(time, signal, level, "rise")[skip:]
    if edges.size < 2:
        raise ValueError("fewer than two rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def _values(values, name="values", minimum=1):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} are not numbers: {error}") from None
    if values.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if values.size < minimum:
        raise ValueError(f"{values.size} {name}, need {minimum} or more")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} hold non-finite values")
    return values


def _edge_times(times, name):
    times = _values(times, name)
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return times


def edges(time, signal, level, edge="rise"):
    """Crossing times of one kind; a waveform without any raises."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"unknown edge {edge!r}")
    found = crossings(time, signal, level, edge)
    if found.size == 0:
        raise ValueError(f"no {edge} crossing of {level}")
    return found


def phase_errors(ref_rising, div_rising, lock_point_s, minimum=1):
    """DIV rising minus the REF rising edge before it minus the lock point, in s.

    One value for each DIV edge that has a REF edge at or before it; DIV edges
    ahead of the first REF edge are skipped."""
    ref_rising = _edge_times(ref_rising, "REF edges")
    div_rising = _edge_times(div_rising, "DIV edges")
    lock_point_s = float(lock_point_s)
    if not np.isfinite(lock_point_s):
        raise ValueError("lock point must be finite")
    before = np.searchsorted(ref_rising, div_rising, side="right") - 1
    paired = before >= 0
    if np.count_nonzero(paired) < minimum:
        raise ValueError(f"{np.count_nonzero(paired)} DIV edges follow a REF edge, need {minimum}")
    return div_rising[paired] - ref_rising[before[paired]] - lock_point_s


def rms(values):
    values = _values(values)
    return float(np.sqrt(np.mean(values ** 2)))


def worst(values):
    """Value of largest magnitude, with its sign; the first one on a tie."""
    values = _values(values)
    return float(values[np.argmax(np.abs(values))])


def settling_time(time, values, bound):
    """First time from which every later |value| stays within bound.

    Raises when the last value is still outside, because nothing settled."""
    time = _edge_times(time, "times")
    values = _values(values)
    if time.size != values.size:
        raise ValueError("times and values differ in length")
    bound = float(bound)
    if not bound > 0:
        raise ValueError("bound must be positive")
    outside = np.nonzero(np.abs(values) > bound)[0]
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == values.size - 1:
        raise ValueError(f"not settled within {bound:g} by the last sample")
    return float(time[outside[-1] + 1])


def period_jitter(edge_times):
    """Rms deviation of the periods between successive edges from their mean."""
    periods = np.diff(_edge_times(edge_times, "edges"))
    if periods.size < 2:
        raise ValueError("need three or more edges")
    return float(np.std(periods))


def cycle_jitter(edge_times):
    """Rms difference between adjacent periods."""
    periods = np.diff(_edge_times(edge_times, "edges"))
    if periods.size < 2:
        raise ValueError("need three or more edges")
    return float(np.sqrt(np.mean(np.diff(periods) ** 2)))
