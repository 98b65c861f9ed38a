#!/usr/bin/env python3
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ngspice, spectrum  # noqa: E402
from model.dcf import STAGE2_MODULUS, STATES, dout, stage2_total  # noqa: E402
from model.measure import crossings  # noqa: E402

PERIOD = 10e-9
LOCK_POINT = 5e-9
AMPLITUDE = 1e-9           # peak of the sinusoidal TIN
DITHER = 40e-12            # peak of the uniform TIN dither
DITHER_SEED = 1
LATENCIES = 6              # REF cycles searched for the DOUT latency
INPUT_CYCLES = 3           # input periods in the record, prime to its length
SAMPLES = int(os.environ.get("TDC_SAMPLES", "256"))   # shorter records for development only
SWEEP_SAMPLES = min(32, SAMPLES)
WARMUP = 3                 # REF cycles before the first sample
FIRST_REF = 2e-9
EDGE = 40e-12
SOURCE_OHM = 100
STEP = 25e-12              # converter runs, 40 steps a cycle at 1 GHz, 29 at fH
RING_STEP = 10e-12         # ring frequencies, 70 steps a cycle at fH
BAND = 2e6
SLOPE_BAND = (1e6, 20e6)
HAZARD = 250e-12           # a stage-2 edge this close before QE1 falls is in the hazard window

RING = [f"y{k}" for k in range(9)]
WORD = ([f"d1_{k}" for k in range(5)] + [f"c2_{k}" for k in range(3)] + [f"p2_{k}" for k in range(9)])
PROBES = ["ref", "qe", "dclk2"] + [f"ring2_{k}" for k in range(9)]


def bus_value(bits):
    return sum(int(bit) << k for k, bit in enumerate(bits))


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
xlow low_in 0 0 vdd_bench vdd_bench sw_low sky130_fd_sc_hd__buf_4
xhigh high_in 0 0 vdd_bench vdd_bench sw_high sky130_fd_sc_hd__buf_4
""")
    for band, sw in (("low", "sw_low"), ("high", "sw_high")):
        nodes = " ".join(f"{band}_{node}" for node in RING)
        lines.append(f"* RING AT {band.upper()} FREQUENCY, LOADED AS IN THE CONVERTER")
        clock = f"{band}_clock"
        sampled = " ".join([clock] + [f"{band}_{node}" for node in RING[1:]])
        lines.append(f"xring_{band} vdd_dut 0 {sw} vdd_dut nb {nodes} tdc_ring")
        lines.append(f"xbuffer_{band} {band}_y0 0 0 vdd_dut vdd_dut {clock}_b sky130_fd_sc_hd__inv_2")
        lines.append(f"xdrive_{band} {clock}_b 0 0 vdd_dut vdd_dut {clock} sky130_fd_sc_hd__inv_4")
        lines.append(f"xcount_{band} vdd_dut 0 {clock} 0 " + " ".join(f"{band}_q{k}" for k in range(5)) + " tdc_counter")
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
def converter_deck(settings, name, tin):
    vdd = settings["vdd"]
    cycles = len(tin)
    stop = FIRST_REF + cycles * PERIOD + 1e-9

    ref_pwl = []
    div_pwl = []
    for n, width in enumerate(tin):
        start = FIRST_REF + n * PERIOD
        ref_pwl += [(start, 0), (start + EDGE, vdd), (start + PERIOD / 2, vdd), (start + PERIOD / 2 + EDGE, 0)]
        rise = start + width
        div_pwl += [(rise, 0), (rise + EDGE, vdd), (rise + 2e-9, vdd), (rise + 2e-9 + EDGE, 0)]

    def pwl(points):
        return " ".join(f"{time * 1e9:.6f}n {level:.4g}" for time, level in [(0, 0)] + points)

    ports = " ".join(WORD)
    loads = "\n".join(f"xload_{bit} {bit} 0 0 vdd_bench vdd_bench logic_{bit} sky130_fd_sc_hd__inv_1"
                      for bit in WORD)
    initial = " ".join(f"v(xtdc.ring{stage}_{k})={vdd if k % 2 else 0}" for stage in (1, 2) for k in range(9))
    probes = " ".join(f"v({node})" if node == "ref" else f"v(xtdc.{node})" for node in PROBES)
    words = " ".join(f"v({bit})" for bit in WORD)
    return ngspice.deck_head(f"* tdc converter {name}", settings, includes=["tdc"]) + f"""
* SUPPLIES AND BIAS
vdut vdd_dut 0 {vdd}
vbench vdd_bench 0 {vdd}
vbias vdd_bias 0 {vdd}
xbias vdd_bias 0 nb_dco nb nb_cml bias
cbias_dco nb_dco 0 50f
cbias_cml nb_cml 0 50f

* REF AND DIV THROUGH KIT BUFFERS
vref ref_source 0 pwl({pwl(ref_pwl)})
vdiv div_source 0 pwl({pwl(div_pwl)})
rref ref_source ref_in {SOURCE_OHM}
rdiv div_source div_in {SOURCE_OHM}
xref ref_in 0 0 vdd_bench vdd_bench ref sky130_fd_sc_hd__buf_2
xdiv div_in 0 0 vdd_bench vdd_bench div sky130_fd_sc_hd__buf_2

* FORCING HELD OFF BY THE LOGIC
vforce force_source 0 0
rforce force_source force_in {SOURCE_OHM}
xforce_hi force_in 0 0 vdd_bench vdd_bench force_hi sky130_fd_sc_hd__buf_1
xforce_lo force_in 0 0 vdd_bench vdd_bench force_lo sky130_fd_sc_hd__buf_1

* CONVERTER
xtdc vdd_dut 0 ref div force_hi force_lo nb {ports} tdc
.ic {initial}

* LOGIC INPUT LOADS
* An inv_1 input stands in for the D pin of each logic flip-flop to keep the run within its time.
{loads}

.control
set num_threads=1
set wr_singlescale
tran {STEP / 2:.3e} {stop * 1e9:.3f}n 0 {STEP:.3e}
meas tran supply_a avg i(vdut) from={(FIRST_REF + WARMUP * PERIOD) * 1e9:.3f}n to={(FIRST_REF + cycles * PERIOD) * 1e9:.3f}n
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


def converter_run(settings, name, tin):
    log = ngspice.run(converter_deck(settings, name, tin), settings["dir"], name)
    supply = ngspice.measures(log).get("supply_a")
    if supply is None:
        raise ngspice.SimulationError(f"{name}: no supply current")
    table = read_table(settings["dir"] / f"{name}.dat", PROBES + WORD)
    return table, -supply * settings["vdd"]


def logic_samples(table, vdd):
    """Words read on each REF rising edge, as the logic registers them."""
    time = table["time"]
    edges = crossings(time, table["ref"], vdd / 2, "rise")
    words = {}
    for bit in WORD:
        words[bit] = np.interp(edges, time, table[bit]) > vdd / 2
    d1 = np.array([bus_value(bits) for bits in zip(*(words[f"d1_{k}"] for k in range(5)))])
    c2 = np.array([bus_value(bits) for bits in zip(*(words[f"c2_{k}"] for k in range(3)))])
    p2 = np.array([bus_value(bits) for bits in zip(*(words[f"p2_{k}"] for k in range(9)))])
    return edges, d1, c2, p2


def stage2_check(table, vdd, d1_edges, c2, p2):
    """Compare the stage-2 words with the ring's own node crossings.

    Between two DCLK2 edges the ring advances by as many eighteenths of a period as its
    nodes cross mid-supply, so a counter that disagrees with its phase register shows as
    a step of 18. Nodes held near mid-supply move the two counts apart by a few
    eighteenths, so only steps of half a period or more count as disagreements.
    Returns (disagreements, samples whose last edge came just before QE1 fell)."""
    time = table["time"]
    clocks = crossings(time, table["dclk2"], vdd / 2, "rise")
    closes = crossings(time, table["qe"], vdd / 2, "fall")
    transitions = np.sort(np.concatenate([crossings(time, table[f"ring2_{k}"], vdd / 2, "both") for k in range(9)]))
    last_rise = crossings(time, table["ring2_0"], vdd / 2, "rise")

    # each logic sample holds the stage-2 word of the DCLK2 edge before it
    held = np.searchsorted(clocks, d1_edges) - 1
    valid = held >= 0
    sampled = clocks[held[valid]]
    analog = np.searchsorted(transitions, sampled)
    digital = stage2_total(c2[valid], p2[valid])
    step = (np.diff(digital) - np.diff(analog)) % STAGE2_MODULUS
    step = np.where(step > STAGE2_MODULUS // 2, step - STAGE2_MODULUS, step)
    disagreements = int(np.count_nonzero(np.abs(step) >= STATES // 2))

    hazards = 0
    for close in closes:
        before = last_rise[last_rise < close]
        if before.size and close - before[-1] < HAZARD:
            hazards += 1
    return disagreements, hazards


def quantization_error(words, tin):
    """Shaping slope (dB/decade), in-band rms (s) and gain (codes a second) of DOUT.

    DOUT is fitted as offset + gain * TIN at the latency that fits best, and what is
    left, referred to TIN, is the quantization error."""
    fs = 1 / PERIOD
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
    error = residue / gain
    slope = spectrum.shaping_slope(error, fs, *SLOPE_BAND)
    inband = spectrum.inband_rms(error, fs, BAND)
    return slope, inband, gain


def sinusoid(count):
    """Input frequency and TIN of every cycle, a coherent sinusoid plus a seeded dither.

    The dither, known to the fit, breaks up the idle tones that a noiseless run
    would otherwise leave in the error spectrum."""
    frequency = INPUT_CYCLES / (count * PERIOD)
    n = np.arange(count + WARMUP + 3)
    dither = DITHER * np.random.default_rng(DITHER_SEED).uniform(-1, 1, n.size)
    return frequency, LOCK_POINT + AMPLITUDE * np.sin(2 * np.pi * frequency * n * PERIOD) + dither


def main():
    settings = ngspice.corner()
    vdd = settings["vdd"]
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # sinusoidal input and, beside it, the ring frequencies and a slow TIN ramp that walks the stage-2
    # start phase across the end of QE1
    _, tin = sinusoid(SAMPLES)
    ramp = LOCK_POINT + AMPLITUDE * np.linspace(-1, 1, SWEEP_SAMPLES + WARMUP + 3)

    def side_runs():
        frequencies = ring_frequencies(settings, settings["dir"] / "rings")
        return frequencies, converter_run(settings, "sweep", ramp)

    with ThreadPoolExecutor(max_workers=2) as pool:
        main_run = pool.submit(converter_run, settings, "converter", tin)
        side_run = pool.submit(side_runs)
        (table, power), ((f_low, f_high), (sweep_table, _)) = main_run.result(), side_run.result()

    if f_high <= f_low:
        raise ngspice.SimulationError(f"fH {f_high:.4g} Hz is not above fL {f_low:.4g} Hz")
    lsb = 1 / (18 * (f_high - f_low))

    first = WARMUP + 1
    edges, d1, c2, p2 = logic_samples(table, vdd)
    if edges.size < first + SAMPLES + 2:
        raise ngspice.SimulationError(f"only {edges.size} REF edges in the converter run")
    window = slice(first, first + SAMPLES + 2)
    words = dout(d1[window], c2[window], p2[window]).astype(float)
    disagreements, hazards = stage2_check(table, vdd, edges[window], c2[window], p2[window])
    slope, inband, gain = quantization_error(words, tin)

    sweep_edges, _, sweep_c2, sweep_p2 = logic_samples(sweep_table, vdd)
    if sweep_edges.size < first + SWEEP_SAMPLES + 2:
        raise ngspice.SimulationError(f"only {sweep_edges.size} REF edges in the sweep run")
    sweep_window = slice(first, first + SWEEP_SAMPLES + 2)
    sweep_disagreements, sweep_hazards = stage2_check(sweep_table, vdd, sweep_edges[sweep_window],
                                                      sweep_c2[sweep_window], sweep_p2[sweep_window])

    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu_end.ru_utime + cpu_end.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime)

    figures = {
        "shaping_db_per_decade": slope,
        "inband_noise_ps": inband * 1e12,
        "lsb_ps": lsb * 1e12,
        "gain_lsb_ps": 1e12 / gain,
        "fl_ghz": f_low / 1e9,
        "fh_ghz": f_high / 1e9,
        "power_mw": power * 1e3,
        "dout_mean": float(np.mean(words)),
        "disagree_count": sweep_disagreements + disagreements,
        "sweep_disagree_count": sweep_disagreements,
        "window_end_samples": sweep_hazards + hazards,
        "sweep_window_end_samples": sweep_hazards,
        "samples": words.size,
        "cpu_min": cpu / 60,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
