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


# LOOP RECORDS

def cycle_delays(ref_rising, div_rising):
    """DIV rising minus the REF rising edge that opens its cycle, one value a REF edge.

    A cycle runs from its REF edge up to the next one (the last cycle for one median
    period). Only the first DIV edge inside counts, and a cycle without one gets NaN.
    DIV edges ahead of the first REF edge belong to no cycle."""
    ref_rising = _edge_times(ref_rising, "REF edges")
    div_rising = np.asarray(div_rising, dtype=float)
    if div_rising.ndim != 1 or not np.all(np.isfinite(div_rising)) or np.any(np.diff(div_rising) <= 0):
        raise ValueError("DIV edges must be finite and strictly increasing")
    if ref_rising.size < 2:
        raise ValueError("need two or more REF edges")
    closing = np.append(ref_rising[1:], ref_rising[-1] + np.median(np.diff(ref_rising)))
    delays = np.full(ref_rising.size, np.nan)
    for index, (start, stop) in enumerate(zip(ref_rising, closing)):
        inside = div_rising[(div_rising > start) & (div_rising <= stop)]
        if inside.size:
            delays[index] = inside[0] - start
    return delays


def values_before(time, values, instants):
    """The recorded value at the last time point before each instant."""
    time = _edge_times(time, "times")
    values = _values(values, "values")
    instants = _values(instants, "instants")
    if time.size != values.size:
        raise ValueError("times and values differ in length")
    index = np.searchsorted(time, instants, side="left") - 1
    if np.any(index < 0) or np.any(instants > time[-1]):
        raise ValueError("an instant lies outside the record")
    return values[index]


def word_lock_point(delays, words, set_code, lsb_s, lag=2, count=16):
    """DIV - REF at which the converter reads the set code, from the last cycles.

    words[k] is the converter word formed at REF edge k, which measured the pulse of
    cycle k - lag. A longer pulse reads a larger word, so each cycle gives
    delay - (word - set_code) * lsb, and the mean over the last count cycles that
    have both is returned."""
    delays = np.asarray(delays, dtype=float)
    words = np.asarray(words, dtype=float)
    if delays.ndim != 1 or delays.shape != words.shape:
        raise ValueError("delays and words must be one-dimensional and of equal length")
    if not lsb_s > 0 or lag < 0 or count < 1:
        raise ValueError("need a positive LSB, a lag of 0 or more and a count of 1 or more")
    measured = delays[:delays.size - lag]
    read = words[lag:]
    both = np.isfinite(measured) & np.isfinite(read)
    if np.count_nonzero(both) < count:
        raise ValueError(f"{np.count_nonzero(both)} cycles with a DIV edge and a word, need {count}")
    measured, read = measured[both][-count:], read[both][-count:]
    return float(np.mean(measured - (read - set_code) * lsb_s))


def settled_rms(errors, count=16):
    """Rms of the last count values, none of which may be missing."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < count:
        raise ValueError(f"need {count} or more values")
    last = errors[-count:]
    if not np.all(np.isfinite(last)):
        raise ValueError(f"{np.count_nonzero(~np.isfinite(last))} of the last {count} cycles have no value")
    return rms(last)


def fine_sign(f_fewer_units, f_more_units):
    """+1 when the oscillator runs slower with more fine units on, -1 when it runs faster."""
    low, high = _values([f_fewer_units, f_more_units], "frequencies", 2)
    if np.any(np.array([low, high]) <= 0):
        raise ValueError("frequencies must be positive")
    if low == high:
        raise ValueError("the fine units did not move the frequency")
    return 1 if low > high else -1


def agreement_pct(model, measured, initial_step):
    """Largest sample-by-sample difference of two step responses, in percent of the step."""
    model = _values(model, "model samples")
    measured = _values(measured, "measured samples")
    if model.size != measured.size:
        raise ValueError(f"{model.size} model samples against {measured.size} measured")
    step = float(initial_step)
    if not np.isfinite(step) or step == 0:
        raise ValueError("the initial step must be finite and non-zero")
    return float(100 * np.max(np.abs(model - measured)) / abs(step))


def edge_frequency(edge_times, ratio=1):
    """Mean frequency of a clock from its rising edges, times a divide ratio."""
    edge_times = _edge_times(edge_times, "edges")
    if edge_times.size < 2:
        raise ValueError("need two or more edges")
    if not ratio > 0:
        raise ValueError("ratio must be positive")
    return float(ratio * (edge_times.size - 1) / (edge_times[-1] - edge_times[0]))


def supply_power(time, voltage, current, start, stop):
    """Mean power that a voltage source delivers from start to stop, in W.

    ngspice gives a source's current flowing into its positive terminal, so a source
    that delivers power has a negative current, and the power is -v * i."""
    time = _edge_times(time, "times")
    current = _values(current, "currents")
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    if current.size != time.size or not np.all(np.isfinite(voltage)):
        raise ValueError("times, voltages and currents must match and be finite")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the window must lie inside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    power = -np.interp(grid, time, voltage * current)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2 / (stop - start))


def pulse_offset(ref_rising, delays, pulse_rise, pulse_fall, window):
    """Median of a pulse's width less DIV - REF, over the cycles that have both.

    A cycle's pulse is the first one that rises within window after its REF edge."""
    ref_rising = _edge_times(ref_rising, "REF edges")
    delays = np.asarray(delays, dtype=float)
    if delays.shape != ref_rising.shape:
        raise ValueError("one delay a REF edge")
    pulse_rise = np.asarray(pulse_rise, dtype=float)
    pulse_fall = np.asarray(pulse_fall, dtype=float)
    offsets = []
    for edge, delay in zip(ref_rising, delays):
        opened = pulse_rise[(pulse_rise > edge) & (pulse_rise < edge + window)]
        if opened.size and np.isfinite(delay):
            closed = pulse_fall[pulse_fall > opened[0]]
            if closed.size:
                offsets.append(closed[0] - opened[0] - delay)
    if not offsets:
        raise ValueError("no pulse paired with a REF and a DIV edge")
    return float(np.median(offsets))
