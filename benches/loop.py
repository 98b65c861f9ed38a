#!/usr/bin/env python3
import argparse
import json
import resource
import subprocess
import sys
import time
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
FIRST_REF = 20e-9          # the oscillator settles its amplitude before the first REF edge
SETTLED = 16               # cycles averaged for phase_error_ps
PRESIM_END = 60e-9

FINE_UNITS = 64
RTL_FILES = ["rtl/pll_logic_pkg.sv", "rtl/dcf.sv", "rtl/loop_filter.sv", "rtl/sigma_delta.sv",
             "rtl/pll_logic.sv", "rtl/pll_logic_cosim.sv"]


# BLOCK MEASUREMENTS
def measure_blocks(settings, workdir):
    """Converter ring frequencies, the band and fine code for 3.2 GHz, and the fine step."""
    blocks = {}
    blocks["fl_hz"], blocks["fh_hz"] = tdc_bench.ring_frequencies(settings, workdir / "rings")

    def frequency(coarse, units):
        return dco_bench.frequency(settings, workdir / "dco", coarse, units, f"dco_c{coarse}_u{units}")

    # Higher coarse codes switch more capacitance in, so frequency falls with the code.
    low, high = 0, 31
    while low < high:
        middle = (low + high) // 2
        if frequency(middle, 32) > TARGET:
            low = middle + 1
        else:
            high = middle
    candidates = {code: frequency(code, 32) for code in {max(low - 1, 0), low}}
    coarse = min(candidates, key=lambda code: abs(candidates[code] - TARGET))

    f_low_code = frequency(coarse, 16)
    f_high_code = frequency(coarse, 48)
    step = (f_low_code - f_high_code) / 32
    if step <= 0:
        raise ngspice.SimulationError(f"fine step {step:.3g} Hz is not positive at band {coarse}")
    fine = 32 + (candidates[coarse] - TARGET) / step
    if not 4 <= fine <= 60:
        raise ngspice.SimulationError(f"band {coarse} needs fine code {fine:.1f} for 3.2 GHz")

    blocks.update(coarse=coarse, fine=fine, fine_step_hz=step, f_mid_hz=candidates[coarse])
    return blocks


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


# MODEL
def model_run(blocks, logic, initial_error, cycles=CYCLES):
    return loop_model.simulate(
        fl=blocks["fl_hz"], fh=blocks["fh_hz"], f_preset=TARGET + (blocks["fine"] - round(blocks["fine"])) * 0,
        fine_step=blocks["fine_step_hz"], logic=logic, initial_error=initial_error, cycles=cycles)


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


def deck(settings, logic, ref_delay, end, cosim, waves):
    vdd = settings["vdd"]
    lines = [ngspice.deck_head("scud-lock loop on transistors", settings, includes=["dco", "tdc", "pll"])]

    # SUPPLY AND REFERENCE
    lines.append(f"vsupply vdd 0 {vdd}")
    lines.append(f"vref_source ref_source 0 pulse(0 {vdd} {ref_delay} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD})")
    lines.append("rref_source ref_source ref_in 100")
    lines.append("xref_driver ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4")
    lines.append("cw_ref ref 0 10f")

    # IP
    lines.append("xpll " + " ".join(pll_ports()) + " pll")
    for phase in ("ck0", "ck90", "ck180", "ck270"):
        lines.append(f"cload_{phase} {phase} 0 30f")

    if cosim:
        # logic through one input and one output vector
        inputs = ["ref", "rst_n", "standby"] + vector("d1_", 5) + vector("c2_", 3) + vector("p2_", 9)
        outputs = (vector("coarse", 5) + vector("fine", FINE_UNITS)
                   + ["dco_en", "tdc_en", "force_hi", "force_lo", "div_hold", "lock"])
        lines.append(f"vrst rst_n 0 pwl(0 0 {ref_delay - 2e-9} 0 {ref_delay - 1.9e-9} {vdd})")
        lines.append("vstandby standby 0 0")
        lines.append(f".model to_logic adc_bridge(in_low={0.45 * vdd:.4f} in_high={0.55 * vdd:.4f} "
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
        lines.append("clock_lock lock 0 5f")
    else:
        # codes held at their presets
        count = logic["preset_fine"] // 64
        for bit in range(5):
            level = vdd if (logic["preset_coarse"] >> bit) & 1 else 0
            lines.append(f"vcoarse{bit} coarse{bit} 0 {level}")
        for unit in range(FINE_UNITS):
            lines.append(f"vfine{unit} fine{unit} 0 {vdd if unit < count else 0}")
        for name, level in (("dco_en", vdd), ("tdc_en", vdd), ("force_hi", 0), ("force_lo", 0), ("div_hold", 0)):
            lines.append(f"v{name} {name} 0 {level}")

    # START AND ANALYSIS
    lines.append(".ic v(xpll.p)={:.3f} v(xpll.n)={:.3f}".format(vdd / 2 + 0.3, vdd / 2 - 0.3))
    lines.append(".option method=trap")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append(f"tran 2p {end:.4g} 0 5p")
    lines.append("wrdata waves.txt " + " ".join(waves))
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def build_logic(workdir, logic):
    params = {
        "PRESET_COARSE": logic["preset_coarse"], "PRESET_FINE": logic["preset_fine"],
        "SET_CODE": logic["set_code"], "KP": logic["kp"], "KI": logic["ki"], "IIR_K": logic["iir_k"],
    }
    command = ["iverilog", "-g2012", "-o", str(workdir / "logic.vvp"), "-s", "pll_logic_cosim"]
    command += [f"-Ppll_logic_cosim.{name}={value}" for name, value in params.items()]
    command += [str(ROOT / path) for path in RTL_FILES]
    subprocess.run(command, check=True, cwd=workdir)


# MEASUREMENTS
def edges(workdir, vdd):
    table = ngspice.read_wrdata(workdir / "waves.txt", ["ref", "div", "supply"])
    ref = measure.crossings(table["time"], table["ref"], vdd / 2, "rise")
    div = measure.crossings(table["time"], table["div"], vdd / 2, "rise")
    return table, ref, div


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model-only", action="store_true")
    args = parser.parse_args()

    start = time.process_time()
    settings = ngspice.corner()
    workdir = settings["dir"]

    blocks = measure_blocks(settings, workdir)
    logic = logic_settings(blocks)
    print(f"fl_ghz = {blocks['fl_hz'] / 1e9:.4f}")
    print(f"fh_ghz = {blocks['fh_hz'] / 1e9:.4f}")
    print(f"lsb_ps = {logic['lsb_s'] * 1e12:.2f}")
    print(f"coarse_code = {blocks['coarse']}")
    print(f"fine_code = {blocks['fine']:.3f}")
    print(f"fine_step_khz = {blocks['fine_step_hz'] / 1e3:.2f}")
    (workdir / "presets.json").write_text(json.dumps({"blocks": blocks, "logic": logic}, indent=1))

    if args.model_only:
        print(f"cpu_min = {(time.process_time() - start + children_cpu()) / 60:.2f}")
        return 0

    raise SystemExit("transistor loop not wired yet")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    sys.exit(main())
