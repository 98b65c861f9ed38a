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
