#!/usr/bin/env python3
import json
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ngspice, spectrum  # noqa: E402
from model.dcf import STAGE1_MODULUS, STAGE2_MODULUS, STATES, dout, stage2_decode  # noqa: E402
from model.loop import Converter  # noqa: E402
from model.measure import crossings  # noqa: E402

PERIOD = 10e-9
LOCK_POINT = 5e-9
AMPLITUDE = 1e-9           # peak of the sinusoidal TIN
DITHER = 40e-12            # peak of the uniform TIN dither
SEEDS = (1, 2)             # one record and one ngspice run each
IDEAL_SEED_SETS = 20       # seed sets for the spread of the shaping estimator
LATENCIES = 6              # REF cycles searched for the DOUT latency
INPUT_CYCLES = 3           # input periods in the record, prime to its length
SAMPLES = int(os.environ.get("TDC_SAMPLES", "256"))   # shorter records for development only
SWEEP_SAMPLES = min(16, SAMPLES)
LATE_CYCLES = 6            # REF cycles of the TIN-low run at ss
STEP_SAMPLES = 32          # samples compared between the bench step and the fine step
STEP_LIMIT = 0.3e-12       # white error at the bench step against the fine step
SWEEP_WARMUP = 3           # the sweep counts decode events, which the wake's drift does not move
WARMUP = 30                # REF cycles before the first sample, past the drift after the wake
ENABLE_AT = 1e-9           # tdc_en rises here, after the standby operating point
FIRST_REF = 2e-9
EDGE = 40e-12
SOURCE_OHM = 100
STEP = 25e-12              # converter runs, 40 steps a cycle at 1 GHz, 29 at fH
BREAK_SPACING = 20e-12     # breakpoints over TIN's fall
BREAKS = (0.4e-9, 0.9e-9)  # after each DIV edge; TIN and the band control fall inside
FINE_STEP = 10e-12         # reference step for the comparison of words
RING_STEP = 10e-12         # ring frequencies, 70 steps a cycle at fH
BAND = 2e6
SLOPE_BAND = (1e6, 20e6)
HAZARD = 250e-12           # a stage-2 edge this close before QE1 falls is in the hazard window
RUN_SETTLE = 400e-12       # ring 2 has left its restart this long after QE1 rises
SCHMITT = (0.3, 0.7)       # node levels, in supplies, that a counted swing passes
READ_FROM = 1.0e-9         # ring 1 runs steadily at fH over this stretch after REF
READ_TO = 3.5e-9
STAGE1_TOLERANCE = 0.25    # periods of ring 1 that REF may sit from a counted edge
STAGE2_TOLERANCE = 0.5     # states of ring 2 that its held phase may sit from a boundary
WORKERS = 3

RING = [f"y{k}" for k in range(9)]
WORD = ([f"d1_{k}" for k in range(5)] + [f"c2_{k}" for k in range(3)] + [f"p2_{k}" for k in range(9)]
        + ["t2"])
STAGE2_WORD = [f"c2_{k}" for k in range(3)] + [f"p2_{k}" for k in range(9)] + ["t2"]
PROBES = (["ref", "qe", "dclk1", "dclk2"] + [f"ring1_{k}" for k in range(9)] + [f"ring2_{k}" for k in range(9)]
          + [f"count1_{k}" for k in range(5)] + ["tin1", "tin2"])
PROBE_NODES = {f"count1_{k}": f"xtdc.xcount1.o{k}" for k in range(5)}
PROBE_NODES.update(tin1="xtdc.sw1", tin2="xtdc.sw2")   # each ring's band-control input

# ss as the limits define it, for the run with TIN held low
SLOW = {"process": "ss", "res_cap": "high", "vdd": 1.71, "temp": 105}


def bus_value(bits):
    return sum(int(bit) << k for k, bit in enumerate(bits))


# CORNER HEADER
def corner_header(text, process, res_cap, vdd, temp):
    """The signoff corner header moved to another process, resistor and capacitor corner.

    Every line that names the corner must be found exactly once, so a header of another
    form raises instead of leaving part of the old corner in place."""
    lines = text.splitlines()
    names = {"fet": None, "res": None, "cap": None, "corner": None, "cells": None, "rescap": None,
             "rescap_lin": None, "temp": None, "vdd": None}
    result = []
    for line in lines:
        key = None
        stripped = line.strip()
        if "continuous/parameters_fet_" in line:
            key, line = "fet", line.rsplit("parameters_fet_", 1)[0] + f"parameters_fet_{process}.spice"
        elif "continuous/parameters_res_" in line:
            key, line = "res", line.rsplit("parameters_res_", 1)[0] + f"parameters_res_{res_cap}.spice"
        elif "continuous/parameters_cap_" in line:
            key, line = "cap", line.rsplit("parameters_cap_", 1)[0] + f"parameters_cap_{res_cap}.spice"
        elif "/corners/" in line and line.endswith("/specialized_cells.spice"):
            key, line = "cells", line.rsplit("/corners/", 1)[0] + f"/corners/{process}/specialized_cells.spice"
        elif "/corners/" in line and stripped.endswith(".spice"):
            key, line = "corner", line.rsplit("/corners/", 1)[0] + f"/corners/{process}.spice"
        elif "/rescap/" in line and stripped.endswith("__lin.spice"):
            key, line = "rescap_lin", line.rsplit("/rescap/", 1)[0] + f"/rescap/res_{res_cap}__cap_{res_cap}__lin.spice"
        elif "/rescap/" in line:
            key, line = "rescap", line.rsplit("/rescap/", 1)[0] + f"/rescap/res_{res_cap}__cap_{res_cap}.spice"
        elif stripped.lower().startswith(".temp"):
            key, line = "temp", f".temp {temp:g}"
        elif stripped.lower().startswith(".param vdd="):
            key, line = "vdd", f".param vdd={vdd:g}"
        if key:
            if names[key] is not None:
                raise ValueError(f"corner header names its {key} twice")
            names[key] = line
        result.append(line)
    missing = [key for key, value in names.items() if value is None]
    if missing:
        raise ValueError("corner header lacks " + ", ".join(missing))
    for line in result:
        if line.startswith(".include ") and not Path(line.split(None, 1)[1].strip('"')).exists():
            raise ValueError(f"no corner file {line.split(None, 1)[1]}")
    return "\n".join(result) + "\n"


# RING-ONLY RUN
def ring_deck(settings, name):
    vdd = settings["vdd"]
    lines = [ngspice.deck_head(f"* tdc ring frequencies {name}", settings)]
    lines.append(f"""
* SUPPLIES AND BIAS
vdut vdd_dut 0 {vdd}
vbench vdd_bench 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 nb_dco nb nb_cml bias
cbias_dco nb_dco 0 50f
cbias_cml nb_cml 0 50f

* TIN LEVELS THROUGH KIT GATES
vlow low_source 0 0
vhigh high_source 0 {vdd}
rlow low_source low_in {SOURCE_OHM}
rhigh high_source high_in {SOURCE_OHM}
xlow low_in vdd_bench 0 0 vdd_bench vdd_bench sw_low sky130_fd_sc_hd__and2_2
xhigh high_in vdd_bench 0 0 vdd_bench vdd_bench sw_high sky130_fd_sc_hd__and2_2
""")
    for band, sw in (("low", "sw_low"), ("high", "sw_high")):
        nodes = " ".join(f"{band}_{node}" for node in RING)
        lines.append(f"* RING AT {band.upper()} FREQUENCY, LOADED AS IN THE CONVERTER")
        clock = f"{band}_clock"
        sampled = " ".join([clock] + [f"{band}_{node}" for node in RING[1:]])
        lines.append(f"xring_{band} vdd_dut 0 {sw} vdd_dut 0 vdd_dut nb {nodes} tdc_ring")
        lines.append(f"xbuffer_{band} {band}_y0 0 0 vdd_dut vdd_dut {clock}_b sky130_fd_sc_hd__inv_2")
        lines.append(f"xdrive_{band} {clock}_b 0 0 vdd_dut vdd_dut {clock} sky130_fd_sc_hd__inv_4")
        lines.append(f"xcount_{band} vdd_dut 0 {clock} vdd_dut 0 "
                     + " ".join(f"{band}_q{k}" for k in range(3)) + f" {band}_t tdc_counter2")
        lines.append(f"xsample_{band} vdd_dut 0 0 {sampled} " + " ".join(f"{band}_s{k}" for k in range(9)) + " tdc_sampler")
        lines.append(f"cload_{band}_clock {clock} 0 6f")
        lines.append(f"cw_{band}_y0 {band}_y0 0 1f")
        lines.append(f"cw_{band}_clock {clock} 0 3f")
        lines.append(f".ic v({band}_y0)=0 v({band}_y1)={vdd}")
    lines.append(f"""
.control
set num_threads=1
set wr_singlescale
tran {RING_STEP:.3e} 14n 0 {RING_STEP:.3e}
wrdata {name}.dat v(low_y0) v(high_y0)
.endc
.end
""")
    return "\n".join(lines)


def ring_frequencies(settings, workdir):
    """Low and high frequency (Hz) of one loaded ring at the corner."""
    name = "rings"
    ngspice.run(ring_deck(settings, name), workdir, name)
    table = ngspice.read_wrdata(Path(workdir) / f"{name}.dat", ["low", "high"])
    result = []
    for band in ("low", "high"):
        rises = crossings(table["time"], table[band], settings["vdd"] / 2, "rise")
        rises = rises[rises > 4e-9]
        if rises.size < 5:
            raise ngspice.SimulationError(f"ring at {band} frequency gave {rises.size} edges")
        result.append((rises.size - 1) / (rises[-1] - rises[0]))
    return tuple(result)


# CONVERTER RUN
def pwl(points):
    return " ".join(f"{time * 1e9:.6f}n {level:.4g}" for time, level in [(0, 0)] + points)


def converter_deck(settings, name, tin, step=STEP, header=None, force=None, period=PERIOD, breaks=BREAKS):
    """Converter woken from its standby operating point, REF and DIV placing the given TIN.

    force "high" or "low" holds TIN there through the logic's forcing inputs. A source of
    its own puts breakpoints every BREAK_SPACING over the stretch breaks after each DIV
    edge, where breaks None puts none."""
    if force not in (None, "high", "low"):
        raise ValueError(f"unknown forcing {force!r}")
    vdd = settings["vdd"]
    cycles = len(tin)
    stop = FIRST_REF + cycles * period + 1e-9

    ref_pwl = []
    div_pwl = []
    break_pwl = []
    for n, width in enumerate(tin):
        start = FIRST_REF + n * period
        ref_pwl += [(start, 0), (start + EDGE, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE, 0)]
        rise = start + width
        high = min(2e-9, (period - width) / 2)
        div_pwl += [(rise, 0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0)]
        if breaks:
            count = int(round((breaks[1] - breaks[0]) / BREAK_SPACING))
            break_pwl += [(rise + breaks[0] + k * BREAK_SPACING, 0) for k in range(1, count + 1)]
    enable_pwl = [(ENABLE_AT, 0), (ENABLE_AT + EDGE, vdd)]

    ports = " ".join(WORD)
    loads = "\n".join(f"xload_{bit} {bit} 0 0 vdd_bench vdd_bench logic_{bit} sky130_fd_sc_hd__inv_1"
                      for bit in WORD)
    probes = " ".join(f"v({node})" if node == "ref" else f"v({PROBE_NODES.get(node, 'xtdc.' + node)})"
                      for node in PROBES)
    words = " ".join(f"v({bit})" for bit in WORD)
    head = ngspice.deck_head(f"* tdc converter {name}", settings, includes=["tdc"])
    if header is not None:
        head = head.replace(f".include {settings['header']}\n", f".include {header}\n", 1)
    settled = min(WARMUP, cycles // 2)
    force_hi = vdd if force == "high" else 0
    force_lo = vdd if force == "low" else 0
    return head + f"""
* SUPPLIES AND BIAS
vdut vdd_dut 0 {vdd}
vbench vdd_bench 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 nb_dco nb nb_cml bias
cbias_dco nb_dco 0 50f
cbias_cml nb_cml 0 50f

* REF, DIV AND TDC_EN THROUGH KIT BUFFERS
vref ref_source 0 pwl({pwl(ref_pwl)})
vdiv div_source 0 pwl({pwl(div_pwl)})
venable enable_source 0 pwl({pwl(enable_pwl)})
{f"vbreak breakpoints 0 pwl({pwl(break_pwl)})" if break_pwl else "* no breakpoints"}
rref ref_source ref_in {SOURCE_OHM}
rdiv div_source div_in {SOURCE_OHM}
renable enable_source enable_in {SOURCE_OHM}
{"rbreak breakpoints 0 1meg" if break_pwl else ""}
xref ref_in 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__buf_2
xdiv div_in 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__buf_2
xenable enable_in 0 0 vdd_bench vdd_bench tdc_en sky130_fd_sc_hd__buf_2

* FORCING AS THE LOGIC SETS IT
vforce_hi force_hi_source 0 {force_hi}
vforce_lo force_lo_source 0 {force_lo}
rforce_hi force_hi_source force_hi_in {SOURCE_OHM}
rforce_lo force_lo_source force_lo_in {SOURCE_OHM}
xforce_hi force_hi_in 0 0 vdd_bench vdd_bench force_hi sky130_fd_sc_hd__buf_1
xforce_lo force_lo_in 0 0 vdd_bench vdd_bench force_lo sky130_fd_sc_hd__buf_1

* CONVERTER
xtdc vdd_dut 0 ref div force_hi force_lo tdc_en nb {ports} tdc

* LOGIC INPUT LOADS
* An inv_1 input stands in for the D pin of each logic flip-flop to keep the run within its time.
{loads}

* KLU takes about a tenth off a converter run against the default solver, and bypassing devices whose
* terminals have not moved (most of ring 2, the registers and the pulse flip-flops between events)
* takes a fifth more.
.options klu bypass=1
.control
set num_threads=1
set wr_singlescale
tran {step / 2:.3e} {stop * 1e9:.3f}n 0 {step:.3e}
meas tran supply_a avg i(vdut) from={(FIRST_REF + settled * period) * 1e9:.3f}n to={(FIRST_REF + cycles * period) * 1e9:.3f}n
wrdata {name}.dat {probes} {words}
.endc
.end
"""


def read_table(path, names):
    path = Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"no waveform file {path}")
    data = np.fromfile(path, sep=" ")
    columns = len(names) + 1
    if data.size == 0 or data.size % columns:
        raise ngspice.SimulationError(f"{path}: {data.size} values do not fill {columns} columns")
    data = data.reshape(-1, columns)
    table = {"time": data[:, 0]}
    table.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return table


def converter_run(settings, name, tin, workdir=None, **options):
    workdir = Path(workdir or settings["dir"])
    log = ngspice.run(converter_deck(settings, name, tin, **options), workdir, name)
    supply = ngspice.measures(log).get("supply_a")
    if supply is None:
        raise ngspice.SimulationError(f"{name}: no supply current")
    table = read_table(workdir / f"{name}.dat", PROBES + WORD)
    return table, -supply * settings["vdd"]


def logic_samples(table, vdd):
    """Words read on each REF rising edge, as the logic registers them."""
    missing = [name for name in ["time", "ref"] + WORD if name not in table]
    if missing:
        raise ValueError("converter table lacks " + ", ".join(missing))
    if not all(np.all(np.isfinite(table[bit])) for bit in WORD):
        raise ValueError("word waveforms hold non-finite values")
    time = table["time"]
    edges = crossings(time, table["ref"], vdd / 2, "rise")
    bits = {bit: (np.interp(edges, time, table[bit]) > vdd / 2).astype(int) for bit in WORD}
    d1 = np.array([bus_value(word) for word in zip(*(bits[f"d1_{k}"] for k in range(5)))], dtype=int)
    c2 = np.array([bus_value(word) for word in zip(*(bits[f"c2_{k}"] for k in range(3)))], dtype=int)
    p2 = np.array([bus_value(word) for word in zip(*(bits[f"p2_{k}"] for k in range(9)))], dtype=int)
    return edges, d1, c2, p2, bits["t2"]


# STAGE-2 CHECKS
def stage2_check(table, vdd, d1_edges, c2, p2, t2):
    """Compare the decoded stage-2 words with the ring's own node crossings.

    Between two DCLK2 edges the ring advances by as many eighteenths of a period as its
    nodes cross mid-supply, so a decoded total that is a period off shows as a step of
    18. Nodes held near mid-supply move the two counts apart by a few eighteenths, so
    only steps of half a period or more count as disagreements.
    Returns (disagreements, samples whose last edge came just before QE1 fell)."""
    time = table["time"]
    clocks = crossings(time, table["dclk2"], vdd / 2, "rise")
    closes = crossings(time, table["qe"], vdd / 2, "fall")
    transitions = np.sort(np.concatenate([crossings(time, table[f"ring2_{k}"], vdd / 2, "both") for k in range(9)]))
    last_rise = crossings(time, table["ring2_0"], vdd / 2, "rise")

    # each logic sample holds the stage-2 word of the DCLK2 edge before it
    held = np.searchsorted(clocks, d1_edges) - 1
    valid = held >= 0
    if np.count_nonzero(valid) < 2:
        raise ValueError("fewer than two samples follow a DCLK2 edge")
    if not closes.size:
        raise ValueError("QE1 never falls")
    sampled = clocks[held[valid]]
    analog = np.searchsorted(transitions, sampled)
    digital, _ = stage2_decode(c2[valid], p2[valid], t2[valid])
    step = (np.diff(digital) - np.diff(analog)) % STAGE2_MODULUS
    step = np.where(step > STAGE2_MODULUS // 2, step - STAGE2_MODULUS, step)
    disagreements = int(np.count_nonzero(np.abs(step) >= STATES // 2))

    hazards = 0
    for close in closes:
        before = last_rise[last_rise < close]
        if before.size and close - before[-1] < HAZARD:
            hazards += 1
    return disagreements, hazards


def word_checks(c2, p2, t2):
    """Samples whose counter the decode moved by one, and samples that it flagged."""
    c2, p2, t2 = (np.asarray(word, dtype=int) for word in (c2, p2, t2))
    _, flagged = stage2_decode(c2, p2, t2)
    mismatch = ((c2 ^ t2) & 1) != (p2 & 1)
    return int(np.count_nonzero(mismatch & ~flagged)), int(np.count_nonzero(flagged))


# RING PHASE FROM NODE EDGES
def node_edges(time, wave, vdd):
    """Mid-supply crossings of one node that complete a swing, as (times, rising).

    A swing counts once the node has passed both Schmitt levels, and it is timed at
    its last mid-supply crossing, so a node held near mid-supply while its ring stops
    adds no edges."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    low, high = SCHMITT[0] * vdd, SCHMITT[1] * vdd
    level = np.where(wave > high, 1.0, np.where(wave < low, 0.0, np.nan))
    known = np.flatnonzero(~np.isnan(level))
    if known.size == 0:
        return np.array([]), np.array([], dtype=bool)
    filled = level[known[np.maximum(np.searchsorted(known, np.arange(wave.size), side="right") - 1, 0)]]
    swings = np.flatnonzero(np.diff(filled) != 0) + 1
    rising = filled[swings] > 0.5
    rises = crossings(time, wave, vdd / 2, "rise")
    falls = crossings(time, wave, vdd / 2, "fall")
    times = np.empty(swings.size)
    for index, (swing, up) in enumerate(zip(swings, rising)):
        mids = rises if up else falls
        times[index] = mids[np.searchsorted(mids, time[swing], side="right") - 1]
    return times, rising


def ring_edges(time, nodes, vdd, start=-np.inf):
    """Times of a nine-stage ring's state changes after start and the state (eighteenths,
    unwrapped) that each one enters.

    Odd nodes are inverted, so node k enters its high state at state k + 1 and leaves it
    at state k + 10. Rising node voltages then give the odd states and falling ones the
    even states."""
    nodes = np.asarray(nodes, dtype=float)
    if nodes.ndim != 2 or nodes.shape[0] != 9:
        raise ValueError("need nine node waveforms")
    if not (np.all(np.isfinite(nodes)) and np.all(np.isfinite(time))):
        raise ValueError("node waveforms hold non-finite values")
    times, labels = [], []
    for k in range(9):
        edge_times, rising = node_edges(time, nodes[k], vdd)
        entering = rising != bool(k % 2)
        times.append(edge_times)
        labels.append(np.where(entering, k + 1, k + 10) % STATES)
    times = np.concatenate(times)
    labels = np.concatenate(labels)
    keep = times > start
    times, labels = times[keep], labels[keep]
    order = np.argsort(times, kind="stable")
    times, labels = times[order], labels[order]
    if times.size < 2:
        raise ValueError("the ring changes state fewer than twice")
    steps = (np.diff(labels) + STATES // 2) % STATES - STATES // 2
    if np.any(np.abs(steps) > 3):
        raise ValueError("ring nodes cross out of order, so the edges give no phase")
    states = labels[0] + np.concatenate([[0], np.cumsum(steps)])
    return times, states.astype(float)


def ring_phase_at(edges, instants):
    """Phase (eighteenths) of a running ring at the instants.

    The rising and the falling edges are interpolated apart and averaged, because their
    spacing alternates with the difference of the two delays."""
    times, states = edges
    instants = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise ValueError("instants hold non-finite values")
    result = []
    for parity in (0, 1):
        pick = np.mod(states, 2) == parity
        if np.count_nonzero(pick) < 2:
            raise ValueError("too few ring edges of one direction")
        if np.any(instants < times[pick][0]) or np.any(instants > times[pick][-1]):
            raise ValueError("an instant lies outside the ring's edges")
        result.append(np.interp(instants, times[pick], states[pick]))
    return (result[0] + result[1]) / 2


def running_line(edges, begin, end):
    """State (eighteenths) at begin and rate (eighteenths a second) of a ring running
    steadily between begin and end, fitted to its edges there."""
    times, states = edges
    inside = (times > begin) & (times < end)
    parity = np.mod(states[inside], 2)
    if np.count_nonzero(parity == 0) < 2 or np.count_nonzero(parity == 1) < 2:
        raise ValueError(f"too few ring edges between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    basis = np.column_stack([np.ones(parity.size), times[inside] - begin, parity - 0.5])
    (state, rate, _), *_ = np.linalg.lstsq(basis, states[inside], rcond=None)
    return float(state), float(rate)


def steady_phases(edges, begins, ends):
    """Phase (eighteenths) of a ring at the middle of each stretch, from a line fitted to its
    edges there, which averages the edges' own timing error."""
    phases = []
    for begin, end in zip(begins, ends):
        state, rate = running_line(edges, begin, end)
        phases.append(state + rate * (end - begin) / 2)
    return np.array(phases)


def window_phases(edges, opens, closes, settle):
    """Middle of each QE1 window's steady run, and the ring's phase (eighteenths) there and
    its rate (eighteenths a second), from a line fitted to the ring's edges over the run.

    The run goes from settle after the opening to the closing. A phase read at its middle
    averages the edges' own timing error, where one read at the opening would multiply the
    rate's error by the distance."""
    opens, closes = np.asarray(opens, dtype=float), np.asarray(closes, dtype=float)
    if opens.size != closes.size or not (np.all(np.isfinite(opens)) and np.all(np.isfinite(closes))):
        raise ValueError("QE1 openings and closings do not pair up")
    if np.any(closes - opens <= settle):
        raise ValueError("a QE1 window closes before ring 2 has left its restart")
    middles = opens + settle + (closes - opens - settle) / 2
    phases, rates = [], []
    for begin, end, middle in zip(opens + settle, closes, middles):
        state, rate = running_line(edges, begin, end)
        phases.append(state + rate * (middle - begin))
        rates.append(rate)
    return middles, np.array(phases), np.array(rates)


def stage2_windows(ring1, ring2, opens, closes, settle):
    """Ring-1 and ring-2 advances (eighteenths) from the middle of each QE1 window's steady
    run to the middle of the next window's.

    Ring 2 is read where it runs in both windows, so its advance includes its run-on after
    the first window, its hold and its restart. Ring 1 is counted only over the same
    stretches inside the two windows, along its own steady line in each."""
    opens, closes = np.asarray(opens, dtype=float), np.asarray(closes, dtype=float)
    if opens.size < 2:
        raise ValueError("need two or more QE1 windows")
    middles, phases1, rates1 = window_phases(ring1, opens, closes, settle)
    _, phases2, _ = window_phases(ring2, opens, closes, settle)
    first = rates1[:-1] * (closes[:-1] - middles[:-1]) + rates1[1:] * (middles[1:] - opens[1:])
    second = np.diff(phases2)
    return first, second


def held_phases(ring2, opens, closes, settle):
    """Phase (eighteenths) that ring 2 holds after each window but the last, as the next
    window's steady run reads it back at that window's opening.

    A restart shorter than settle counts against the hold before it."""
    middles, phases, rates = window_phases(ring2, opens, closes, settle)
    return phases[1:] - np.mean(rates) * (middles[1:] - np.asarray(opens, dtype=float)[1:])


def stage2_gain(first, second):
    """Stage-2 gain error (fraction) and hold error (periods rms) over the windows.

    Ring 2's advance is regressed on ring 1's over the same window. The slope less one
    is the gain error, and what the line leaves is the hold error."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.size != second.size or first.size < 4:
        raise ValueError("need four or more windows of both rings")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("window advances hold non-finite values")
    if np.ptp(first) < 1:
        raise ValueError("ring-1 advances span less than one state, so no slope")
    slope, offset = np.polyfit(first, second, 1)
    residue = second - (slope * first + offset)
    return float(slope - 1), float(np.sqrt(np.mean(residue ** 2)) / STATES)


def stage2_period_error(table, vdd, opens, closes, settle):
    """Stage-2 gain error (fraction) from whole ring periods inside the QE1 windows.

    Each node's crossings of one direction between settle after a window opens and its
    closing give whole periods of either ring. Ring 1's mean period over ring 2's, less
    one, is how much faster ring 2 runs."""
    time = table["time"]
    periods = {1: [], 2: []}
    for ring in periods:
        for k in range(9):
            for direction in ("rise", "fall"):
                edges = crossings(time, table[f"ring{ring}_{k}"], vdd / 2, direction)
                for begin, end in zip(opens, closes):
                    inside = edges[(edges > begin + settle) & (edges < end)]
                    periods[ring].extend(np.diff(inside))
    if len(periods[1]) < 9 or len(periods[2]) < 9:
        raise ValueError("fewer than nine whole ring periods inside the windows")
    return float(np.mean(periods[1]) / np.mean(periods[2]) - 1)


def window_edges(table, vdd, start):
    """QE1 openings and closings after start, each with the DCLK2 edge that follows it."""
    time = table["time"]
    opens = crossings(time, table["qe"], vdd / 2, "rise")
    closes = crossings(time, table["qe"], vdd / 2, "fall")
    clocks = crossings(time, table["dclk2"], vdd / 2, "rise")
    opens = opens[opens > start]
    rows = []
    for begin in opens:
        close = closes[closes > begin]
        if not close.size:
            break
        clock = clocks[clocks > close[0]]
        following = opens[opens > begin]
        if not clock.size or (following.size and clock[0] > following[0]):
            break
        rows.append((begin, close[0], clock[0]))
    if not rows:
        raise ngspice.SimulationError("no complete QE1 window")
    return np.array(rows).T


def ring_tracks(table, vdd, start):
    """Edges of both rings after start."""
    return tuple(ring_edges(table["time"], [table[f"ring{ring}_{k}"] for k in range(9)], vdd, start)
                 for ring in (1, 2))


# DCLK1 AND WORD TIMING
def dclk1_margins(table, vdd, start):
    """Least setup and hold of the stage-1 registers (s) after start.

    Setup runs from the last transition of any counter bit to DCLK1, hold from DCLK1
    to the next transition of any bit."""
    time = table["time"]
    clocks = crossings(time, table["dclk1"], vdd / 2, "rise")
    clocks = clocks[clocks > start]
    transitions = np.sort(np.concatenate([crossings(time, table[f"count1_{k}"], vdd / 2, "both")
                                          for k in range(5)]))
    setups, holds = [], []
    for clock in clocks:
        before = transitions[transitions < clock]
        after = transitions[transitions > clock]
        if before.size and after.size:
            setups.append(clock - before[-1])
            holds.append(after[0] - clock)
    if not setups:
        raise ngspice.SimulationError("no DCLK1 edge between counter transitions")
    return min(setups), min(holds)


def words_after_ref(time, references, bits, vdd):
    """Latest settling of the given word bits after each REF edge (s), worst over the edges.

    A bit settles at its last mid-supply crossing before the next REF edge."""
    references = np.asarray(references, dtype=float)
    if references.size < 2:
        raise ValueError("need two or more REF edges")
    transitions = np.sort(np.concatenate([crossings(time, wave, vdd / 2, "both") for wave in bits]))
    latest = []
    for start, stop in zip(references[:-1], references[1:]):
        inside = transitions[(transitions > start) & (transitions < stop)]
        if inside.size:
            latest.append(inside[-1] - start)
    if not latest:
        raise ngspice.SimulationError("no word bit moved between REF edges")
    return max(latest)


# WORD ERROR AGAINST THE IDEAL CONVERTER
def quantizer_residue(phase, words, modulus, tolerance):
    """Residue of a stage's words against its ring's own phase, and the slips among them.

    phase is in the words' unit (periods for stage 1, eighteenths for stage 2). The offset
    between the two origins is taken at the residues' circular mean, so that they centre
    on one half. A residue up to tolerance outside [0, 1) is the circuit deciding a
    boundary that the ring sits on and counts as no slip. Farther out, the whole units
    beyond are a slip of the word."""
    phase = np.asarray(phase, dtype=float)
    words = np.asarray(words, dtype=float)
    if phase.shape != words.shape or not (np.all(np.isfinite(phase)) and np.all(np.isfinite(words))):
        raise ValueError("ring phases and words differ in length or hold non-finite values")
    offset = (phase - words) % modulus
    centre = np.angle(np.mean(np.exp(2j * np.pi * offset / modulus))) * modulus / (2 * np.pi)
    residue = (offset - centre + modulus / 2) % modulus - modulus / 2 + 0.5
    inside = (residue >= -tolerance) & (residue < 1 + tolerance)
    slips = np.where(inside, 0, -np.floor(residue)).astype(int)
    return residue + slips, slips


def word_error(d1, total2, tin, ring1_ref, ring1_read, held2):
    """The converter's words against the ideal converter on the same input and ring phases.

    Each argument has one entry a conversion: the stage-1 word, the decoded stage-2 total,
    TIN, ring 1's phase (eighteenths) at REF and in the middle of its steady run at fH from
    READ_FROM to READ_TO after REF, and the phase that ring 2 holds after the window. The
    ideal converter advances ring 1 by a line in TIN fitted to ring 1's own advances, and
    quantizes ring 2's held phases as the circuit did where the ring sits on a state
    boundary. DOUT of the two then differs by ring 1's white error, stage 2's first-order
    error and the words' slips. Returns the difference and its parts (codes, for each DOUT),
    the ideal's own quantization error (codes), the slipped conversions and the LSB (s)."""
    d1 = np.asarray(d1, dtype=int)
    total2 = np.asarray(total2, dtype=int)
    arrays = [np.asarray(values, dtype=float) for values in (tin, ring1_ref, ring1_read, held2)]
    if any(values.shape != d1.shape for values in [total2] + arrays) or d1.ndim != 1 or d1.size < 4:
        raise ValueError("need four or more conversions with every entry")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("conversion entries hold non-finite values")
    tin, ring1_ref, ring1_read, held2 = arrays

    # ring 1 against the input
    basis = np.column_stack([tin[:-1], np.ones(tin.size - 1)])
    advance = np.diff(ring1_read)
    fit, *_ = np.linalg.lstsq(basis, advance, rcond=None)
    if fit[0] <= 0:
        raise ValueError(f"ring 1 advances by {fit[0]:.4g} states a second of TIN")
    line = basis @ fit
    white = (advance - line)[1:]

    # quantizers against their rings
    _, slips1 = quantizer_residue(ring1_ref / STATES, d1, STAGE1_MODULUS, STAGE1_TOLERANCE)
    residue2, slips2 = quantizer_residue(held2, total2, STAGE2_MODULUS, STAGE2_TOLERANCE)

    # DOUT of both
    second = np.diff(total2) % STAGE2_MODULUS
    circuit = STATES * (np.diff(d1) % STAGE1_MODULUS)[1:] - second[1:] + second[:-1]
    shaped = np.diff(residue2, n=2)
    ideal = line[1:] + shaped
    slipped = STATES * np.diff(slips1)[1:] - np.diff(slips2, n=2)
    error = circuit - ideal
    error -= np.mean(error - slipped - white)
    return {"error": error, "white": white, "first_order": error - white - slipped, "slipped": slipped,
            "ideal": shaped, "slips": int(np.count_nonzero((slips1 != 0) | (slips2 != 0))), "lsb": 1 / fit[0],
            "dout": circuit}


def word_figures(results):
    """Word error, the ideal's own, and the parts of the word error over several records."""
    if not results:
        raise ValueError("no records")
    joined = {key: np.concatenate([result[key] for result in results])
              for key in ("error", "white", "first_order", "ideal")}
    white_s = np.concatenate([result["white"] * result["lsb"] for result in results])
    rms = {key: float(np.sqrt(np.mean(values ** 2))) for key, values in joined.items()}
    return {
        "word_error_lsb": rms["error"],
        "ideal_word_error_lsb": rms["ideal"],
        "white_error_lsb": rms["white"],
        "white_error_ps": float(np.sqrt(np.mean(white_s ** 2))) * 1e12,
        "first_order_lsb": rms["first_order"],
        "word_slips": sum(result["slips"] for result in results),
        "word_lsb_ps": float(np.mean([result["lsb"] for result in results])) * 1e12,
    }


def conversions(table, vdd, edges, d1, total2, tin, first, count):
    """Entries of word_error for conversions first to first + count - 1.

    Conversion m starts at REF edge m, and the logic reads its words at edge m + 1, so one
    DCLK1 and one DCLK2 edge must lie between the two."""
    edges = np.asarray(edges, dtype=float)
    last = first + count
    if first < 1 or last + 1 > edges.size or last + 1 > len(tin):
        raise ValueError("the record does not hold the conversions and the edges after them")
    time = table["time"]
    references = edges[first:last + 1]
    for clock in ("dclk1", "dclk2"):
        rises = crossings(time, table[clock], vdd / 2, "rise")
        between = np.diff(np.searchsorted(rises, references))
        if np.any(between != 1):
            raise ngspice.SimulationError(f"{clock} does not rise once in every REF cycle of the record")
    opens, closes, _ = window_edges(table, vdd, references[0])
    index = np.searchsorted(references, opens) - 1
    keep = (index >= 0) & (index < count + 1) & (opens < references[np.minimum(index, count)] + PERIOD / 2)
    opens, closes, index = opens[keep], closes[keep], index[keep]
    if not np.array_equal(index, np.arange(count + 1)):
        raise ngspice.SimulationError("QE1 does not open once after every REF edge of the record")
    ring1, ring2 = ring_tracks(table, vdd, references[0] - PERIOD / 2)
    if np.any(np.asarray(tin[first:last]) < READ_TO + RUN_SETTLE):
        raise ValueError("TIN falls before ring 1 is read")
    return (np.asarray(d1[first + 1:last + 1]), np.asarray(total2[first + 1:last + 1]),
            np.asarray(tin[first:last], dtype=float), ring_phase_at(ring1, references[:-1]),
            steady_phases(ring1, references[:-1] + READ_FROM, references[:-1] + READ_TO),
            held_phases(ring2, opens, closes, RUN_SETTLE))


# QUANTIZATION ERROR
def quantization_error(words, tin):
    """Quantization error of DOUT referred to TIN (s), and the gain (codes a second).

    DOUT is fitted as offset + gain * TIN at the latency that fits best, and what is
    left, referred to TIN, is the quantization error."""
    words = np.asarray(words, dtype=float)
    tin = np.asarray(tin, dtype=float)
    if words.ndim != 1 or words.size < 3:
        raise ValueError("need three or more words")
    if tin.size < words.size + LATENCIES - 1:
        raise ValueError(f"{tin.size} TIN values do not cover {words.size} words at {LATENCIES} latencies")
    if not (np.all(np.isfinite(words)) and np.all(np.isfinite(tin))):
        raise ValueError("words or TIN hold non-finite values")
    best = None
    for lag in range(LATENCIES):
        start = tin.size - words.size - lag
        basis = np.column_stack([tin[start:start + words.size], np.ones(words.size)])
        (gain, offset), *_ = np.linalg.lstsq(basis, words, rcond=None)
        residue = words - basis @ np.array([gain, offset])
        if best is None or np.std(residue) < np.std(best[1]):
            best = (gain, residue)
    gain, residue = best
    if gain <= 0:
        raise ValueError(f"converter gain {gain:.4g} codes/s is not positive")
    return residue / gain, gain


def lsb(f_low, f_high):
    """Converter LSB (s) from the ring's low and high frequencies (Hz)."""
    if not (np.isfinite(f_low) and np.isfinite(f_high) and 0 < f_low < f_high):
        raise ValueError(f"fH {f_high:.4g} Hz is not above fL {f_low:.4g} Hz")
    return 1 / (18 * (f_high - f_low))


def shaping(errors):
    """Shaping slope (dB/decade) and in-band rms (s) of the records' averaged spectrum."""
    fs = 1 / PERIOD
    return spectrum.shaping_slope(errors, fs, *SLOPE_BAND), spectrum.inband_rms(errors, fs, BAND)


def sinusoid(count, seed):
    """Input frequency and TIN of every cycle, a coherent sinusoid plus a seeded dither.

    The dither, known to the fit, breaks up the idle tones that a noiseless run
    would otherwise leave in the error spectrum."""
    frequency = INPUT_CYCLES / (count * PERIOD)
    n = np.arange(count + WARMUP + 3)
    dither = DITHER * np.random.default_rng(seed).uniform(-1, 1, n.size)
    return frequency, LOCK_POINT + AMPLITUDE * np.sin(2 * np.pi * frequency * n * PERIOD) + dither


def ideal_words(tin, f_low, f_high):
    """Raw words of the ideal converter model for a TIN sequence."""
    converter = Converter(f_low, f_high)
    words = []
    for width in tin:
        words.append(converter.convert(width))
        converter.run(width, PERIOD)
    return [np.array(column) for column in zip(*words)]


def ideal_shaping(f_low, f_high, seeds, count=SAMPLES):
    """Shaping slope and in-band rms of the ideal converter over records of these seeds."""
    errors = []
    first = WARMUP + 1
    for seed in seeds:
        _, tin = sinusoid(count, seed)
        d1, c2, p2, t2 = ideal_words(tin, f_low, f_high)
        window = slice(first, first + count + 2)
        words = dout(d1[window], c2[window], p2[window], t2[window])
        error, _ = quantization_error(words, tin)
        errors.append(error)
    return shaping(np.array(errors))


def ideal_spread(f_low, f_high, sets=IDEAL_SEED_SETS, size=len(SEEDS)):
    """Mean and spread (dB/decade) of the estimator on the ideal converter over seed sets."""
    slopes = [ideal_shaping(f_low, f_high, [1000 + size * k + j for j in range(size)])[0] for k in range(sets)]
    return float(np.mean(slopes)), float(np.std(slopes))


# RECORDS
def write_record(path, edges, tin, d1, c2, p2, t2, words):
    """Per-sample record: REF edge, TIN, raw words, decoded total, flag and DOUT."""
    total, flagged = stage2_decode(c2, p2, t2)
    padded = np.full(edges.size, np.nan)
    padded[2:2 + len(words)] = words
    with open(path, "w") as handle:
        handle.write("ref_ns,tin_ns,d1,c2,p2,t2,stage2_total,flagged,dout\n")
        for n in range(edges.size):
            handle.write(f"{edges[n] * 1e9:.4f},{tin[n] * 1e9:.4f},{d1[n]},{c2[n]},{p2[n]},{t2[n]},"
                         f"{total[n]},{int(flagged[n])},{padded[n]:.0f}\n")


def record_figures(settings, name, tin, table, warmup=None):
    """Samples, decode counts, stage-2 windows and word error of one converter run; writes its record."""
    vdd = settings["vdd"]
    warmup = WARMUP if warmup is None else warmup
    first = warmup + 1
    edges, d1, c2, p2, t2 = logic_samples(table, vdd)
    count = tin.size - warmup - 3
    window = slice(first, first + count + 2)
    if edges.size < first + count + 2 or edges.size > tin.size:
        write_record(settings["dir"] / f"{name}.csv", edges, tin[:edges.size], d1, c2, p2, t2, [])
        raise ngspice.SimulationError(f"{name}: {edges.size} REF edges for {tin.size} cycles")
    words = dout(d1[window], c2[window], p2[window], t2[window])
    write_record(settings["dir"] / f"{name}.csv", edges[window], tin[window], d1[window], c2[window],
                 p2[window], t2[window], words)
    slipped, flagged = word_checks(c2[window], p2[window], t2[window])
    disagreements, hazards = stage2_check(table, vdd, edges[window], c2[window], p2[window], t2[window])

    # stage 2 and word error from the rings' edges
    total2, _ = stage2_decode(c2, p2, t2)
    entries = conversions(table, vdd, edges, d1, total2, tin, warmup, count + 2)
    word = word_error(*entries)
    if not np.array_equal(word["dout"], words):
        raise ValueError(f"{name}: DOUT of the word error differs from the record's")
    ring1, ring2 = ring_tracks(table, vdd, edges[warmup] - PERIOD / 2)
    opens, closes, _ = window_edges(table, vdd, edges[warmup])
    advances = stage2_windows(ring1, ring2, opens, closes, RUN_SETTLE)
    period_error = stage2_period_error(table, vdd, opens, closes, RUN_SETTLE)
    return {"period_error": period_error, "words": words, "slipped": slipped, "flagged": flagged,
            "disagreements": disagreements, "hazards": hazards, "advances": advances, "edges": edges,
            "word": word}


def control_peaks(tables, start=ENABLE_AT):
    """Highest level (V) of each ring's band-control input after start over the runs, keyed by ring."""
    if not tables:
        raise ValueError("no converter run to read the band-control inputs from")
    peaks = {}
    for ring in (1, 2):
        levels = []
        for table in tables:
            name = f"tin{ring}"
            if name not in table or "time" not in table:
                raise ValueError(f"converter table lacks {name}")
            time = np.asarray(table["time"], dtype=float)
            wave = np.asarray(table[name], dtype=float)
            if wave.shape != time.shape or not (np.all(np.isfinite(wave)) and np.all(np.isfinite(time))):
                raise ValueError(f"{name} is garbled")
            after = wave[time > start]
            if after.size == 0:
                raise ValueError(f"{name} has no points after {start * 1e9:.3f} ns")
            levels.append(after.max())
        peaks[ring] = float(max(levels))
    return peaks


def cpu_minutes(start):
    end = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(e.ru_utime + e.ru_stime - (s.ru_utime + s.ru_stime) for s, e in zip(start, end)) / 60


def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


# WORD-ERROR CASE
# The model's converter error terms, as tests/cases/converter_word_error_tt.json holds them, by key of
# the case and name of the figure that the bench prints.
CASE_FIGURES = {"white_error_ps": "white_error_ps", "first_order_lsb": "first_order_lsb", "slips": "word_slips",
                "samples": "samples", "word_error_lsb": "word_error_lsb", "ideal_lsb": "ideal_word_error_lsb",
                "lsb_ps": "lsb_ps"}
CASE_COUNTS = ("slips", "samples")
CASE_NOTE = ("first_order_lsb is the rms of the first-order part as it appears in DOUT, b(n) - b(n-1); "
             "the slips are conversions whose stage-1 or stage-2 word lies outside its tolerance against "
             "its ring's own phase")


def word_error_case(log, run):
    """Word-error case for the model from the figures that a converter bench run printed."""
    values = ngspice.measures(log)
    missing = [name for name in CASE_FIGURES.values() if name not in values]
    if missing:
        raise ValueError("converter bench output lacks " + ", ".join(missing))
    case = {key: values[name] for key, name in CASE_FIGURES.items()}
    if not all(np.isfinite(value) and value >= 0 for value in case.values()):
        raise ValueError("a word-error figure is negative or not finite")
    for key in CASE_COUNTS:
        if case[key] != int(case[key]):
            raise ValueError(f"{key} {case[key]} is not a whole count")
        case[key] = int(case[key])
    if case["samples"] == 0:
        raise ValueError("no samples")
    if not run.strip():
        raise ValueError("the case must name its run")
    case.update(run=run, note=CASE_NOTE,
                generator="python3 benches/tdc.py --word-error-case COMMAND_LOG RUN, from the bench's printed figures")
    return case


# STEP CHECK
def step_check(settings):
    """White error referred to TIN of one record at the bench step and at the fine step.

    The runs go one after the other, on one core. The fine run has no breakpoints, which at
    its step would only add time points."""
    cpu_start = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    _, tin = sinusoid(STEP_SAMPLES, SEEDS[0])
    runs = {STEP: {"step": STEP}, FINE_STEP: {"step": FINE_STEP, "breaks": None}}
    tables = {step: converter_run(settings, f"step_{step * 1e12:.0f}ps", tin, **options)[0]
              for step, options in runs.items()}
    words = {step: record_figures(settings, f"step_{step * 1e12:.0f}ps", tin, table)["word"]
             for step, table in tables.items()}
    coarse, fine = (word_figures([words[step]]) for step in (STEP, FINE_STEP))
    paired = (words[STEP]["white"] * words[STEP]["lsb"] - words[FINE_STEP]["white"] * words[FINE_STEP]["lsb"])
    difference = coarse["white_error_ps"] - fine["white_error_ps"]
    print_figures({
        "step_ps": STEP * 1e12,
        "fine_step_ps": FINE_STEP * 1e12,
        "breaks_from_ns": BREAKS[0] * 1e9,
        "breaks_to_ns": BREAKS[1] * 1e9,
        "step_samples": words[STEP]["white"].size,
        "white_error_ps": coarse["white_error_ps"],
        "fine_white_error_ps": fine["white_error_ps"],
        "white_error_difference_ps": difference,
        "white_error_paired_ps": float(np.sqrt(np.mean(paired ** 2))) * 1e12,
        "word_error_lsb": coarse["word_error_lsb"],
        "fine_word_error_lsb": fine["word_error_lsb"],
        "cpu_min": cpu_minutes(cpu_start),
    })
    return 0 if abs(difference) <= STEP_LIMIT * 1e12 else 1


# BENCH
def side_runs(settings, sweep_tin, late_tin):
    """Ring frequencies, the sweep of the stage-2 start phase, and the TIN-low run at ss."""
    frequencies = ring_frequencies(settings, settings["dir"] / "rings")
    sweep = converter_run(settings, "sweep", sweep_tin)[0]
    slow_dir = settings["dir"] / "slow"
    slow_dir.mkdir(parents=True, exist_ok=True)
    header = slow_dir / "header.spice"
    header.write_text(corner_header(Path(settings["header"]).read_text(), SLOW["process"], SLOW["res_cap"],
                                    SLOW["vdd"], SLOW["temp"]))
    slow_settings = dict(settings, vdd=SLOW["vdd"])
    late = converter_run(slow_settings, "late_ss", late_tin, workdir=slow_dir, header=header, force="low",
                         breaks=None)[0]
    return frequencies, sweep, late


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments[:1] == ["--word-error-case"] and len(arguments) == 3:
        print(json.dumps(word_error_case(Path(arguments[1]).read_text(), arguments[2]), indent=2))
        return 0
    if arguments not in ([], ["--step-check"]):
        raise ValueError("usage: tdc.py [--step-check | --word-error-case COMMAND_LOG RUN]")
    settings = ngspice.corner()
    if arguments:
        return step_check(settings)
    vdd = settings["vdd"]
    cpu_start = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]

    # seeded records, and beside them the rings, a slow TIN ramp that walks the stage-2 start
    # phase across the end of QE1, and a TIN-low run at ss
    inputs = {seed: sinusoid(SAMPLES, seed)[1] for seed in SEEDS}
    ramp = LOCK_POINT + AMPLITUDE * np.linspace(-1, 1, SWEEP_SAMPLES + SWEEP_WARMUP + 3)
    late_tin = np.full(LATE_CYCLES, LOCK_POINT)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        records = {seed: pool.submit(converter_run, settings, f"record_{seed}", tin) for seed, tin in inputs.items()}
        side = pool.submit(side_runs, settings, ramp, late_tin)
        runs = {seed: run.result() for seed, run in records.items()}
        (f_low, f_high), sweep_table, late_table = side.result()

    # records
    results = {seed: record_figures(settings, f"record_{seed}", inputs[seed], runs[seed][0]) for seed in SEEDS}
    errors, gains = [], []
    for seed in SEEDS:
        error, gain = quantization_error(results[seed]["words"], inputs[seed])
        errors.append(error)
        gains.append(gain)
    slope, inband = shaping(np.array(errors))
    ideal_slope, ideal_inband = ideal_shaping(f_low, f_high, SEEDS)
    _, spread = ideal_spread(f_low, f_high)
    first_advance = np.concatenate([results[seed]["advances"][0] for seed in SEEDS])
    second_advance = np.concatenate([results[seed]["advances"][1] for seed in SEEDS])
    gain_error, hold_error = stage2_gain(first_advance, second_advance)
    table = runs[SEEDS[0]][0]
    setup, hold = dclk1_margins(table, vdd, results[SEEDS[0]]["edges"][WARMUP])
    references = results[SEEDS[0]]["edges"][WARMUP:]
    words_tt = words_after_ref(table["time"], references, [table[bit] for bit in STAGE2_WORD], vdd)
    word = word_figures([results[seed]["word"] for seed in SEEDS])

    # sweep
    sweep = record_figures(settings, "sweep", ramp, sweep_table, warmup=SWEEP_WARMUP)

    # TIN low at ss
    slow_vdd = SLOW["vdd"]
    late_edges = crossings(late_table["time"], late_table["ref"], slow_vdd / 2, "rise")
    words_ss = words_after_ref(late_table["time"], late_edges[1:], [late_table[bit] for bit in STAGE2_WORD], slow_vdd)
    setup_ss, hold_ss = dclk1_margins(late_table, slow_vdd, late_edges[1])

    # band-control inputs over the tt runs
    tin_peaks = control_peaks([runs[seed][0] for seed in SEEDS] + [sweep_table])

    figures = {
        "shaping_db_per_decade": slope,
        "ideal_shaping_db_per_decade": ideal_slope,
        "ideal_shaping_spread_db": spread,
        "inband_noise_ps": inband * 1e12,
        "ideal_inband_noise_ps": ideal_inband * 1e12,
        "records": len(SEEDS),
        "samples": sum(results[seed]["words"].size for seed in SEEDS),
        "stage2_gain_error_pct": abs(gain_error) * 100,
        "stage2_gain_signed_pct": gain_error * 100,
        "stage2_period_error_pct": np.mean([results[seed]["period_error"] for seed in SEEDS]) * 100,
        "hold_error_period_rms": hold_error,
        "word_error_lsb": word["word_error_lsb"],
        "ideal_word_error_lsb": word["ideal_word_error_lsb"],
        "white_error_ps": word["white_error_ps"],
        "white_error_lsb": word["white_error_lsb"],
        "first_order_lsb": word["first_order_lsb"],
        "word_slips": word["word_slips"],
        "flagged_samples": sum(results[seed]["flagged"] for seed in SEEDS),
        "slipped_samples": sum(results[seed]["slipped"] for seed in SEEDS),
        "disagree_count": sum(results[seed]["disagreements"] for seed in SEEDS),
        "window_end_samples": sum(results[seed]["hazards"] for seed in SEEDS),
        "sweep_flagged_samples": sweep["flagged"],
        "sweep_slipped_samples": sweep["slipped"],
        "sweep_disagree_count": sweep["disagreements"],
        "sweep_window_end_samples": sweep["hazards"],
        "dclk1_setup_ps": setup * 1e12,
        "dclk1_hold_ps": hold * 1e12,
        "words_after_ref_tt_ns": words_tt * 1e9,
        "words_after_ref_ns": words_ss * 1e9,
        "dclk1_setup_ss_ps": setup_ss * 1e12,
        "dclk1_hold_ss_ps": hold_ss * 1e12,
        "tin1_peak_v": tin_peaks[1],
        "tin2_peak_v": tin_peaks[2],
        "lsb_ps": lsb(f_low, f_high) * 1e12,
        "gain_lsb_ps": 1e12 / np.mean(gains),
        "ring1_lsb_ps": word["word_lsb_ps"],
        "fl_ghz": f_low / 1e9,
        "fh_ghz": f_high / 1e9,
        "power_mw": np.mean([runs[seed][1] for seed in SEEDS]) * 1e3,
        "cpu_min": cpu_minutes(cpu_start),
    }
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
