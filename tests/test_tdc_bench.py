import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdc as tdc_bench  # noqa: E402
from model.dcf import STATES, dout, ring_phase  # noqa: E402

F_LOW, F_HIGH = 0.65e9, 1.35e9
PERIOD = tdc_bench.PERIOD

# one register word for every phase index
WORD_OF_PHASE = {}
for _word in range(512):
    WORD_OF_PHASE.setdefault(int(ring_phase(np.array([_word]))[0]), _word)


def ideal_converter(tin, start=0.123, held=0.37):
    """Raw words of an ideal 1-1 MASH: stage 1 free, stage 2 integrating the QE1 window."""
    stage1 = start + np.cumsum(F_LOW * PERIOD + (F_HIGH - F_LOW) * tin)
    stage2 = held + np.cumsum(np.ceil(stage1) + 1 - stage1)
    index = np.floor((stage2 - np.floor(stage2)) * STATES).astype(int)
    p2 = np.array([WORD_OF_PHASE[(value + 1) % STATES] for value in index])
    return np.floor(stage1) % 32, np.floor(stage2) % 8, p2


def bench_words(tin):
    d1, c2, p2 = ideal_converter(tin)
    first = tdc_bench.WARMUP + 1
    window = slice(first, first + tin.size - tdc_bench.WARMUP - 3 + 2)
    return dout(d1[window], c2[window], p2[window]).astype(float)


# QUANTIZATION ERROR


def test_ideal_mash_gives_gain_and_second_order_slope():
    _, tin = tdc_bench.sinusoid(256)
    slope, inband, gain = tdc_bench.quantization_error(bench_words(tin), tin)
    assert gain == pytest.approx(18 * (F_HIGH - F_LOW), rel=0.01)
    assert 30 < slope < 50
    assert 0 < inband < 2e-12


def test_first_order_error_fails_the_slope():
    _, tin = tdc_bench.sinusoid(256)
    words = bench_words(tin)
    rng = np.random.default_rng(3)
    words = words + np.diff(rng.uniform(-9, 9, words.size + 1))
    slope, _, _ = tdc_bench.quantization_error(words, tin)
    assert slope < 25


def test_swapped_sign_fails():
    _, tin = tdc_bench.sinusoid(256)
    with pytest.raises(ValueError):
        tdc_bench.quantization_error(-bench_words(tin), tin)


# WAVEFORM FILES


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "converter.dat"
    path.write_text("0 1 2\n1e-12 1 2 3\n")
    with pytest.raises(tdc_bench.ngspice.SimulationError):
        tdc_bench.read_table(path, ["a", "b"])
    with pytest.raises(tdc_bench.ngspice.SimulationError):
        tdc_bench.read_table(tmp_path / "missing.dat", ["a", "b"])


# STAGE-2 AGREEMENT


def stage2_table(skip_count):
    """Ring-2 waveforms of a few held windows and the words a DCLK2 edge would read."""
    vdd = 1.8
    step = 1e-12
    time = np.arange(0, 60e-9, step)
    windows = [(2e-9 + 10e-9 * n, 2e-9 + 10e-9 * n + 1.0e-9 + 0.1e-9 * n) for n in range(6)]
    phase = np.zeros_like(time)
    rate = 1.3e9
    for start, stop in windows:
        inside = (time >= start) & (time < stop)
        phase[inside] = rate * step
    phase = np.cumsum(phase) + 0.3
    table = {"time": time}
    for k in range(9):
        node = np.floor(phase * 2 - k / 9.0) % 2
        table[f"ring2_{k}"] = np.where(node > 0.5, vdd, 0.0) if k % 2 == 0 else np.where(node > 0.5, 0.0, vdd)
    qe = np.zeros_like(time)
    dclk2 = np.zeros_like(time)
    for start, stop in windows:
        qe[(time >= start) & (time < stop)] = vdd
        dclk2[(time >= stop + 0.6e-9) & (time < stop + 1.6e-9)] = vdd
    table["qe"], table["dclk2"] = qe, dclk2
    references = np.array([10e-9 * (n + 1) for n in range(6)])
    held = np.array([phase[np.searchsorted(time, stop + 0.6e-9)] for _, stop in windows])
    total = np.floor(held * STATES).astype(int)
    c2 = (total // STATES) % 8
    index = total % STATES
    p2 = np.array([WORD_OF_PHASE[(value + 1) % STATES] for value in index])
    if skip_count is not None:
        c2[skip_count] = (c2[skip_count] - 1) % 8
    return table, vdd, references, c2, p2


def test_consistent_stage2_words_agree():
    table, vdd, references, c2, p2 = stage2_table(None)
    disagreements, _ = tdc_bench.stage2_check(table, vdd, references, c2, p2)
    assert disagreements == 0


def test_missed_stage2_count_is_caught():
    table, vdd, references, c2, p2 = stage2_table(3)
    disagreements, _ = tdc_bench.stage2_check(table, vdd, references, c2, p2)
    assert disagreements == 2


# RING-ONLY DECK


def test_ring_deck_loads_both_bands_as_the_converter():
    settings = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.8}
    deck = tdc_bench.ring_deck(settings, "rings")
    for band in ("low", "high"):
        assert f"xcount_{band} " in deck
        assert f"xsample_{band} " in deck
        assert f"cload_{band}_clock " in deck
    assert "dfxtp" not in deck and "dfxbp" not in deck
