import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.dcf import ODD_NODES, STAGE2_MODULUS, STATES, dout, ring_phase
from model.logic import FIRST_UPDATE, WAKE_DIV, WAKE_TDC, LoopLogic, thermometer

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["pll_logic.sv", "pll_dcf.sv", "pll_filter.sv", "pll_fine.sv", "pll_preset_reg.sv"]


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


def toggle_for(c2, p2):
    """Stage-2 toggle of a consistent word: c2[0] xor toggle is the phase-0 bit."""
    return (c2 ^ p2) & 1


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
        t2 = toggle_for(c2, p2)
        if rng.random() < 0.02:
            p2 = int(rng.integers(512))
        if rng.random() < 0.01:
            t2 ^= 1
        reset = cycle < 3 or rng.random() < 0.001
        standby = int(rng.random() < 0.005)
        row = (0 if reset else 1, standby, count, c2, p2, t2)
        rows.append(row)
        if reset:
            out = logic.reset(settings["preset_coarse"], settings["preset_fine"])
        else:
            out = logic.step(count, c2, p2, t2, standby)
        units = out.units
    return rows


def simulate(tmp_path, rows, settings):
    build = tmp_path / "pll_logic.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "tests/cases/pll_logic_tb.sv")]
                   + [str(ROOT / "rtl" / name) for name in SOURCES], check=True)
    stimulus = tmp_path / "stimulus.hex"
    results = tmp_path / "results.txt"
    stimulus.write_text("".join(f"{rst_n << 19 | standby << 18 | d1 << 13 | c2 << 10 | p2 << 1 | t2:05x}\n"
                                for rst_n, standby, d1, c2, p2, t2 in rows))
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
    for rst_n, standby, d1, c2, p2, t2 in rows:
        if not rst_n:
            out = logic.reset(settings["preset_coarse"], settings["preset_fine"])
        else:
            out = logic.step(d1, c2, p2, t2, standby)
        trace.append((out.coarse, out.fine, out.dco_en, out.tdc_en, out.force_hi, out.force_lo,
                       out.div_hold, out.lock))
    return trace


CASES = [
    dict(preset_coarse=17, preset_fine=2080, set_code=2880, kp=2600, ki=700, iir_k=6),
    dict(preset_coarse=3, preset_fine=4000, set_code=2900, kp=16383, ki=16383, iir_k=7),
    dict(preset_coarse=30, preset_fine=45, set_code=2850, kp=900, ki=60, iir_k=3),
    dict(preset_coarse=0, preset_fine=2047, set_code=16383, kp=16383, ki=16383, iir_k=1),
    dict(preset_coarse=12, preset_fine=2835, set_code=2870, kp=4400, ki=70, iir_k=8),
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


def constant_words(first, second, cycles, standby=()):
    """Words of a constant DOUT after two reset cycles; standby is high on the listed cycles.

    first may also be a list, one stage-1 step a cycle."""
    steps = first if isinstance(first, list) else [first] * cycles
    rows = [(0, 0, 0, 0, register_for(1), 1)] * 2
    count = total = 0
    for cycle in range(cycles):
        count = (count + steps[cycle]) % 32
        total = (total + second) % STAGE2_MODULUS
        c2, p2 = stage2_words(total)
        rows.append((1, int(cycle in standby), count, c2, p2, toggle_for(c2, p2)))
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


# STANDBY AND WAKE

WAKE_SETTINGS = dict(preset_coarse=21, preset_fine=(40 << 6) + 32, set_code=16 * 170, kp=2600, ki=700, iir_k=6)
ASLEEP = 5      # cycles with standby high after reset; the wake edge is the one after them


def enables(trace):
    return [(row[2], row[3], row[6]) for row in trace]


def test_logic_sleeps_out_of_reset_with_presets_loaded(tmp_path):
    rows = constant_words(10, 25, 12, standby=range(12))
    rtl = simulate(tmp_path, rows, WAKE_SETTINGS)
    assert rtl == expected(rows, WAKE_SETTINGS)
    for coarse, fine, dco_en, tdc_en, force_hi, force_lo, div_hold, lock in rtl:
        assert (coarse, fine) == (21, thermometer(40))
        assert (dco_en, tdc_en, div_hold) == (0, 0, 1)
        assert (force_hi, force_lo, lock) == (0, 0, 0)


def test_wake_releases_the_enables_in_order(tmp_path):
    # Words ten codes away from the set code move the fine code as soon as they count.
    rows = constant_words(10, 0, 30, standby=range(ASLEEP))
    rtl = simulate(tmp_path, rows, WAKE_SETTINGS)
    assert rtl == expected(rows, WAKE_SETTINGS)
    wake = 2 + ASLEEP
    seen = enables(rtl)
    assert seen[wake - 1] == (0, 0, 1)
    assert seen[wake] == (1, 0, 1)
    assert seen[wake + WAKE_TDC - 1] == (1, 0, 1) and seen[wake + WAKE_TDC] == (1, 1, 1)
    assert seen[wake + WAKE_DIV - 1] == (1, 1, 1) and seen[wake + WAKE_DIV] == (1, 1, 0)
    assert all(row == (1, 1, 0) for row in seen[wake + WAKE_DIV:])

    # The modulator dithers the preset from the wake, and the filter waits for its words.
    units = [bin(row[1]).count("1") for row in rtl]
    assert set(units[:wake]) == {40}
    assert set(units[wake:wake + FIRST_UPDATE]) <= {40, 41} and 41 in units[wake:wake + FIRST_UPDATE]
    assert units[wake + FIRST_UPDATE] < 40
    assert units[wake + FIRST_UPDATE + 3] < 35


def test_standby_stops_everything_and_keeps_the_codes(tmp_path):
    # DIV late before the sleep (DOUT 180 against 170) and early after it (162)
    rows = constant_words([10] * 25 + [9] * 20, 0, 45, standby=list(range(ASLEEP)) + [25, 26, 27])
    rtl = simulate(tmp_path, rows, WAKE_SETTINGS)
    assert rtl == expected(rows, WAKE_SETTINGS)
    sleep = 2 + 25
    wake = sleep + 3
    assert enables(rtl)[sleep - 1] == (1, 1, 0)
    assert all(row == (0, 0, 1) for row in enables(rtl)[sleep:wake])
    assert enables(rtl)[wake] == (1, 0, 1)

    # The fine word holds from the edge that sleeps through the wake edge. The
    # filter's last update still lands in the code register, and the modulator
    # dithers that code after the wake until the first new update.
    units = [bin(row[1]).count("1") for row in rtl]
    assert len({row[1] for row in rtl[sleep:wake + 1]}) == 1
    kept = units[wake + 1]
    assert all(abs(count - kept) <= 1 for count in units[wake + 1:wake + FIRST_UPDATE])
    assert units[wake + FIRST_UPDATE + 2] > kept + 1


def test_mirror_rejects_bad_inputs():
    logic = LoopLogic(2880, 0, 0, 0)
    for bad in [(32, 0, 0), (0, 8, 0), (0, 0, 512), (0, 0, 0, 2), (0, 0, 0, 0, 2), (-1, 0, 0)]:
        with pytest.raises(ValueError):
            logic.step(*bad)
    with pytest.raises(ValueError):
        logic.reset(32, 0)
    with pytest.raises(ValueError):
        logic.reset(0, 4096)


def test_words_follow_converter_conventions():
    for index in range(STATES):
        assert ring_phase(register_for(index)) == index
    rng = np.random.default_rng(5)
    rows = converter_words(rng, 200, CASES[0])
    d1, c2, p2, t2 = (np.array([row[k] for row in rows]) for k in (2, 3, 4, 5))
    words = dout(d1, c2, p2, t2)
    logic = LoopLogic(2880, 0, 0, 0)
    for n in range(len(rows)):
        word, total_phase, second = logic.dout(d1[n], c2[n], p2[n], t2[n])
        if n >= 2:
            assert word == words[n - 2]
        logic.count_last, logic.phase_last, logic.second_last = d1[n], total_phase, second


def test_thermometer():
    assert thermometer(0) == 0
    assert thermometer(64) == (1 << 64) - 1
    assert bin(thermometer(17)).count("1") == 17
