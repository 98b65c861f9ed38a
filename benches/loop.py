#!/usr/bin/env python3
import argparse
import csv
import json
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import dco as dco_bench  # noqa: E402
import tdc as tdc_bench  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import coefficients as coefficient_terms  # noqa: E402
from model import registers, sequencer  # noqa: E402
from model import measure, ngspice  # noqa: E402
from model.dcf import dout as converter_words  # noqa: E402

PERIOD = 10e-9
RATIO = 32
TARGET = 3.2e9
FINE_UNITS = 64

# WAKE AND STEP
RESET_RELEASE = 0.5e-9
STANDBY_FALL = 1.0e-9
# The logic leaves reset on the second REF edge after rst_n rises and wakes on the next one.
RELEASE_EDGES = loop_model.RESET_RELEASE
FIRST_REF = 3.0e-9 + RELEASE_EDGES * 10e-9   # source edge of the wake edge
REF_RISE = 40e-12
INITIAL_ERROR = 100e-12
STEP_CYCLE = loop_model.WAKE_LISTEN            # first conversion that the logic listens to
FIRST_UPDATE = STEP_CYCLE + loop_model.FIRST_UPDATE   # REF edge of the first code update
CYCLES_AFTER_UPDATE = 48      # the shortest window in which the model's noise-free error is under 3 ps
LAST_CYCLE = FIRST_UPDATE + CYCLES_AFTER_UPDATE - 1
SETTLED = 16                  # cycles of phase_error_ps and supply_mw
LOCK_POINT_CYCLES = 24        # words that give the lock point
# The earliest release that div32 allows, so that the held runs see the first DIV edge in the
# cycle before REF steps.
DIVIDER_COUNT = 31
HELD_UNITS = 8                # fine units either side of the preset in the sign check
HELD_LAST_CYCLE = STEP_CYCLE - 1   # the held runs end a cycle before REF steps

# SEEDED MODEL RUNS
MODEL_SEEDS = 100
MODEL_BOUND = 8e-12
WORD_ERROR = ROOT / "tests" / "cases" / "converter_word_error_tt.json"

# SIMULATION
STEP = 6.25e-12               # 50 steps a DCO cycle
RELTOL = 1e-3
OPTIONS = "klu"               # same waveforms as the default solver at a quarter less CPU
PACKAGE_L = 1e-9
PACKAGE_R = 0.2


# BLOCK MEASUREMENTS
def measure_blocks(settings, workdir):
    """Converter ring frequencies, the band and fine code for 3.2 GHz, and the fine step.

    Oscillator runs go two at a time: the bands are close to linear in the coarse code, so two
    bands give a first estimate, its neighbour settles the choice, and two fine codes the step."""
    def frequency(point):
        coarse, units = point
        return dco_bench.frequency(settings, workdir / "dco", coarse, units, f"dco_c{coarse}_u{units}")

    def pair(points):
        with ThreadPoolExecutor(max_workers=2) as pool:
            return dict(zip(points, pool.map(frequency, points)))

    blocks = {}
    blocks["fl_hz"], blocks["fh_hz"] = tdc_bench.ring_frequencies(settings, workdir / "rings")

    found = pair([(8, 32), (24, 32)])
    _, estimate, neighbour = band_estimate(found)
    found.update(pair([(estimate, 32), (neighbour, 32)]))
    coarse = nearest_band(found, (estimate, neighbour))

    found.update(pair([(coarse, 16), (coarse, 48)]))
    fine, step = fine_setting(found, coarse)

    blocks.update(coarse=coarse, fine=fine, fine_step_hz=step)
    return blocks


def band_estimate(found):
    """Band slope from bands 8 and 24, the band it puts at 3.2 GHz and the neighbour across the target."""
    # Higher coarse codes switch more capacitance in, so frequency falls with the code.
    slope = (found[(24, 32)] - found[(8, 32)]) / 16
    if slope >= 0:
        raise ngspice.SimulationError("the oscillator does not slow down with the coarse code")
    estimate = int(np.clip(round(8 + (TARGET - found[(8, 32)]) / slope), 0, 31))
    neighbour = int(np.clip(estimate + (1 if frequency_above(found, estimate, slope) else -1), 0, 31))
    return slope, estimate, neighbour


def nearest_band(found, codes):
    """The preset band, whose code for 3.2 GHz is nearest 32.

    Neighbouring bands have the same fine step within a few per cent, so that is the band
    whose code 32 runs nearest 3.2 GHz."""
    if not all(np.isfinite(found[(code, 32)]) for code in codes):
        raise ngspice.SimulationError(f"no finite frequency for every band of {codes}")
    return min(codes, key=lambda code: abs(found[(code, 32)] - TARGET))


def fine_setting(found, coarse):
    """Fine code for 3.2 GHz in a band and the fine step, from fine codes 16, 32 and 48."""
    step = (found[(coarse, 16)] - found[(coarse, 48)]) / 32
    if step <= 0:
        raise ngspice.SimulationError(f"fine step {step:.3g} Hz is not positive at band {coarse}")
    fine = 32 + (found[(coarse, 32)] - TARGET) / step
    if not 4 <= fine <= 60:
        raise ngspice.SimulationError(f"band {coarse} needs fine code {fine:.1f} for 3.2 GHz")
    return fine, step


def frequency_above(found, estimate, slope):
    """Whether band estimate, by the linear fit, still runs above the target."""
    return found[(8, 32)] + slope * (estimate - 8) > TARGET


def logic_settings(blocks):
    """Presets, set code and both gears' coefficient fields of the loop run.

    The logic wakes from its preset registers in the acquisition gear and shifts itself to
    the settling set, programmed as its tracking gear without the poles."""
    nl = blocks["fl_hz"] * PERIOD
    nh = blocks["fh_hz"] * PERIOD
    lsb = PERIOD / (18 * (nh - nl))
    fields = {}
    for name in ("acquisition", "settling"):
        gear = loop_model.GEARS[name]
        fields[name] = loop_model.coefficient_fields(gear["alpha"], gear["rho"], lsb, blocks["fine_step_hz"],
                                                     TARGET, PERIOD)
    return {
        "preset_coarse": int(blocks["coarse"]),
        "preset_fine": int(round(blocks["fine"] * 64)),
        "set_code": loop_model.set_code16(blocks["fl_hz"], blocks["fh_hz"], PERIOD),
        "kp_acquire": fields["acquisition"][0],
        "ki_acquire": fields["acquisition"][1],
        "kp_track": fields["settling"][0],
        "ki_track": fields["settling"][1],
        "use_poles": 0,
        "count": DIVIDER_COUNT,
        "lsb_s": lsb,
    }


def gains(logic):
    """The coefficient fields' values: kp in fine units per converter code, ki the same a cycle."""
    return {name: coefficient_terms.value(logic[name], name[:2])
            for name in ("kp_acquire", "ki_acquire", "kp_track", "ki_track")}


def word_error_case(path=WORD_ERROR):
    """Converter error terms for the model from the converter bench's word-error record."""
    case = json.loads(Path(path).read_text())
    return loop_model.word_error_terms(case)


def model_share(blocks, logic, f_preset, step_hz, word_error, seeds=MODEL_SEEDS):
    """Share of seeded model runs from the bench's own start under MODEL_BOUND, and their rms."""
    runs = loop_model.seeded_errors(
        blocks["fl_hz"], blocks["fh_hz"], f_preset, step_hz, logic, INITIAL_ERROR, LAST_CYCLE + 1 - STEP_CYCLE,
        word_error, seeds, period_s=PERIOD, count=SETTLED, lock_count=LOCK_POINT_CYCLES)
    return float(np.mean(runs["read_s"] < MODEL_BOUND)), runs


# STANDARD CELLS
CELL_LIBRARY = "sky130_fd_sc_hd.spice"
CELL_NAME = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def library_cells(text):
    """Subcircuit definitions of a cell library, by lower-case name."""
    cells = {}
    for block in re.split(r"(?=^\s*\.subckt\s)", text, flags=re.IGNORECASE | re.MULTILINE):
        match = SUBCIRCUIT.match(block)
        if match:
            end = re.search(r"^\s*\.ends\b.*$", block, re.IGNORECASE | re.MULTILINE)
            if not end:
                raise ngspice.SimulationError(f"cell {match.group(1)} has no .ends")
            cells[match.group(1).lower()] = block[:end.end()] + "\n"
    return cells


def used_cells(texts):
    """Standard cells instantiated in the texts, and those that they define themselves."""
    used, defined = set(), set()
    for text in texts:
        defined |= {name.lower() for name in SUBCIRCUIT.findall(text)}
        for line in text.splitlines():
            if line.lstrip()[:1] in ("x", "X"):
                used |= {name.lower() for name in CELL_NAME.findall(line)}
    return used, defined


def trimmed_setup(settings, workdir, sources):
    """Corner header without the whole standard-cell library, and a file of the cells the decks use.

    signoff's header includes the whole library. The trimmed header includes instead only
    the cells that the sources (the leaf netlist, the parent netlists and the deck) instance
    and do not define, and a cell that nothing defines fails here."""
    lines = Path(settings["header"]).read_text().splitlines()
    library = [line for line in lines if line.lstrip().lower().startswith(".include") and CELL_LIBRARY in line]
    if len(library) != 1:
        raise ngspice.SimulationError(f"the corner header includes {CELL_LIBRARY} {len(library)} times, expected once")
    path = Path(library[0].split(None, 1)[1].strip().strip("\"'"))
    cells = library_cells(path.read_text())
    used, defined = used_cells([Path(settings["netlist"]).read_text()] + list(sources))
    missing = sorted(used - defined)
    unknown = [name for name in missing if name not in cells]
    if unknown:
        raise ngspice.SimulationError(f"no definition of the standard cells {unknown}")
    workdir.mkdir(parents=True, exist_ok=True)
    cell_file = workdir / "standard_cells.spice"
    cell_file.write_text("".join(cells[name] for name in missing))
    header = workdir / "header.spice"
    header.write_text("\n".join(f".include {cell_file}" if line == library[0] else line for line in lines) + "\n")
    return dict(settings, header=header), missing


# DECKS
def vector(prefix, width):
    """Bit nodes of a bus, most significant first as d_cosim orders a port."""
    return [f"{prefix}{bit}" for bit in reversed(range(width))]


def pll_ports():
    ports = ["vdd_dco", "vdd", "vss", "ref", "ck0", "ck90", "ck180", "ck270", "div"]
    ports += [f"coarse{bit}" for bit in range(5)] + [f"fine{bit}" for bit in range(FINE_UNITS)]
    ports += ["dco_en", "tdc_en", "force_hi", "force_lo", "div_hold"] + [f"div_trim{bit}" for bit in range(5)]
    ports += [f"d1_{bit}" for bit in range(5)] + [f"c2_{bit}" for bit in range(3)]
    ports += [f"p2_{bit}" for bit in range(9)] + ["t2"]
    return ports


def word(name, prefix, width, vdd):
    """Bench probe: the value of a converter word as one voltage, read at REF edges."""
    terms = " + ".join(f"{1 << bit}*u(v({prefix}{bit})-{vdd / 2:.4f})" for bit in range(width))
    return f"b{name} {name} 0 v = {terms}"


def ref_edges(ref_step, last_cycle):
    """Source edges of REF: RELEASE_EDGES before the wake edge, then one a period up to the edge
    after last_cycle, moved by ref_step from STEP_CYCLE. Edge k of the array is cycle k - RELEASE_EDGES."""
    cycles = np.arange(-RELEASE_EDGES, last_cycle + 2)
    return FIRST_REF + cycles * PERIOD + np.where(cycles >= STEP_CYCLE, ref_step, 0.0)


def ref_source(edges, vdd):
    """PWL of REF with REF_RISE edges, high for half a period after each rising edge."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - REF_RISE / 2, 0.0), (edge + REF_RISE / 2, vdd),
                   (edge + PERIOD / 2 - REF_RISE / 2, vdd), (edge + PERIOD / 2 + REF_RISE / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


WAVES = ["v(ref)", "v(div)", "i(vsupply_dco)", "i(vsupply)", "v(units)", "v(word_d1)", "v(word_c2)",
         "v(word_p2)", "v(t2)", "v(xpll.xtdc.tin)", "v(xpll.p)", "v(xpll.n)"]
WAVE_NAMES = ["ref", "div", "supply_dco", "supply", "units", "d1", "c2", "p2", "t2", "tin", "tank_p", "tank_n"]


def deck(settings, edges, end):
    vdd = settings["vdd"]
    lines = [ngspice.deck_head("scud-lock loop on transistors, woken from standby", settings,
                               includes=["dco", "tdc", "pll"])]

    # SUPPLIES THROUGH THE PACKAGE
    lines.append(f"vsupply_dco supply_dco 0 {vdd}")
    lines.append(f"lpackage_dco supply_dco package_dco {PACKAGE_L:g}")
    lines.append(f"rpackage_dco package_dco vdd_dco {PACKAGE_R:g}")
    lines.append(f"vsupply supply 0 {vdd}")
    lines.append(f"lpackage supply package {PACKAGE_L:g}")
    lines.append(f"rpackage package vdd {PACKAGE_R:g}")
    lines.append(f"lpackage_vss 0 package_vss {PACKAGE_L:g}")
    lines.append(f"rpackage_vss package_vss vss {PACKAGE_R:g}")

    # REFERENCE
    lines.append(f"vref_supply ref_supply 0 {vdd}")
    lines.append(f"vref_source ref_source 0 {ref_source(edges, vdd)}")
    lines.append("rref_source ref_source ref_in 100")
    lines.append("xref_driver ref_in 0 0 ref_supply ref_supply ref sky130_fd_sc_hd__buf_4")

    # IP AND ITS LOADS
    lines.append("xpll " + " ".join(pll_ports()) + " pll")
    for phase in ("ck0", "ck90", "ck180", "ck270"):
        lines.append(f"cload_{phase} {phase} 0 30f")

    # PROBES
    lines.append("bunits units 0 v = (" + " + ".join(f"v(fine{unit})" for unit in range(FINE_UNITS)) + f") / {vdd}")
    lines.append(word("word_d1", "d1_", 5, vdd))
    lines.append(word("word_c2", "c2_", 3, vdd))
    lines.append(word("word_p2", "p2_", 9, vdd))

    # LOGIC
    # Through the operating point d_cosim holds every output low, which is standby with codes
    # at 0. Reset then loads the presets and the logic sleeps until standby falls.
    inputs = ["ref", "rst_n", "standby"] + vector("d1_", 5) + vector("c2_", 3) + vector("p2_", 9) + ["t2"]
    outputs = (vector("coarse", 5) + vector("fine", FINE_UNITS)
               + ["dco_en", "tdc_en", "force_hi", "force_lo", "div_hold", "lock"] + vector("div_trim", 5))
    lines.append(f"vrst rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 20e-12:.4e} {vdd})")
    lines.append(f"vstandby standby 0 pwl(0 {vdd} {STANDBY_FALL:.4e} {vdd} {STANDBY_FALL + 20e-12:.4e} 0)")
    lines.append(f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
                 "rise_delay=1e-12 fall_delay=1e-12)")
    lines.append(f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef=0 "
                 "t_rise=30e-12 t_fall=30e-12)")
    lines.append(".model logic d_cosim simulation=\"ivlng\" sim_args=[\"logic.vvp\"] delay=10e-12")
    lines.append("abridge_in [" + " ".join(inputs) + "] [" + " ".join(f"{node}_d" for node in inputs)
                 + "] to_logic")
    lines.append("alogic [" + " ".join(f"{node}_d" for node in inputs) + "] ["
                 + " ".join(f"{node}_d" for node in outputs) + "] logic")
    lines.append("abridge_out [" + " ".join(f"{node}_d" for node in outputs) + "] ["
                 + " ".join(outputs) + "] from_logic")
    lines.append("cw_lock lock 0 5f")

    # ANALYSIS
    # One transient that finds its own operating point: a separate op would use up the co-simulator.
    lines.append(f".option method=trap reltol={RELTOL:g} {OPTIONS}".rstrip())
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("save " + " ".join(WAVES))
    lines.append(f"tran {STEP / 2:.3e} {end:.6e} 0 {STEP:.3e}")
    lines.append("wrdata waves.txt " + " ".join(WAVES))
    lines.append("rusage all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def build_logic(workdir, logic, held=False):
    """The co-simulated logic with the run's preset registers; held stops the filter, so the codes stay."""
    values = loop_model.wake_registers(dict(logic, hold=held))
    params = {registers.PARAMETERS[address]: value for address, value in values.items()}
    params["BIAS_WAIT"] = 0
    workdir.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(workdir / "logic.vvp"), "-s", "pll_logic_cosim"]
    command += [f"-Ppll_logic_cosim.{name}={value}" for name, value in params.items()]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(command, check=True, cwd=workdir)


def run_deck(settings, workdir, logic, edges, end, held=False):
    build_logic(workdir, logic, held)
    log = ngspice.run(deck(settings, edges, end), workdir, "run")
    table = ngspice.read_wrdata(workdir / "waves.txt", WAVE_NAMES)
    return table, ngspice.usage(log)


# RECORDS
def cycle_table(table, vdd, edges_expected):
    """REF and DIV edges, delays and the logic's inputs and codes a cycle, from the wake edge on."""
    ref = measure.crossings(table["time"], table["ref"], vdd / 2, "rise")
    div = measure.crossings(table["time"], table["div"], vdd / 2, "rise")
    ref = ref[ref > FIRST_REF - PERIOD / 2]
    if ref.size < edges_expected:
        raise ngspice.SimulationError(f"{ref.size} REF edges after the wake, expected {edges_expected}")
    ref = ref[:edges_expected]
    delays = measure.cycle_delays(ref, div[div > ref[0]])
    cycles = {"ref": ref, "delay": delays}
    cycles["div"] = ref + delays
    for name in ("units", "d1", "c2", "p2", "t2"):
        cycles[name] = measure.values_before(table["time"], table[name], ref)
    cycles["units"] = np.rint(cycles["units"]).astype(int)
    for name in ("d1", "c2", "p2"):
        cycles[name] = np.rint(cycles[name]).astype(int)
    cycles["t2"] = (cycles["t2"] > vdd / 2).astype(int)
    return cycles


def write_cycles(path, cycles, extra=()):
    names = ["cycle", "ref_ns", "div_ns", "delay_ps", "units", "d1", "c2", "p2", "t2"] + [name for name, _ in extra]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(names)
        for n in range(cycles["ref"].size):
            row = [n, f"{cycles['ref'][n] * 1e9:.5f}", f"{cycles['div'][n] * 1e9:.5f}",
                   f"{cycles['delay'][n] * 1e12:.3f}", cycles["units"][n], cycles["d1"][n], cycles["c2"][n],
                   cycles["p2"][n], cycles["t2"][n]]
            row += [f"{values[n]:.3f}" for _, values in extra]
            writer.writerow(row)


def tin_offset(table, vdd, cycles):
    """TIN's width less DIV - REF, the pulse generator's own offset."""
    rise = measure.crossings(table["time"], table["tin"], vdd / 2, "rise")
    fall = measure.crossings(table["time"], table["tin"], vdd / 2, "fall")
    return measure.pulse_offset(cycles["ref"], cycles["delay"], rise, fall, PERIOD / 2)


def tank_frequency(table, start, stop):
    time = table["time"]
    window = (time >= start) & (time <= stop)
    swing = table["tank_p"][window] - table["tank_n"][window]
    return measure.edge_frequency(measure.crossings(time[window], swing, 0.0, "rise"))


def children_cpu():
    usage_now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage_now.ru_utime + usage_now.ru_stime


def cpu_minutes(start):
    return (time.process_time() - start + children_cpu()) / 60


# HELD CODES AND THE FINE SIGN
def held_runs(settings, workdir, logic):
    """Two runs woken like the loop with the codes held HELD_UNITS either side of the preset."""
    codes = {"fewer": logic["preset_fine"] - 64 * HELD_UNITS, "more": logic["preset_fine"] + 64 * HELD_UNITS}
    if min(codes.values()) < 0 or max(codes.values()) >= 64 * FINE_UNITS:
        raise ngspice.SimulationError(f"preset fine code {logic['preset_fine'] / 64:.2f} too near a rail "
                                      "for the sign check")

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(codes, pool.map(lambda name: held_run(settings, workdir, logic, name, codes[name]), codes)))


def held_run(settings, workdir, logic, name, code):
    """One run woken like the loop with the logic's gains at 0, so the code stays at code."""
    vdd = settings["vdd"]
    edges = ref_edges(0.0, HELD_LAST_CYCLE)
    end = edges[RELEASE_EDGES + HELD_LAST_CYCLE] + 0.7 * PERIOD
    table, cost = run_deck(settings, workdir / f"held_{name}", dict(logic, preset_fine=code), edges, end, held=True)
    cycles = cycle_table(table, vdd, HELD_LAST_CYCLE + 1)
    write_cycles(workdir / f"held_{name}.csv", cycles)
    return {"code": code, "cycles": cycles, "cost": cost, **held_figures(table, vdd, cycles)}


def held_figures(table, vdd, cycles):
    """DCO frequency from the divider's release on, the pulse offset and DIV - REF where REF steps.

    The record ends a cycle before REF steps, so the delay of the step cycle is the last
    one moved on by 32 DCO periods less a reference period."""
    release = cycles["ref"][sequencer.WAKE_DIV]
    dco_hz = tank_frequency(table, release, table["time"][-1])
    return {
        "dco_hz": dco_hz,
        "tin_offset_s": tin_offset(table, vdd, cycles),
        "step_delay_s": cycles["delay"][HELD_LAST_CYCLE] + RATIO / dco_hz - PERIOD,
    }


# LOOP FIGURES
def held_sign(runs):
    """Fine sign from the held runs, +1 when more fine units slow the oscillator."""
    return measure.fine_sign(runs["fewer"]["dco_hz"], runs["more"]["dco_hz"])


def phase_error(cycles, words, logic):
    """Lock point from the converter words of the last cycles, and DIV - REF less it a cycle."""
    lock_point = measure.word_lock_point(cycles["delay"], words, logic["set_code"] / 16, logic["lsb_s"],
                                         count=LOCK_POINT_CYCLES)
    return lock_point, cycles["delay"] - lock_point


def lock_power(table, vdd, cycles):
    """Supply power of both domains and of the DCO domain alone over the last SETTLED cycles."""
    window = (cycles["ref"][-SETTLED - 1], cycles["ref"][-1])
    supply_w = sum(measure.supply_power(table["time"], vdd, table[name], *window)
                   for name in ("supply_dco", "supply"))
    dco_w = measure.supply_power(table["time"], vdd, table["supply_dco"], *window)
    return supply_w, dco_w


def shift_cycle(record):
    """First cycle of a model run in the tracking gear, counted from the first counted pulse."""
    tracking = np.nonzero(record["tracking"])[0]
    if tracking.size == 0:
        raise ValueError("the model run never shifts gear")
    return int(tracking[0])


def model_runs(blocks, logic, cycles, f_preset, step_hz, initial):
    """The model's error a cycle from the bench's start, fed the recorded words and free-running.

    The logic latches at REF edge n + 1 the words of the conversion that cycle n's pulse
    gave, so the model's cycle n takes the words recorded at edge STEP_CYCLE + n + 1. The
    last cycle's words are never latched and repeat the one before."""
    steps = LAST_CYCLE + 1 - STEP_CYCLE
    replay = [np.append(cycles[name][STEP_CYCLE + 1:], cycles[name][-1]) for name in ("d1", "c2", "p2", "t2")]
    errors = []
    for words in (replay, None):
        response = loop_model.simulate(blocks["fl_hz"], blocks["fh_hz"], f_preset, step_hz, logic, initial, steps,
                                       PERIOD, replay=words)
        error = np.full(cycles["ref"].size, np.nan)
        error[STEP_CYCLE:] = response["error_s"]
        errors.append(error)
    return errors


# MAIN
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-only", action="store_true")
    args = parser.parse_args()

    start = time.process_time()
    settings = ngspice.corner()
    workdir = settings["dir"]
    vdd = settings["vdd"]

    # BLOCKS AT THIS CORNER
    blocks = measure_blocks(settings, workdir)
    logic = logic_settings(blocks)
    word_error = word_error_case()
    print(f"fl_ghz = {blocks['fl_hz'] / 1e9:.4f}")
    print(f"fh_ghz = {blocks['fh_hz'] / 1e9:.4f}")
    print(f"lsb_ps = {logic['lsb_s'] * 1e12:.2f}")
    print(f"coarse_code = {blocks['coarse']}")
    print(f"fine_code = {blocks['fine']:.3f}")
    print(f"fine_step_khz = {blocks['fine_step_hz'] / 1e3:.2f}")
    values = gains(logic)
    print(f"kp = {values['kp_acquire']:.4f}")
    print(f"ki = {values['ki_acquire']:.6f}")
    print(f"kp_settling = {values['kp_track']:.4f}")
    print(f"ki_settling = {values['ki_track']:.6f}")

    if args.model_only:
        steps = LAST_CYCLE + 1 - STEP_CYCLE
        response = loop_model.simulate(blocks["fl_hz"], blocks["fh_hz"], TARGET, blocks["fine_step_hz"], logic,
                                       INITIAL_ERROR, steps)
        share, _ = model_share(blocks, logic, TARGET, blocks["fine_step_hz"], word_error)
        print(f"settling_cycle = {shift_cycle(response)}")
        print(f"acquisition_error_ps = {measure.settled_rms(response['error_s'], SETTLED) * 1e12:.3f}")
        print(f"model_share_under_8ps = {share:.2f}")
        print(f"cpu_min = {cpu_minutes(start):.2f}")
        return 0

    # DECKS WITH THE CELLS THEY USE
    parents = [(ngspice.root() / "circuits" / f"{name}.spice").read_text() for name in ("dco", "tdc", "pll")]
    sample = deck(settings, ref_edges(0.0, HELD_LAST_CYCLE), PERIOD)
    settings, cells = trimmed_setup(settings, workdir / "cells", parents + [sample])
    print(f"standard_cells = {len(cells)}")

    # FINE SIGN WITH THE CODES HELD
    runs = held_runs(settings, workdir, logic)
    fewer, more = runs["fewer"], runs["more"]
    sign = held_sign(runs)
    print(f"held_fewer_ghz = {fewer['dco_hz'] / 1e9:.5f}")
    print(f"held_more_ghz = {more['dco_hz'] / 1e9:.5f}")
    print(f"fine_sign = {sign}")
    for name, run in runs.items():
        print(f"held_{name}_points = {run['cost']['points']:.0f}")
    if sign != 1:
        print(f"cpu_min = {cpu_minutes(start):.2f}")
        print("the oscillator runs faster with more fine units on: the loop cannot lock", file=sys.stderr)
        return 1

    # PRESET AND REF STEP
    # The preset moves to the code that the held runs put at 3.2 GHz in the band nearest
    # code 32, and DIV's delay in the first counted cycle is interpolated to it. REF steps
    # there, so that the first conversion the filter counts sees the initial error, and the
    # first code update comes four edges later.
    offset = (fewer["tin_offset_s"] + more["tin_offset_s"]) / 2
    aim = loop_model.lock_point(logic["set_code"], blocks["fl_hz"], blocks["fh_hz"], PERIOD) - offset
    start_point = loop_model.held_start(
        (fewer["code"], fewer["dco_hz"]), (more["code"], more["dco_hz"]), TARGET, aim, INITIAL_ERROR, PERIOD,
        [run["step_delay_s"] for run in (fewer, more)])
    logic["preset_fine"] = start_point["preset_fine"]
    f_preset, step_hz, ref_step = start_point["f_preset_hz"], start_point["fine_step_hz"], start_point["ref_step_s"]
    if not 0 <= logic["preset_fine"] < 64 * FINE_UNITS:
        raise ngspice.SimulationError(f"the held runs put 3.2 GHz at fine code {logic['preset_fine'] / 64:.2f} "
                                      f"of band {logic['preset_coarse']}")

    # Away from the two held codes the DIV delay is an extrapolation across DCO edges, so a
    # third held run at the preset gives it, and the frequency, directly.
    if not fewer["code"] <= logic["preset_fine"] <= more["code"]:
        preset = held_run(settings, workdir, logic, "preset", logic["preset_fine"])
        start_point = loop_model.held_start(
            (fewer["code"], fewer["dco_hz"]), (more["code"], more["dco_hz"]), TARGET, aim, INITIAL_ERROR, PERIOD,
            [preset["step_delay_s"]] * 2)
        f_preset, ref_step = preset["dco_hz"], start_point["ref_step_s"]
        print(f"held_preset_points = {preset['cost']['points']:.0f}")
    print(f"held_fine_step_khz = {step_hz / 1e3:.2f}")
    print(f"preset_coarse_code = {logic['preset_coarse']}")
    print(f"preset_fine_code = {logic['preset_fine'] / 64:.3f}")
    print(f"preset_dco_ghz = {f_preset / 1e9:.5f}")
    print(f"tin_offset_ps = {offset * 1e12:.1f}")
    print(f"ref_step_ps = {ref_step * 1e12:.1f}")

    # SEEDED MODEL RUNS FROM THE SAME START
    share, _ = model_share(blocks, logic, f_preset, step_hz, word_error)
    print(f"model_share_under_8ps = {share:.2f}")

    # WHOLE LOOP
    edges = ref_edges(ref_step, LAST_CYCLE)
    end = edges[RELEASE_EDGES + LAST_CYCLE] + 0.7 * PERIOD
    table, cost = run_deck(settings, workdir / "loop", logic, edges, end)
    cycles = cycle_table(table, vdd, LAST_CYCLE + 1)
    words = np.full(cycles["ref"].size, np.nan)
    counted = slice(STEP_CYCLE + 1, None)
    words[STEP_CYCLE + 3:] = converter_words(*(cycles[name][counted] for name in ("d1", "c2", "p2", "t2")))
    record = workdir / "cycles.csv"
    write_cycles(record, cycles, [("dout", words)])
    print(f"loop_points = {cost['points']:.0f}")
    print(f"loop_iterations_per_point = {cost['iterations'] / cost['points']:.2f}")
    print(f"loop_ms_per_point = {1e3 * cost['seconds'] / cost['points']:.1f}")

    missing = [n for n in range(STEP_CYCLE, LAST_CYCLE + 1) if not np.isfinite(cycles["delay"][n])]
    if missing:
        print(f"cpu_min = {cpu_minutes(start):.2f}")
        print(f"cycles without a DIV edge after the wake: {missing}", file=sys.stderr)
        return 1

    # PHASE ERROR
    lock_point, error = phase_error(cycles, words, logic)
    initial = error[STEP_CYCLE]

    # MODEL FROM THE SAME START, REPLAYED AND FREE
    replayed, free = model_runs(blocks, logic, cycles, f_preset, step_hz, initial)
    write_cycles(record, cycles, [("dout", words), ("error_ps", error * 1e12),
                                  ("model_error_ps", replayed * 1e12), ("model_free_error_ps", free * 1e12)])

    # POWER IN LOCK
    supply_w, dco_w = lock_power(table, vdd, cycles)

    judged = slice(STEP_CYCLE, None)
    print(f"first_update_cycle = {FIRST_UPDATE}")
    print(f"lock_point_ns = {lock_point * 1e9:.4f}")
    print(f"initial_error_ps = {initial * 1e12:.2f}")
    print(f"phase_error_ps = {measure.settled_rms(error, SETTLED) * 1e12:.3f}")
    print(f"model_phase_error_ps = {measure.settled_rms(replayed, SETTLED) * 1e12:.3f}")
    print(f"model_free_phase_error_ps = {measure.settled_rms(free, SETTLED) * 1e12:.3f}")
    print(f"agreement_pct = {measure.agreement_pct(replayed[judged], error[judged], initial):.2f}")
    print(f"agreement_free_pct = {measure.agreement_pct(free[judged], error[judged], initial):.2f}")
    print(f"supply_dco_mw = {dco_w * 1e3:.3f}")
    print(f"supply_mw = {supply_w * 1e3:.3f}")
    print(f"cpu_min = {cpu_minutes(start):.2f}")
    return 0


if __name__ == "__main__":
    # the model bench alone is off CI's longest path
    if "--model-only" in sys.argv[1:]:
        ngspice.background()
    sys.exit(main())
