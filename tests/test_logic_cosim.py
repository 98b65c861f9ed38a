import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.logic import LoopLogic

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["pll_logic_cosim.sv", "pll_logic.sv", "pll_dcf.sv", "pll_filter.sv", "pll_fine.sv",
           "pll_preset_reg.sv"]
SETTINGS = dict(PRESET_COARSE=19, PRESET_FINE=2093, SET_CODE=2880, KP=2600, KI=700, IIR_K=6)


def test_cosim_follows_model(tmp_path):
    parameters = [f"-Ppll_logic_cosim.{name}={value}" for name, value in SETTINGS.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "pll_logic_cosim", "-o", str(tmp_path / "pll_logic_cosim")]
                   + parameters + [str(ROOT / "rtl" / name) for name in SOURCES], check=True)
    result = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases/pll_logic_cosim.cir")],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    data = np.loadtxt(tmp_path / "pll_logic_cosim.txt")
    time = data[:, 0]
    units, band, first, unit40, dco_en, tdc_en, div_hold, lock = (data[:, 2 * k + 1] for k in range(8))

    # Every output is low through the operating point, and the presets arrive after the delay.
    assert units[0] == 0 and band[0] == 0 and div_hold[0] == 0
    assert units[time > 0.1e-9][0] == 32 and band[time > 0.1e-9][0] == 19

    # REF rises at 5 ns and every 10 ns after; reset is released at 22 ns.
    logic = LoopLogic(SETTINGS["SET_CODE"], SETTINGS["KP"], SETTINGS["KI"], SETTINGS["IIR_K"],
                      SETTINGS["PRESET_COARSE"], SETTINGS["PRESET_FINE"])
    for edge in range(19):
        when = 5e-9 + 10e-9 * edge + 4e-9
        row = np.searchsorted(time, when)
        out = logic.outputs() if edge < 2 else logic.step(0, 0, 0)
        assert units[row] == pytest.approx(out.units), f"edge {edge}"
        assert band[row] == pytest.approx(out.coarse)
        assert first[row] == pytest.approx(1.8 * (out.fine & 1))
        assert unit40[row] == pytest.approx(1.8 * (out.fine >> 40 & 1))
        assert dco_en[row] == pytest.approx(1.8 * out.dco_en)
        assert tdc_en[row] == pytest.approx(1.8 * out.tdc_en)
        assert div_hold[row] == pytest.approx(1.8 * out.div_hold)
        assert lock[row] == pytest.approx(1.8 * out.lock)

    # Asleep until the first edge after reset, awake from 25 ns, the divider released at 65 ns
    assert dco_en[(time > 1e-9) & (time < 25e-9)].max() == 0 and dco_en[time > 25.1e-9].min() == 1.8
    assert div_hold[(time > 1e-9) & (time < 65e-9)].min() == 1.8 and div_hold[time > 65.1e-9].max() == 0
    assert max(units) == 64 and min(units[time > 0.1e-9]) == 32


# COEFFICIENT SWITCH OF THE SHELL

SHIFT = dict(PRESET_COARSE=13, PRESET_FINE=2835, SET_CODE=2900, KP=3732, KI=40, IIR_K=8,
             TRACK_EDGE=40, KP_TRACK=2195, KI_TRACK=293, IIR_K_TRACK=3)


def shell_outputs(tmp_path, rows, settings):
    build = tmp_path / "shell.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "pll_logic_cosim_tb", "-o", str(build)]
                   + [f"-Ppll_logic_cosim_tb.{name}={value}" for name, value in settings.items()]
                   + [str(ROOT / "tests/cases/pll_logic_cosim_tb.sv")] + [str(ROOT / "rtl" / name) for name in SOURCES],
                   check=True)
    stimulus = tmp_path / "stimulus.hex"
    results = tmp_path / "results.txt"
    stimulus.write_text("".join(f"{rst_n << 19 | standby << 18 | d1 << 13 | c2 << 10 | p2 << 1 | t2:05x}\n"
                                for rst_n, standby, d1, c2, p2, t2 in rows))
    subprocess.run(["vvp", "-n", str(build), f"+stimulus={stimulus}", f"+results={results}"], check=True,
                   capture_output=True, text=True)
    lines = results.read_text().split()
    return [int(high, 16) << 43 | int(middle, 16) << 11 | int(low, 16)
            for high, middle, low in zip(lines[::3], lines[1::3], lines[2::3])]


def mirrored(rows, settings):
    """The mirror with the shell's second coefficient set from edge TRACK_EDGE after reset on."""
    logic = LoopLogic(settings["SET_CODE"], settings["KP"], settings["KI"], settings["IIR_K"],
                      settings["PRESET_COARSE"], settings["PRESET_FINE"])
    edges, trace = 0, []
    for rst_n, standby, d1, c2, p2, t2 in rows:
        if not rst_n:
            out = logic.reset(settings["PRESET_COARSE"], settings["PRESET_FINE"])
            logic.kp, logic.ki, logic.iir_k = settings["KP"], settings["KI"], settings["IIR_K"]
            edges = 0
        else:
            if edges == settings["TRACK_EDGE"]:
                logic.kp, logic.ki, logic.iir_k = settings["KP_TRACK"], settings["KI_TRACK"], settings["IIR_K_TRACK"]
            out = logic.step(d1, c2, p2, t2, standby)
            edges += 1
        trace.append(out.coarse << 70 | out.fine << 6 | out.dco_en << 5 | out.tdc_en << 4 | out.force_hi << 3
                     | out.force_lo << 2 | out.div_hold << 1 | out.lock)
    return trace


def shift_rows(seed, cycles=400):
    from test_logic_rtl import converter_words
    settings = {"preset_coarse": SHIFT["PRESET_COARSE"], "preset_fine": SHIFT["PRESET_FINE"],
                "set_code": SHIFT["SET_CODE"], "kp": SHIFT["KP"], "ki": SHIFT["KI"], "iir_k": SHIFT["IIR_K"]}
    return converter_words(np.random.default_rng(seed), cycles, settings)


def test_shell_switches_its_coefficients_at_the_edge_and_the_mirror_follows(tmp_path):
    rows = shift_rows(11)
    outputs = shell_outputs(tmp_path, rows, SHIFT)
    assert outputs == mirrored(rows, SHIFT)

    # without the switch the codes part from the switch's own after the shift edge
    kept = mirrored(rows, dict(SHIFT, TRACK_EDGE=-1))
    first = next(n for n, (a, b) in enumerate(zip(outputs, kept)) if a != b)
    assert first > SHIFT["TRACK_EDGE"]
    assert shell_outputs(tmp_path, rows, dict(SHIFT, TRACK_EDGE=-1)) == kept
