#!/usr/bin/env python3
import argparse
import json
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
from model import measure, ngspice  # noqa: E402
from model.dcf import dout as converter_words  # noqa: E402

PERIOD = 10e-9
RATIO = 32
TARGET = 3.2e9

INITIAL_ERROR = 100e-12
CYCLES = 60
FIRST_REF = 15e-9          # the oscillator settles its amplitude before the first REF edge
SETTLED = 16               # cycles averaged for phase_error_ps
PRESIM_END = 50e-9
STEP = 6.25e-12           # 50 steps a DCO cycle; the presim measures the frequency at this step
LOGIC_ALLOWANCE_MW = 2.0  # the logic runs in Icarus, so its budget is added to the transistors' supply

FINE_UNITS = 64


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

    # Higher coarse codes switch more capacitance in, so frequency falls with the code.
    found = pair([(8, 32), (24, 32)])
    slope = (found[(24, 32)] - found[(8, 32)]) / 16
    if slope >= 0:
        raise ngspice.SimulationError("the oscillator does not slow down with the coarse code")
    estimate = int(np.clip(round(8 + (TARGET - found[(8, 32)]) / slope), 0, 31))
    neighbour = int(np.clip(estimate + (1 if frequency_above(found, estimate, slope) else -1), 0, 31))
    found.update(pair([(estimate, 32), (neighbour, 32)]))
    coarse = min((estimate, neighbour), key=lambda code: abs(found[(code, 32)] - TARGET))

    found.update(pair([(coarse, 16), (coarse, 48)]))
    step = (found[(coarse, 16)] - found[(coarse, 48)]) / 32
    if step <= 0:
        raise ngspice.SimulationError(f"fine step {step:.3g} Hz is not positive at band {coarse}")
    fine = 32 + (found[(coarse, 32)] - TARGET) / step
    if not 4 <= fine <= 60:
        raise ngspice.SimulationError(f"band {coarse} needs fine code {fine:.1f} for 3.2 GHz")

    blocks.update(coarse=coarse, fine=fine, fine_step_hz=step, f_mid_hz=found[(coarse, 32)],
                  band_step_hz=-slope)
    return blocks


def frequency_above(found, estimate, slope):
    """Whether band estimate, by the linear fit, still runs above the target."""
    return found[(8, 32)] + slope * (estimate - 8) > TARGET


def logic_settings(blocks):
    nl = blocks["fl_hz"] * PERIOD
    nh = blocks["fh_hz"] * PERIOD
    lsb = PERIOD / (18 * (nh - nl))
    gear = loop_model.GEARS["acquisition"]
    kp, ki = loop_model.coefficients(gear["alpha"], gear["rho"], lsb, blocks["fine_step_hz"], TARGET, PERIOD)
    return {
        "preset_coarse": int(blocks["coarse"]),
        "preset_fine": int(round(blocks["fine"] * 64)),
        "set_code": int(round(16 * 9 * (nl + nh))),
        "kp": int(kp),
        "ki": int(ki),
        "iir_k": gear["iir_k"],
        "lsb_s": lsb,
    }


# DECKS
def vector(prefix, width):
    """Bit nodes of a bus, most significant first as d_cosim orders a port."""
    return [f"{prefix}{bit}" for bit in reversed(range(width))]


def pll_ports():
    ports = ["vdd", "0", "ref", "ck0", "ck90", "ck180", "ck270", "div"]
    ports += [f"coarse{bit}" for bit in range(5)] + [f"fine{bit}" for bit in range(FINE_UNITS)]
    ports += ["dco_en", "tdc_en", "force_hi", "force_lo", "div_hold"]
    ports += [f"d1_{bit}" for bit in range(5)] + [f"c2_{bit}" for bit in range(3)]
    ports += [f"p2_{bit}" for bit in range(9)]
    return ports


def word(name, prefix, width, vdd):
    """Bench probe: the value of a converter word as one voltage, read at REF edges."""
    terms = " + ".join(f"{1 << bit}*u(v({prefix}{bit})-{vdd / 2:.4f})" for bit in range(width))
    return f"b{name} {name} 0 v = {terms}"


WAVES = ["v(ref)", "v(div)", "i(vsupply)", "v(units)", "v(word_d1)", "v(word_c2)", "v(word_p2)", "v(xpll.xtdc.tin)"]
WAVE_NAMES = ["ref", "div", "supply", "units", "d1", "c2", "p2", "tin"]


def deck(settings, logic, ref_delay, end, cosim, state):
    vdd = settings["vdd"]
    lines = [ngspice.deck_head("scud-lock loop on transistors", settings, includes=["dco", "tdc", "pll"])]

    # SUPPLIES AND REFERENCE
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append(f"vref_supply vref_supply 0 {vdd}")
    lines.append(f"vref_source ref_source 0 pulse(0 {vdd} {ref_delay:.6e} 40p 40p {PERIOD / 2 - 40e-12:.6e} {PERIOD})")
    lines.append("rref_source ref_source ref_in 100")
    lines.append("xref_driver ref_in 0 0 vref_supply vref_supply ref sky130_fd_sc_hd__buf_4")

    # IP AND ITS LOADS
    lines.append("xpll " + " ".join(pll_ports()) + " pll")
    for phase in ("ck0", "ck90", "ck180", "ck270"):
        lines.append(f"cload_{phase} {phase} 0 30f")

    # PROBES
    lines.append("bunits units 0 v = (" + " + ".join(f"v(fine{unit})" for unit in range(FINE_UNITS)) + f") / {vdd}")
    lines.append(word("word_d1", "d1_", 5, vdd))
    lines.append(word("word_c2", "c2_", 3, vdd))
    lines.append(word("word_p2", "p2_", 9, vdd))

    if cosim:
        # logic through one input and one output vector
        inputs = ["ref", "rst_n", "standby"] + vector("d1_", 5) + vector("c2_", 3) + vector("p2_", 9)
        outputs = (vector("coarse", 5) + vector("fine", FINE_UNITS)
                   + ["dco_en", "tdc_en", "force_hi", "force_lo", "div_hold", "lock"])
        lines.append(f"vrst rst_n 0 pwl(0 0 {ref_delay - 2e-9:.6e} 0 {ref_delay - 1.9e-9:.6e} {vdd})")
        lines.append("vstandby standby 0 0")
        lines.append(f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} "
                     "rise_delay=1e-12 fall_delay=1e-12)")
        lines.append(f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
                     "t_rise=30e-12 t_fall=30e-12)")
        lines.append(".model logic d_cosim simulation=\"ivlng\" sim_args=[\"logic.vvp\"]")
        lines.append("abridge_in [" + " ".join(inputs) + "] [" + " ".join(f"{node}_d" for node in inputs)
                     + "] to_logic")
        lines.append("alogic [" + " ".join(f"{node}_d" for node in inputs) + "] ["
                     + " ".join(f"{node}_d" for node in outputs) + "] logic")
        lines.append("abridge_out [" + " ".join(f"{node}_d" for node in outputs) + "] ["
                     + " ".join(outputs) + "] from_logic")
        lines.append("cw_lock lock 0 5f")
    else:
        # codes held at their presets
        lines += held_codes(logic, vdd)

    # START AND ANALYSIS
    # The analog part starts from its DC state and the tank from a kick near its final swing.
    kick = {"xpll.p": state["xpll.p"] + 0.3, "xpll.n": state["xpll.n"] - 0.3}
    values = [f"v({name})={kick.get(name, value):.5f}" for name, value in sorted(state.items())]
    for first in range(0, len(values), 8):
        lines.append(".ic " + " ".join(values[first:first + 8]))
    lines.append(".option method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("save " + " ".join(WAVES))
    lines.append(f"tran {STEP / 2:.3e} {end:.6e} 0 {STEP:.3e} uic")
    lines.append("wrdata waves.txt " + " ".join(WAVES))
    lines.append("rusage all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def state_deck(settings, logic, netlist):
    """The analog part with the codes held and no converter, for its DC state alone."""
    vdd = settings["vdd"]
    lines = [ngspice.deck_head("scud-lock analog state without the converter", settings, includes=["dco", "tdc"])]
    lines.append(f".include {netlist}")
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append("vref ref 0 0")
    lines.append("xpll " + " ".join(pll_ports()) + " pll")
    lines += held_codes(logic, vdd)
    for node in [f"d1_{bit}" for bit in range(5)] + [f"c2_{bit}" for bit in range(3)] + [f"p2_{bit}" for bit in range(9)]:
        lines.append(f"rtie_{node} {node} 0 1meg")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("op")
    lines.append("print all")
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def initial_state(settings, workdir, logic):
    """Node voltages of everything but the converter, from a DC solution of that part.

    The whole deck has no DC solution that ngspice finds: the rings and the converter's
    regenerative registers defeat gmin and source stepping. The loop run therefore starts with
    uic from this state, and the converter starts from zero and resolves in its first cycles."""
    source = (ROOT / "circuits" / "pll.spice").read_text().splitlines()
    netlist = workdir / "pll_without_converter.spice"
    netlist.write_text("\n".join(line for line in source if not line.startswith("xtdc ")) + "\n")
    log = ngspice.run(state_deck(settings, logic, netlist), workdir, "state")
    state = {}
    for line in log.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0].startswith("xpll.") and "#" not in parts[0]:
            state[parts[0].strip()] = float(parts[1])
    if not any(name.startswith("xpll.xbias.") for name in state):
        raise ngspice.SimulationError("the DC state has no bias nodes")
    return state


def held_codes(logic, vdd):
    count = logic["preset_fine"] // 64
    lines = []
    for bit in range(5):
        level = vdd if (logic["preset_coarse"] >> bit) & 1 else 0
        lines.append(f"vcoarse{bit} coarse{bit} 0 {level}")
    for unit in range(FINE_UNITS):
        lines.append(f"vfine{unit} fine{unit} 0 {vdd if unit < count else 0}")
    for name, level in (("dco_en", vdd), ("tdc_en", vdd), ("force_hi", 0), ("force_lo", 0), ("div_hold", 0)):
        lines.append(f"v{name} {name} 0 {level}")
    return lines


def build_logic(workdir, logic):
    params = {
        "PRESET_COARSE": logic["preset_coarse"], "PRESET_FINE": logic["preset_fine"],
        "SET_CODE": logic["set_code"], "KP": logic["kp"], "KI": logic["ki"], "IIR_K": logic["iir_k"],
    }
    command = ["iverilog", "-g2012", "-o", str(workdir / "logic.vvp"), "-s", "pll_logic_cosim"]
    command += [f"-Ppll_logic_cosim.{name}={value}" for name, value in params.items()]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(command, check=True, cwd=workdir)


# MEASUREMENTS
def waves(workdir):
    return ngspice.read_wrdata(workdir / "waves.txt", WAVE_NAMES)


def pair_edges(ref, div):
    """DIV rising minus the REF rising edge before it, one value a REF edge that has one."""
    delays = []
    for edge in ref:
        later = div[(div > edge) & (div <= edge + PERIOD)]
        delays.append(later[0] - edge if later.size else np.nan)
    return np.array(delays)


def sample(table, name, times):
    """A probe's value just before each time, rounded to its integer code."""
    index = np.searchsorted(table["time"], times) - 1
    if np.any(index < 0):
        raise ngspice.SimulationError(f"{name} sampled before the run starts")
    return np.rint(table[name][index]).astype(int)


def presim(settings, workdir, logic):
    """Divider edges and converter offset with the codes held, for the start of the loop run."""
    guess = FIRST_REF
    text = deck(settings, logic, guess, PRESIM_END, cosim=False, state=initial_state(settings, workdir, logic))
    ngspice.run(text, workdir, "presim")
    table = waves(workdir)
    vdd = settings["vdd"]
    ref = measure.crossings(table["time"], table["ref"], vdd / 2, "rise")
    div = measure.crossings(table["time"], table["div"], vdd / 2, "rise")
    div = div[div > FIRST_REF - PERIOD]
    settled = div[div > 2 * FIRST_REF - PERIOD]
    if settled.size < 3:
        raise ngspice.SimulationError("the divider gave fewer than three edges after the swing settled")
    frequency = RATIO * (settled.size - 1) / (settled[-1] - settled[0])

    # TIN against DIV - REF gives the pulse generator's offset
    tin_rise = measure.crossings(table["time"], table["tin"], vdd / 2, "rise")
    tin_fall = measure.crossings(table["time"], table["tin"], vdd / 2, "fall")
    delays = pair_edges(ref, div)
    widths = []
    for edge, delay in zip(ref, delays):
        rise = tin_rise[(tin_rise > edge) & (tin_rise < edge + PERIOD)]
        if rise.size and np.isfinite(delay):
            fall = tin_fall[tin_fall > rise[0]]
            if fall.size:
                widths.append(fall[0] - rise[0] - delay)
    if not widths:
        raise ngspice.SimulationError("no TIN pulse paired with a REF and DIV edge")
    return {"div_edges": div, "dco_hz": frequency, "tin_offset_s": float(np.median(widths))}


def lock_point_from_words(delays, douts, set_code, lsb, settled):
    """DIV - REF at which the converter reads the set code, from the settled cycles.

    The word registered at REF(n+2) measured the pulse of cycle n."""
    lag = 2
    pairs = [(delays[n], douts[n + lag]) for n in range(len(delays) - lag)
             if np.isfinite(delays[n]) and np.isfinite(douts[n + lag])]
    pairs = pairs[-settled:]
    if len(pairs) < settled // 2:
        raise ngspice.SimulationError("too few settled cycles to place the lock point")
    delay, code = np.array(pairs).T
    return float(np.mean(delay - (code - set_code) * lsb))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
    print(f"fl_ghz = {blocks['fl_hz'] / 1e9:.4f}")
    print(f"fh_ghz = {blocks['fh_hz'] / 1e9:.4f}")
    print(f"lsb_ps = {logic['lsb_s'] * 1e12:.2f}")
    print(f"coarse_code = {blocks['coarse']}")
    print(f"fine_code = {blocks['fine']:.3f}")
    print(f"fine_step_khz = {blocks['fine_step_hz'] / 1e3:.2f}")
    print(f"kp = {logic['kp']}")
    print(f"ki = {logic['ki']}")

    if args.model_only:
        response = loop_model.simulate(
            blocks["fl_hz"], blocks["fh_hz"], TARGET, blocks["fine_step_hz"], logic["preset_coarse"],
            logic["preset_fine"], logic["kp"], logic["ki"], logic["iir_k"], INITIAL_ERROR, CYCLES,
            set16=logic["set_code"])
        print(f"acquisition_error_ps = {np.sqrt(np.mean(response['error_s'][-SETTLED:] ** 2)) * 1e12:.3f}")
        print(f"cpu_min = {(time.process_time() - start + children_cpu()) / 60:.2f}")
        return 0

    # DIVIDER EDGES WITH THE CODES HELD
    # The oscillator bench loads the tank with estimates, so the preset is corrected by the
    # frequency measured here with the real next stages, moving to the next band when the
    # correction nears a rail, and the divider edge is moved by the same ratio of DCO cycles
    # counted from the start.
    for attempt in range(2):
        held = presim(settings, workdir, logic)
        count = logic["preset_fine"] // 64
        fine = logic["preset_fine"] / 64 + (held["dco_hz"] - TARGET) / blocks["fine_step_hz"]
        if 12 <= fine <= 52:
            break
        shift = int(round((fine - 32) * blocks["fine_step_hz"] / blocks["band_step_hz"]))
        logic["preset_coarse"] = int(np.clip(logic["preset_coarse"] + shift, 0, 31))
        logic["preset_fine"] = int(round(np.clip(fine - shift * blocks["band_step_hz"] / blocks["fine_step_hz"],
                                                  4, 60) * 64))
    else:
        raise ngspice.SimulationError(f"no band holds 3.2 GHz near mid-code: fine code {fine:.2f}")
    logic["preset_fine"] = int(round(fine * 64))
    f_held = held["dco_hz"] + blocks["fine_step_hz"] * (count - logic["preset_fine"] // 64)
    lock_guess = PERIOD / 2 - held["tin_offset_s"]
    target_div = held["div_edges"][held["div_edges"] > FIRST_REF][0] * held["dco_hz"] / f_held
    ref_delay = target_div - lock_guess - INITIAL_ERROR
    while ref_delay - PERIOD > FIRST_REF - PERIOD / 2:
        ref_delay -= PERIOD
    print(f"presim_dco_ghz = {held['dco_hz'] / 1e9:.5f}")
    print(f"preset_fine_code = {logic['preset_fine'] / 64:.3f}")
    print(f"tin_offset_ps = {held['tin_offset_s'] * 1e12:.1f}")

    # WHOLE LOOP
    build_logic(workdir, logic)
    end = ref_delay + (CYCLES + 0.5) * PERIOD
    state = initial_state(settings, workdir, logic)
    ngspice.run(deck(settings, logic, ref_delay, end, cosim=True, state=state), workdir, "loop")
    table = waves(workdir)
    ref = measure.crossings(table["time"], table["ref"], vdd / 2, "rise")
    div = measure.crossings(table["time"], table["div"], vdd / 2, "rise")
    ref = ref[ref > ref_delay]
    if ref.size < CYCLES:
        raise ngspice.SimulationError(f"{ref.size} REF edges, expected {CYCLES}")
    ref = ref[:CYCLES]
    delays = pair_edges(ref, div)
    d1 = sample(table, "d1", ref)
    c2 = sample(table, "c2", ref)
    p2 = sample(table, "p2", ref)
    douts = np.concatenate([[np.nan, np.nan], converter_words(d1, c2, p2).astype(float)])
    lock_point = lock_point_from_words(delays, douts, logic["set_code"] / 16, logic["lsb_s"], 2 * SETTLED)
    error = delays - lock_point
    if not np.all(np.isfinite(error[-SETTLED:])):
        raise ngspice.SimulationError("a settled cycle has no DIV edge after its REF edge")
    settled = error[-SETTLED:]
    units = sample(table, "units", ref)

    # POWER IN LOCK
    window = (table["time"] > ref[-SETTLED]) & (table["time"] < ref[-1])
    supply_w = -np.trapezoid(table["supply"][window], table["time"][window]) * vdd / (ref[-1] - ref[-SETTLED])
    power_mw = supply_w * 1e3 + LOGIC_ALLOWANCE_MW

    # MODEL FROM THE SAME START
    f_preset = f_held - blocks["fine_step_hz"] * (logic["preset_fine"] / 64 - logic["preset_fine"] // 64)
    response = loop_model.simulate(
        blocks["fl_hz"], blocks["fh_hz"], f_preset, blocks["fine_step_hz"], logic["preset_coarse"],
        logic["preset_fine"], logic["kp"], logic["ki"], logic["iir_k"], error[0], CYCLES,
        set16=logic["set_code"])
    model_error = response["error_s"][:CYCLES]
    difference = np.abs(model_error - error[:CYCLES])
    agreement = 100 * np.nanmax(difference) / abs(error[0])

    with open(workdir / "cycles.csv", "w") as table_file:
        table_file.write("cycle,ref_ns,error_ps,model_error_ps,units,dout\n")
        for n in range(CYCLES):
            table_file.write(f"{n},{ref[n] * 1e9:.4f},{error[n] * 1e12:.3f},{model_error[n] * 1e12:.3f},"
                             f"{units[n]},{douts[n]:.0f}\n")

    print(f"initial_error_ps = {error[0] * 1e12:.2f}")
    print(f"lock_point_ns = {lock_point * 1e9:.4f}")
    print(f"phase_error_ps = {np.sqrt(np.mean(settled ** 2)) * 1e12:.3f}")
    print(f"phase_mean_ps = {np.mean(settled) * 1e12:.3f}")
    print(f"supply_mw = {supply_w * 1e3:.3f}")
    print(f"logic_allowance_mw = {LOGIC_ALLOWANCE_MW:.1f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"agreement_pct = {agreement:.2f}")
    print(f"cpu_min = {(time.process_time() - start + children_cpu()) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
