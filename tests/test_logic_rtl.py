import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.dcf import ODD_NODES, STAGE2_MODULUS, STATES, dout, ring_phase
from model.logic import LoopLogic, thermometer

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["pll_logic.sv", "pll_dcf.sv", "pll_filter.sv", "pll_fine.sv", "pll_preset_reg.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def register_for(index):
    """A clean nine-phase register word with ring phase index 0..17."""
    if index <= 9:
        word = (1 << index) - 1
    else:
        word = 0x1FF ^ ((1 << (index - 9)) - 1)
    return word ^ ODD_NODES


def stage2_words(total):
    """Counter and register for a stage-2 total phase 0..143."""
    count, rest = divmod(total, STATES)
    return count, register_for((rest + 1) % STATES)


def converter_words(rng, cycles, settings, lock_units=37.4, gain=0.05):
    """Converter words of a crude loop closed around the model, with steps, bubbles and standby.

    The phase error in converter codes integrates the fine-code error, so a late
    divider (positive error) is pulled back by a lower code."""
    logic = LoopLogic(settings["set_code"], settings["kp"], settings["ki"], settings["iir_k"],
                      settings["preset_coarse"], settings["preset_fine"])
    rows = []
    count = int(rng.integers(32))
    total = int(rng.integers(STAGE2_MODULUS))
    previous = 18
    error = residue = 0.0
    units = settings["preset_fine"] >> 6
    for cycle in range(cycles):
        if rng.random() < 0.005:
            error += rng.normal(0, 30)
        error += gain * (units - lock_units)

        # first-order shaped integer word, split into the two stage differences
        target = settings["set_code"] / 16 + error + rng.normal(0, 0.3) + residue
        word = int(np.clip(round(target), 0, 540))
        residue = target - word
        first = (word - previous + 35) // 18
        second = STATES * first + previous - word
        previous = second
        count = (count + first) % 32
        total = (total + second) % STAGE2_MODULUS
        c2, p2 = stage2_words(total)
        if rng.random() < 0.02:
            p2 = int(rng.integers(512))
        reset = cycle < 3 or rng.random() < 0.001
        standby = rng.random() < 0.005
        row = (0 if reset else 1, int(standby), count, c2, p2)
        rows.append(row)
        if reset:
            out = logic.reset(settings["preset_coarse"], settings["preset_fine"])
        else:
            out = logic.step(count, c2, p2, standby)
        units = out.units
    return rows


def simulate(tmp_path, rows, settings):
    build = tmp_path / "pll_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "tests/cases/pll_logic_tb.sv")]
                   + [str(ROOT / "rtl" / name) for name in SOURCES], check=True)
    stimulus = tmp_path / "stimulus.hex"
    results = tmp_path / "results.txt"
    stimulus.write_text("".join(f"{rst_n << 18 | standby << 17 | d1 << 12 | c2 << 9 | p2:05x}\n"
                                for rst_n, standby, d1, c2, p2 in rows))
    arguments = [f"+{name}={value}" for name, value in settings.items()]
    subprocess.run(["vvp", "-n", str(build), f"+stimulus={stimulus}", f"+results={results}"] + arguments,
                   check=True, capture_output=True, text=True)
    lines = results.read_text().split()
    table = [lines[i:i + 9] for i in range(0, len(lines), 9)]
    if len(table) != len(rows):
        raise AssertionError(f"{len(table)} result lines for {len(rows)} cycles")
    return [(int(coarse, 16), int(fine, 16), *(int(bit) for bit in flags))
            for _, coarse, fine, *flags in table]


def expected(rows, settings):
    logic = LoopLogic(settings["set_code"], settings["kp"], settings["ki"], settings["iir_k"],
                      settings["preset_coarse"], settings["preset_fine"])
    trace = []
    for rst_n, standby, d1, c2, p2 in rows:
        if not rst_n:
            out = logic.reset(settings["preset_coarse"], settings["preset_fine"])
        else:
            out = logic.step(d1, c2, p2, standby)
        trace.append((out.coarse, out.fine, out.dco_en, out.tdc_en, out.force_hi, out.force_lo,
                       out.div_hold, out.lock))
    return trace


CASES = [
    dict(preset_coarse=17, preset_fine=2080, set_code=2880, kp=2600, ki=700, iir_k=6),
    dict(preset_coarse=3, preset_fine=4000, set_code=2900, kp=16383, ki=16383, iir_k=7),
    dict(preset_coarse=30, preset_fine=45, set_code=2850, kp=900, ki=60, iir_k=3),
    dict(preset_coarse=0, preset_fine=2047, set_code=16383, kp=16383, ki=16383, iir_k=1),
]


@pytest.mark.parametrize("seed", range(len(CASES)))
def test_rtl_matches_model(tmp_path, seed):
    rng = np.random.default_rng(seed)
    settings = CASES[seed]
    rows = converter_words(rng, 3000, settings)
    rtl = simulate(tmp_path, rows, settings)
    model = expected(rows, settings)
    names = ("coarse", "fine", "dco_en", "tdc_en", "force_hi", "force_lo", "div_hold", "lock")
    misses = [(cycle, names[i], got[i], want[i])
              for cycle, (got, want) in enumerate(zip(rtl, model))
              for i in range(len(names)) if got[i] != want[i]]
    assert not misses, f"{len(misses)} mismatches, first: {misses[:5]}"

    units = {bin(fine).count("1") for _, fine, *_ in model}
    assert {0, 64} <= units or seed == 3


def test_settled_cases_lock():
    for seed in (0, 2):
        model = expected(converter_words(np.random.default_rng(seed), 3000, CASES[seed]), CASES[seed])
        assert any(row[-1] for row in model)
        assert len({bin(fine).count("1") for _, fine, *_ in model}) > 40


def constant_words(first, second, cycles):
    rows = [(0, 0, 0, 0, register_for(1))] * 2
    count = total = 0
    for _ in range(cycles):
        count = (count + first) % 32
        total = (total + second) % STAGE2_MODULUS
        rows.append((1, 0, count, *stage2_words(total)))
    return rows


@pytest.mark.parametrize("offset, direction", [(+3, -1), (-3, +1)])
def test_late_divider_lowers_fine_code(tmp_path, offset, direction):
    # DOUT is 18 * 10 = 180 codes; a set code below it means TIN too long, so DIV is late.
    settings = dict(preset_coarse=16, preset_fine=32 << 6, set_code=16 * (180 - offset),
                    kp=2600, ki=700, iir_k=6)
    rows = constant_words(10, 25, 40)
    rtl = simulate(tmp_path, rows, settings)
    assert rtl == expected(rows, settings)
    start = bin(rtl[1][1]).count("1")
    end = bin(rtl[-1][1]).count("1")
    assert start == 32
    assert (end - start) * direction >= 8


def test_words_follow_converter_conventions():
    for index in range(STATES):
        assert ring_phase(register_for(index)) == index
    rng = np.random.default_rng(5)
    rows = converter_words(rng, 200, CASES[0])
    d1, c2, p2 = (np.array([row[k] for row in rows]) for k in (2, 3, 4))
    words = dout(d1, c2, p2)
    logic = LoopLogic(2880, 0, 0, 0)
    for n in range(len(rows)):
        word, total_phase, second = logic.dout(d1[n], c2[n], p2[n])
        if n >= 2:
            assert word == words[n - 2]
        logic.count_last, logic.phase_last, logic.second_last = d1[n], total_phase, second


def test_thermometer():
    assert thermometer(0) == 0
    assert thermometer(64) == (1 << 64) - 1
    assert bin(thermometer(17)).count("1") == 17
