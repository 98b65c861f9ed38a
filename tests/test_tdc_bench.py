import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdc as tdc_bench  # noqa: E402
import tdc_match  # noqa: E402
from model.dcf import STATES, dout, ring_phase  # noqa: E402
from model.spectrum import inband_rms  # noqa: E402

F_LOW, F_HIGH = 0.665e9, 1.369e9     # the rings at tt
PERIOD = tdc_bench.PERIOD
CASES = Path(__file__).resolve().parent / "cases"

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
    c2 = (np.floor(stage2) % 8).astype(int)
    return (np.floor(stage1) % 32).astype(int), c2, p2, (c2 ^ p2) & 1


def bench_words(tin):
    d1, c2, p2, t2 = ideal_converter(tin)
    first = tdc_bench.WARMUP + 1
    window = slice(first, first + tin.size - tdc_bench.WARMUP - 3 + 2)
    return dout(d1[window], c2[window], p2[window], t2[window]).astype(float)


# QUANTIZATION ERROR

def test_ideal_mash_gives_gain_and_second_order_slope():
    errors = []
    for seed in tdc_bench.SEEDS:
        _, tin = tdc_bench.sinusoid(256, seed)
        error, gain = tdc_bench.quantization_error(bench_words(tin), tin)
        assert gain == pytest.approx(18 * (F_HIGH - F_LOW), rel=0.01)
        errors.append(error)
    slope, _ = tdc_bench.shaping(np.array(errors))
    assert 28 < slope < 50


def test_first_order_error_fails_the_slope():
    errors = []
    for seed in tdc_bench.SEEDS:
        _, tin = tdc_bench.sinusoid(256, seed)
        words = bench_words(tin)
        rng = np.random.default_rng(seed + 3)
        words = words + np.diff(rng.uniform(-9, 9, words.size + 1))
        errors.append(tdc_bench.quantization_error(words, tin)[0])
    slope, _ = tdc_bench.shaping(np.array(errors))
    assert slope < 25


def test_swapped_sign_fails():
    _, tin = tdc_bench.sinusoid(256, 1)
    with pytest.raises(ValueError):
        tdc_bench.quantization_error(-bench_words(tin), tin)


@pytest.mark.parametrize("lag", [0, 2])
def test_quantization_error_is_the_exact_residue_referred_to_tin(lag):
    _, tin = tdc_bench.sinusoid(64, 1)
    count = tin.size - tdc_bench.WARMUP - 3
    start = tin.size - count - lag
    basis = np.column_stack([tin[start:start + count], np.ones(count)])
    pattern = np.resize([0.5, -0.25, 0.375, -0.5, 0.125], count)
    residue = pattern - basis @ np.linalg.lstsq(basis, pattern, rcond=None)[0]
    gain = 18 * (F_HIGH - F_LOW)
    words = 190 + gain * tin[start:start + count] + residue
    error, fitted = tdc_bench.quantization_error(words, tin)
    assert fitted == pytest.approx(gain, rel=1e-9)
    assert np.max(np.abs(residue)) > 0.3
    assert np.allclose(error, residue / gain, rtol=0, atol=1e-16)


def test_quantization_error_rejects_missing_or_garbled_words():
    _, tin = tdc_bench.sinusoid(64, 1)
    words = bench_words(tin)
    garbled = words.copy()
    garbled[7] = np.nan
    with pytest.raises(ValueError):
        tdc_bench.quantization_error(garbled, tin)
    with pytest.raises(ValueError):
        tdc_bench.quantization_error(words, tin[:words.size])
    with pytest.raises(ValueError):
        tdc_bench.quantization_error(words[:2], tin)


def test_lsb_of_known_ring_frequencies():
    assert tdc_bench.lsb(0.7e9, 1.4e9) * 1e12 == pytest.approx(79.365, rel=1e-4)
    assert tdc_bench.lsb(0.665e9, 1.369e9) * 1e12 == pytest.approx(78.914, rel=1e-4)
    for f_low, f_high in ((1.4e9, 0.7e9), (0.7e9, 0.7e9), (np.nan, 1.4e9), (0.7e9, np.inf)):
        with pytest.raises(ValueError):
            tdc_bench.lsb(f_low, f_high)


def shaped_words(tin, lsb_codes, seed):
    """Words of a converter with gain 18 (fH - fL), one cycle of latency and ideal
    second-order shaped quantization of lsb_codes."""
    gain = 18 * (F_HIGH - F_LOW)
    noise = np.diff(np.random.default_rng(seed).uniform(-0.5, 0.5, tin.size + 2), n=2) * lsb_codes
    return (190 + gain * np.roll(tin, 1) + noise)[-(tin.size - tdc_bench.WARMUP - 3):], gain


@pytest.mark.xfail(reason="over 256-sample records the estimator reads 0.24 ps against 0.032 ps of ideal shaped "
                          "quantization; the comparison in seconds passed only by its 1 ps absolute tolerance",
                   strict=True)
def test_inband_noise_of_ideal_shaped_quantization():
    # One-LSB quantization shaped by (1 - 1/z)^2 has LSB^2/12 * 2T * (2 pi T)^4 * B^5 / 5 below B
    lsb = 1 / (18 * (F_HIGH - F_LOW))
    expected = np.sqrt(lsb ** 2 / 12 * 2 * PERIOD * (2 * np.pi * PERIOD) ** 4 * tdc_bench.BAND ** 5 / 5)
    for scale, answer in ((1, expected), (2, 2 * expected)):
        errors = []
        for seed in range(64):
            _, tin = tdc_bench.sinusoid(256, seed)
            words, _ = shaped_words(tin, scale, seed + 100)
            errors.append(tdc_bench.quantization_error(words, tin)[0])
        _, inband = tdc_bench.shaping(np.array(errors))
        assert inband * 1e12 == pytest.approx(answer * 1e12, rel=0.2)


def test_estimator_spread_on_the_ideal_converter_at_the_ring_frequencies():
    # 20 seed sets of the bench's size at the measured fL and fH
    mean, spread = tdc_bench.ideal_spread(F_LOW, F_HIGH)
    single_mean, single_spread = tdc_bench.ideal_spread(F_LOW, F_HIGH, size=1)
    assert 30 < mean < 40
    assert 1 < spread < 4
    assert spread < single_spread
    assert 30 < single_mean < 40


def test_ideal_figures_follow_the_ring_frequencies():
    slope, inband = tdc_bench.ideal_shaping(F_LOW, F_HIGH, tdc_bench.SEEDS)
    _, inband_narrow = tdc_bench.ideal_shaping(F_LOW, F_LOW + (F_HIGH - F_LOW) / 2, tdc_bench.SEEDS)
    assert 25 < slope < 50
    assert 0 < inband < 1e-12
    assert inband_narrow > inband


# STAGE-2 GAIN AND HOLD ERROR

def window_advances(gain, hold_states, count=256, seed=5):
    rng = np.random.default_rng(seed)
    first = rng.uniform(18, 36, count)
    second = 3.0 + gain * first + rng.normal(0, hold_states, count)
    return first, second


@pytest.mark.parametrize("gain", [1.01, 0.99, 1.02, 1.0])
def test_stage2_gain_error_of_known_slopes(gain):
    error, hold = tdc_bench.stage2_gain(*window_advances(gain, 0.0))
    assert error == pytest.approx(gain - 1, abs=1e-9)
    assert hold == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("hold_period", [0.005, 0.01])
def test_hold_error_of_known_scatter(hold_period):
    error, hold = tdc_bench.stage2_gain(*window_advances(1.0, hold_period * STATES, count=4000))
    assert hold == pytest.approx(hold_period, rel=0.05)
    assert abs(error) < 0.002


def test_stage2_gain_rejects_missing_or_flat_windows():
    with pytest.raises(ValueError):
        tdc_bench.stage2_gain([20, 21, 22], [20, 21, 22])
    with pytest.raises(ValueError):
        tdc_bench.stage2_gain([20, 21, 22, 23], [20, 21, 22])
    with pytest.raises(ValueError):
        tdc_bench.stage2_gain([20, 20.1, 20.2, 20.3], [20, 21, 22, 23])
    with pytest.raises(ValueError):
        tdc_bench.stage2_gain([20, 21, np.nan, 23], [20, 21, 22, 23])


def ring_waves(phase, vdd=1.8, width=2.0):
    """Nine node waveforms of a ring at the given phase (eighteenths), edges ramping over width states.

    Node k, odd nodes inverted, is high from state k + 1 to state k + 10."""
    nodes = []
    for k in range(9):
        position = (np.asarray(phase, dtype=float) - (k + 1) + 4.5) % STATES - 4.5
        high = np.clip(np.minimum(position + width / 2, 9 + width / 2 - position) / width, 0, 1)
        nodes.append((1 - high if k % 2 else high) * vdd)
    return np.array(nodes)


# RING EDGES

def test_ring_edges_give_every_state_in_turn():
    time = np.arange(0, 5e-9, 1e-12)
    edges, states = tdc_bench.ring_edges(time, ring_waves(2.3 + 18 * 1e9 * time), 1.8)
    assert np.allclose(np.diff(states), 1)
    assert np.allclose(edges, (states - 2.3) / 18e9, rtol=0, atol=0.2e-12)
    backward = tdc_bench.ring_edges(time, ring_waves(2.3 - 18 * 1e9 * time), 1.8)[1]
    assert np.allclose(np.diff(backward), -1)


def test_ring_edges_ignore_a_node_held_near_mid_supply():
    # the ring stops with node 3 halfway through its swing into state 76, which then wobbles
    time = np.arange(0, 6e-9, 1e-12)
    stop = 76 / 18e9
    phase = 18e9 * np.minimum(time, stop)
    nodes = ring_waves(phase)
    held = time > stop
    nodes[3, held] = 0.9 + 0.2 * np.sin(2 * np.pi * (time[held] - stop) / 40e-12)
    edges, states = tdc_bench.ring_edges(time, nodes, 1.8)
    clean = tdc_bench.ring_edges(time, ring_waves(18e9 * time), 1.8)
    assert states[-1] == 75 and edges[-1] < stop
    assert np.array_equal(states, clean[1][:states.size])


def test_ring_edges_reject_garbage():
    time = np.arange(0, 2e-9, 1e-12)
    nodes = ring_waves(18 * 1e9 * time)
    with pytest.raises(ValueError, match="nine"):
        tdc_bench.ring_edges(time, nodes[:8], 1.8)
    swapped = nodes[[0, 1, 2, 3, 7, 5, 6, 4, 8]]
    with pytest.raises(ValueError, match="out of order"):
        tdc_bench.ring_edges(time, swapped, 1.8)
    garbled = nodes.copy()
    garbled[2, 40] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        tdc_bench.ring_edges(time, garbled, 1.8)


def test_ring_phase_at_averages_unequal_rise_and_fall_delays():
    # states alternate 30 and 50 ps apart, so one interpolation along all edges zigzags by 0.25 state
    time = np.arange(0, 5e-9, 0.5e-12)
    period = 18 * 40e-12
    cycle = time % 80e-12
    phase = 2 * (time // 80e-12) + np.where(cycle < 30e-12, cycle / 30e-12, 1 + (cycle - 30e-12) / 50e-12)
    edges = tdc_bench.ring_edges(time, ring_waves(phase, width=0.2), 1.8)
    instants = np.array([1.03e-9, 2.51e-9, 3.76e-9])
    expected = instants * 18 / period
    read = tdc_bench.ring_phase_at(edges, instants) - expected
    assert np.ptp(read) < 0.005
    single = np.interp(instants, *edges) - expected
    assert np.ptp(single) > 0.2
    with pytest.raises(ValueError):
        tdc_bench.ring_phase_at(edges, [6e-9])
    with pytest.raises(ValueError):
        tdc_bench.ring_phase_at(edges, [np.nan])


# STAGE-2 ADVANCE FROM RING EDGES

def gated_pair(run_on_states, restart_s, ratio=1.0, rate=18 * 1.35e9, step=1e-12, seed=3):
    """Ring 1 free and ring 2 gated by windows every 10 ns whose lengths are seeded.

    Ring 2 runs at ratio times ring 1's rate inside each window after a restart that
    ramps its rate up over restart_s (one value, or one a window), and after the window
    it runs on by the given states (one a window) at a rate falling to zero. Returns
    both rings' node waveforms, the windows and ring 2's held phases."""
    windows = len(run_on_states)
    rng = np.random.default_rng(seed)
    opens = 2e-9 + 10e-9 * np.arange(windows)
    closes = opens + rng.uniform(0.85e-9, 1.45e-9, windows)
    restarts = np.broadcast_to(restart_s, (windows,))
    time = np.arange(0, opens[-1] + 4e-9, step)
    speed = np.zeros_like(time)
    for begin, end, run_on, restart in zip(opens, closes, run_on_states, restarts):
        inside = (time >= begin) & (time < end)
        speed[inside] = np.clip((time[inside] - begin) / restart, 0, 1) if restart > 0 else 1
        stop = 2 * run_on / (rate * ratio)
        after = (time >= end) & (time < end + stop)
        speed[after] = 1 - (time[after] - end) / stop
    phase2 = 0.4 + np.cumsum(speed) * step * rate * ratio
    phase1 = 5.1 + rate * time
    table = {"time": time}
    for ring, phase in ((1, phase1), (2, phase2)):
        for k, node in enumerate(ring_waves(phase)):
            table[f"ring{ring}_{k}"] = node
    held = np.interp(opens, time, phase2)
    return table, opens, closes, held, phase1, phase2


def true_advances(table, opens, closes, phase1, phase2, settle):
    """Ring-1 and ring-2 advances between the windows' middles, from the phases that made the nodes."""
    time = table["time"]
    middles = opens + settle + (closes - opens - settle) / 2
    inside = (np.interp(closes[:-1], time, phase1) - np.interp(middles[:-1], time, phase1)
              + np.interp(middles[1:], time, phase1) - np.interp(opens[1:], time, phase1))
    return inside, np.diff(np.interp(middles, time, phase2))


def edges_of(table):
    return tuple(tdc_bench.ring_edges(table["time"], [table[f"ring{ring}_{k}"] for k in range(9)], 1.8)
                 for ring in (1, 2))


def test_stage2_windows_count_the_run_on_after_each_window():
    run_on = np.random.default_rng(8).uniform(1, 4, 40)
    table, opens, closes, _, phase1, phase2 = gated_pair(run_on, 0)
    first, second = tdc_bench.stage2_windows(*edges_of(table), opens, closes, tdc_bench.RUN_SETTLE)
    true_first, true_second = true_advances(table, opens, closes, phase1, phase2, tdc_bench.RUN_SETTLE)
    assert np.allclose(first, true_first, rtol=0, atol=0.01)
    assert np.allclose(second, true_second, rtol=0, atol=0.01)
    error, hold = tdc_bench.stage2_gain(first, second)
    true_error, true_hold = tdc_bench.stage2_gain(true_first, true_second)
    assert true_hold > 0.03
    assert hold == pytest.approx(true_hold, rel=0.02)
    assert error == pytest.approx(true_error, abs=1e-3)


@pytest.mark.parametrize("ratio", [1.0, 1.012])
def test_stage2_windows_under_a_slow_restart(ratio):
    # a restart the same in every window moves the phase ring 2 holds, not its gain or hold error
    table, opens, closes, _, _, _ = gated_pair(np.full(30, 2.5), 250e-12, ratio)
    error, hold = tdc_bench.stage2_gain(*tdc_bench.stage2_windows(*edges_of(table), opens, closes,
                                                                  tdc_bench.RUN_SETTLE))
    assert error == pytest.approx(ratio - 1, abs=1e-3)
    assert hold < 5e-4


def test_stage2_windows_count_a_restart_that_varies():
    restart = np.random.default_rng(4).uniform(50e-12, 350e-12, 40)
    table, opens, closes, _, phase1, phase2 = gated_pair(np.full(40, 2.5), restart)
    first, second = tdc_bench.stage2_windows(*edges_of(table), opens, closes, tdc_bench.RUN_SETTLE)
    true_first, true_second = true_advances(table, opens, closes, phase1, phase2, tdc_bench.RUN_SETTLE)
    assert np.allclose(second, true_second, rtol=0, atol=0.01)
    _, hold = tdc_bench.stage2_gain(first, second)
    assert hold == pytest.approx(tdc_bench.stage2_gain(true_first, true_second)[1], rel=0.02)
    assert hold > 0.005


def test_held_phases_read_back_the_phase_ring_2_holds():
    run_on = np.random.default_rng(2).uniform(1, 4, 12)
    table, opens, closes, held, _, _ = gated_pair(run_on, 0)
    read = tdc_bench.held_phases(edges_of(table)[1], opens, closes, tdc_bench.RUN_SETTLE)
    offset = np.round(np.mean(read - held[1:]) / STATES) * STATES
    assert np.allclose(read - offset, held[1:], rtol=0, atol=0.01)


def test_stage2_windows_reject_short_or_unpaired_windows():
    table, opens, closes, _, _, _ = gated_pair(np.full(4, 2.0), 0)
    rings = edges_of(table)
    with pytest.raises(ValueError):
        tdc_bench.stage2_windows(*rings, opens[:1], closes[:1], tdc_bench.RUN_SETTLE)
    with pytest.raises(ValueError):
        tdc_bench.stage2_windows(*rings, opens, opens + 0.3e-9, tdc_bench.RUN_SETTLE)
    with pytest.raises(ValueError):
        tdc_bench.stage2_windows(*rings, opens, closes[:-1], tdc_bench.RUN_SETTLE)


# WORD ERROR AGAINST THE IDEAL CONVERTER

def synthetic_conversions(count=256, white_s=0.0, first_states=0.0, seed=1):
    """Entries of word_error for a 1-1 MASH with a white TIN error and a first-order stage-2 error.

    Ring 1 advances by fL T + (fH - fL)(TIN + white) a cycle and is read at REF and, at
    fH, in the middle of its steady run. Each window advances ring 2 from REF to the second phase-0 edge
    after it plus a constant and the stage-2 error. Returns the entries and both errors."""
    rng = np.random.default_rng(seed)
    tin = tdc_bench.sinusoid(256, seed)[1][:count]
    white = rng.normal(0, white_s, count) if white_s else np.zeros(count)
    stage2 = rng.normal(0, first_states, count) if first_states else np.zeros(count)
    phase1 = 3.37 + np.concatenate([[0], np.cumsum(F_LOW * PERIOD + (F_HIGH - F_LOW) * (tin + white))[:-1]])
    counted = phase1 + 0.29
    d1 = np.floor(counted).astype(int) % 32
    held = 5.55 + np.cumsum(STATES * (np.ceil(counted) - counted + 1) + 0.7 + stage2)
    total2 = np.floor(held + 0.2).astype(int) % 144
    steady = STATES * (phase1 + F_HIGH * (tdc_bench.READ_FROM + tdc_bench.READ_TO) / 2)
    entries = [d1, total2, tin, STATES * phase1, steady, held]
    return entries, white, stage2


def test_word_error_of_an_ideal_converter_is_nil():
    entries, _, _ = synthetic_conversions()
    result = tdc_bench.word_error(*entries)
    assert np.max(np.abs(result["error"])) < 1e-9
    assert result["slips"] == 0
    assert result["lsb"] * 1e12 == pytest.approx(1e12 / (18 * (F_HIGH - F_LOW)), rel=1e-9)
    assert 0.6 < np.sqrt(np.mean(result["ideal"] ** 2)) < 0.85
    c2 = entries[1] // 18
    p2 = np.array([WORD_OF_PHASE[(value + 1) % 18] for value in entries[1] % 18])
    assert np.array_equal(result["dout"], tdc_bench.dout(entries[0], c2, p2, (c2 ^ p2) & 1))


def test_word_error_of_a_known_white_error():
    entries, white, _ = synthetic_conversions(white_s=2e-12)
    result = tdc_bench.word_error(*entries)
    basis = np.column_stack([entries[2][:-1], np.ones(white.size - 1)])
    expected = white[:-1] - basis @ np.linalg.lstsq(basis, white[:-1], rcond=None)[0]
    assert np.allclose(result["white"] * result["lsb"], expected[1:], rtol=0, atol=2e-14)
    assert np.allclose(result["error"], result["white"], rtol=0, atol=1e-6)
    assert result["slips"] == 0
    figures = tdc_bench.word_figures([result])
    assert figures["white_error_ps"] == pytest.approx(2.0, rel=0.1)
    assert figures["first_order_lsb"] < 1e-6


def test_word_error_of_a_known_first_order_error():
    entries, _, stage2 = synthetic_conversions(first_states=0.2)
    result = tdc_bench.word_error(*entries)
    expected = -np.diff(stage2)[1:]
    assert np.allclose(result["first_order"], expected - np.mean(expected), rtol=0, atol=1e-6)
    assert np.max(np.abs(result["white"])) < 1e-9
    assert result["slips"] == 0
    figures = tdc_bench.word_figures([result])
    assert figures["first_order_lsb"] == pytest.approx(0.2 * np.sqrt(2), rel=0.1)
    assert figures["word_error_lsb"] == pytest.approx(figures["first_order_lsb"], rel=1e-6)


@pytest.mark.parametrize("stage, slip, pattern", [(2, 3, (-3, 6, -3)), (2, -1, (1, -2, 1)), (1, 1, (18, -18))])
def test_word_error_of_a_known_slip(stage, slip, pattern):
    entries, _, _ = synthetic_conversions()
    at = 100
    if stage == 1:
        entries[0][at] = (entries[0][at] + slip) % 32
    else:
        entries[1][at] = (entries[1][at] + slip) % 144
    result = tdc_bench.word_error(*entries)
    assert result["slips"] == 1
    expected = np.zeros_like(result["error"])
    expected[at - 2:at - 2 + len(pattern)] = pattern
    expected -= np.mean(expected)
    assert np.allclose(result["error"], expected, rtol=0, atol=1e-6)
    assert np.allclose(result["slipped"] - np.mean(result["slipped"]), expected, rtol=0, atol=1e-6)
    assert np.max(np.abs(result["first_order"] - np.mean(result["first_order"]))) < 1e-6


def test_word_error_takes_the_circuits_decision_on_a_state_boundary():
    entries, _, _ = synthetic_conversions()
    near = np.flatnonzero(((entries[5] + 0.2) % 1 > 0.8)[10:-10])[0] + 10
    entries[1][near] = (entries[1][near] + 1) % 144
    result = tdc_bench.word_error(*entries)
    assert result["slips"] == 0
    assert np.max(np.abs(result["error"])) < 1e-9


def test_word_error_rejects_garbled_entries():
    entries, _, _ = synthetic_conversions(count=32)
    for index in (2, 3, 4, 5):
        garbled = [np.array(entry, dtype=float) if k == index else entry for k, entry in enumerate(entries)]
        garbled[index][7] = np.nan
        with pytest.raises(ValueError, match="non-finite"):
            tdc_bench.word_error(*garbled)
    with pytest.raises(ValueError):
        tdc_bench.word_error(*[entry[:-1] if k == 3 else entry for k, entry in enumerate(entries)])
    with pytest.raises(ValueError, match="advances"):
        tdc_bench.word_error(*(entries[:4] + [-entries[4]] + entries[5:]))


def test_word_figures_join_the_records():
    low, _, _ = synthetic_conversions(white_s=1e-12, seed=1)
    high, _, _ = synthetic_conversions(white_s=3e-12, seed=2)
    results = [tdc_bench.word_error(*entries) for entries in (low, high)]
    figures = tdc_bench.word_figures(results)
    white = np.concatenate([result["white"] * result["lsb"] for result in results])
    assert figures["white_error_ps"] == pytest.approx(np.sqrt(np.mean(white ** 2)) * 1e12, rel=1e-9)
    assert figures["white_error_ps"] == pytest.approx(np.sqrt((1 + 9) / 2), rel=0.1)
    assert figures["word_slips"] == 0
    with pytest.raises(ValueError):
        tdc_bench.word_figures([])


# DECODE COUNTS

def test_word_checks_count_slips_and_flags():
    c2 = np.array([3, 3, 3, 3])
    p2 = np.array([WORD_OF_PHASE[1], WORD_OF_PHASE[5], WORD_OF_PHASE[0], WORD_OF_PHASE[12]])
    true = (c2 ^ p2) & 1
    toggle = true.copy()
    toggle[0] ^= 1       # next to the edge: mended
    toggle[1] ^= 1       # mid-period: flagged
    slipped, flagged = tdc_bench.word_checks(c2, p2, toggle)
    assert (slipped, flagged) == (1, 1)
    assert tdc_bench.word_checks(c2, p2, true) == (0, 0)


@pytest.mark.parametrize("mended, flagged", [((1, 17, 3), (5,)), ((0, 11), (5, 9, 13))])
def test_word_checks_keep_flagged_samples_out_of_the_slips(mended, flagged):
    indices = (4,) + mended + flagged + (11,)
    c2 = np.array([2, 5, 0, 7, 3, 6, 1][:len(indices)])
    p2 = np.array([WORD_OF_PHASE[index] for index in indices])
    toggle = (c2 ^ p2) & 1
    toggle[1:1 + len(mended) + len(flagged)] ^= 1
    assert tdc_bench.word_checks(c2, p2, toggle) == (len(mended), len(flagged))


def test_word_checks_reject_garbled_words():
    with pytest.raises(ValueError):
        tdc_bench.word_checks([3, 8], [WORD_OF_PHASE[1], WORD_OF_PHASE[5]], [0, 1])
    with pytest.raises(ValueError):
        tdc_bench.word_checks([3, 3], [WORD_OF_PHASE[1], WORD_OF_PHASE[5]], [0, 2])
    with pytest.raises(ValueError):
        tdc_bench.word_checks([3, 3, 3], [WORD_OF_PHASE[1], WORD_OF_PHASE[5]], [0, 1])


# LOGIC SAMPLES

def word_table(at_rise, at_fall, vdd=1.8):
    """REF at 100 MHz and words that hold at_rise around each REF rise and at_fall around each fall."""
    time = np.arange(0, 45e-9, 10e-12)
    rises = 2e-9 + 10e-9 * np.arange(4)
    ref = np.zeros_like(time)
    for rise in rises:
        ref += np.clip((time - rise) / 40e-12, 0, 1) - np.clip((time - rise - 5e-9) / 40e-12, 0, 1)
    table = {"time": time, "ref": ref * vdd}
    fields = {"d1": 5, "c2": 3, "p2": 9}
    for name, width in list(fields.items()) + [("t2", 1)]:
        for k in range(width):
            bit = name if name == "t2" else f"{name}_{k}"
            wave = np.zeros_like(time)
            for n, rise in enumerate(rises):
                for value, begin in ((at_rise[name][n], rise - 2.5e-9), (at_fall[name][n], rise + 2.5e-9)):
                    wave[(time >= begin) & (time < begin + 5e-9)] = (value >> k) & 1
            table[bit] = wave * vdd
    return table, rises


def test_logic_samples_read_the_words_at_ref_rise():
    at_rise = {"d1": [3, 17, 30, 8], "c2": [1, 6, 4, 7], "p2": [0x1F0, 0x00F, 0x155, 0x0AA], "t2": [1, 0, 0, 1]}
    at_fall = {"d1": [12, 5, 21, 26], "c2": [2, 3, 5, 0], "p2": [0x003, 0x1E1, 0x0F0, 0x13C], "t2": [0, 1, 1, 0]}
    for first, second in ((at_rise, at_fall), (at_fall, at_rise)):
        table, rises = word_table(first, second)
        edges, d1, c2, p2, t2 = tdc_bench.logic_samples(table, 1.8)
        assert np.allclose(edges, rises + 20e-12, rtol=0, atol=1e-12)
        assert list(d1) == first["d1"] and list(c2) == first["c2"]
        assert list(p2) == first["p2"] and list(t2) == first["t2"]


def test_logic_samples_reject_missing_or_garbled_bits():
    words = {"d1": [3, 17, 30, 8], "c2": [1, 6, 4, 7], "p2": [1, 2, 3, 4], "t2": [1, 0, 0, 1]}
    table, _ = word_table(words, words)
    del table["p2_4"]
    with pytest.raises(ValueError):
        tdc_bench.logic_samples(table, 1.8)
    table, _ = word_table(words, words)
    table["c2_1"][100] = np.nan
    with pytest.raises(ValueError):
        tdc_bench.logic_samples(table, 1.8)


# DCLK1 AND WORD TIMING

def counter_table(vdd=1.8, settle=(0.40e-9, 0.45e-9), clock_at=(0.6e-9, 0.62e-9), next_edge=(0.8e-9, 0.9e-9)):
    time = np.arange(0, 30e-9, 1e-12)
    table = {"time": time}
    dclk1 = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(5)]
    for n, base in enumerate((5e-9, 15e-9)):
        dclk1[(time >= base + clock_at[n]) & (time < base + clock_at[n] + 1e-9)] = vdd
        bits[0][(time >= base) & (time < base + next_edge[n])] = vdd
        bits[3][(time >= base + 0.1e-9) & (time < base + settle[n])] = vdd
    table["dclk1"] = dclk1
    for k in range(5):
        table[f"count1_{k}"] = bits[k]
    return table


@pytest.mark.parametrize("order", [0, 1])
def test_dclk1_margins_take_the_worst_edge(order):
    settle, clock_at, next_edge = (0.40e-9, 0.45e-9), (0.60e-9, 0.62e-9), (0.90e-9, 0.80e-9)
    if order:
        settle, clock_at, next_edge = settle[::-1], clock_at[::-1], next_edge[::-1]
    setup, hold = tdc_bench.dclk1_margins(counter_table(1.8, settle, clock_at, next_edge), 1.8, 1e-9)
    setups = [c - s for c, s in zip(clock_at, settle)]
    holds = [e - c for c, e in zip(clock_at, next_edge)]
    assert setup == pytest.approx(min(setups), abs=2e-12)
    assert hold == pytest.approx(min(holds), abs=2e-12)


def test_dclk1_margins_need_clock_edges():
    table = counter_table()
    table["dclk1"] = np.zeros_like(table["time"])
    with pytest.raises(tdc_bench.ngspice.SimulationError):
        tdc_bench.dclk1_margins(table, 1.8, 1e-9)


def toggles(time, instants):
    """A bit that flips at each instant."""
    return 1.8 * (np.searchsorted(np.sort(instants), time) % 2)


@pytest.mark.parametrize("late", [(3.1e-9, 4.6e-9), (4.6e-9, 3.1e-9)])
def test_words_after_ref_take_the_latest_bit_of_the_worst_edge(late):
    time = np.arange(0, 30e-9, 1e-12)
    references = np.array([2e-9, 12e-9, 22e-9])
    early = toggles(time, [2.5e-9, 12.5e-9])
    last = toggles(time, [2e-9 + late[0], 12e-9 + late[1]])
    result = tdc_bench.words_after_ref(time, references, [early, last], 1.8)
    assert result == pytest.approx(max(late), abs=2e-12)
    with pytest.raises(ValueError):
        tdc_bench.words_after_ref(time, references[:1], [early], 1.8)


# CORNER HEADER

def test_corner_header_moves_every_corner_line():
    text = (CASES / "tdc_header_tt.spice").read_text()
    slow = tdc_bench.corner_header(text, "ss", "high", 1.71, 105)
    assert "parameters_fet_ss.spice" in slow and "parameters_fet_tt" not in slow
    assert "parameters_res_high.spice" in slow and "parameters_cap_high.spice" in slow
    assert "/corners/ss.spice" in slow and "/corners/ss/specialized_cells.spice" in slow
    assert "res_high__cap_high.spice" in slow and "res_high__cap_high__lin.spice" in slow
    assert ".temp 105" in slow and ".param vdd=1.71" in slow
    assert slow.count("\n") == text.count("\n")


def test_corner_header_rejects_a_header_of_another_form():
    text = (CASES / "tdc_header_tt.spice").read_text()
    with pytest.raises(ValueError):
        tdc_bench.corner_header(text.replace(".temp 27", ""), "ss", "high", 1.71, 105)
    with pytest.raises(ValueError):
        tdc_bench.corner_header(text + ".temp 30\n", "ss", "high", 1.71, 105)
    with pytest.raises(ValueError):
        tdc_bench.corner_header(text, "nokit", "high", 1.71, 105)


# WAVEFORM FILES

def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "converter.dat"
    path.write_text("0 1 2\n1e-12 1 2 3\n")
    with pytest.raises(tdc_bench.ngspice.SimulationError):
        tdc_bench.read_table(path, ["a", "b"])
    with pytest.raises(tdc_bench.ngspice.SimulationError):
        tdc_bench.read_table(tmp_path / "missing.dat", ["a", "b"])


# STAGE-2 AGREEMENT

def stage2_table(skip_count, shift=-STATES):
    """Ring-2 waveforms of a few held windows and the words a DCLK2 edge would read.

    A skipped count keeps its toggle consistent with the wrong counter, so only the
    comparison with the ring's own crossings can see it."""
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
    if skip_count is not None:
        total[skip_count] += shift
    c2 = (total // STATES) % 8
    index = total % STATES
    p2 = np.array([WORD_OF_PHASE[(value + 1) % STATES] for value in index])
    return table, vdd, references, c2, p2, (c2 ^ p2) & 1


def test_consistent_stage2_words_agree():
    table, vdd, references, c2, p2, t2 = stage2_table(None)
    disagreements, _ = tdc_bench.stage2_check(table, vdd, references, c2, p2, t2)
    assert disagreements == 0


def test_missed_stage2_count_is_caught():
    table, vdd, references, c2, p2, t2 = stage2_table(3)
    disagreements, _ = tdc_bench.stage2_check(table, vdd, references, c2, p2, t2)
    assert disagreements == 2


@pytest.mark.parametrize("shift, expected", [(9, 2), (-9, 2), (8, 0), (-8, 0)])
def test_stage2_disagreement_starts_at_half_a_period(shift, expected):
    table, vdd, references, c2, p2, t2 = stage2_table(2, shift)
    disagreements, _ = tdc_bench.stage2_check(table, vdd, references, c2, p2, t2)
    assert disagreements == expected


def hazard_table(kinds, vdd=1.8):
    """Ring 2 free at 1 GHz and, every 10 ns, a QE1 window that closes near a ring-2 rise.

    A window of kind "before" closes 100 ps after a rise of phase 0, "after" 100 ps
    before one, and "clear" midway between two."""
    time = np.arange(0, 10e-9 * (len(kinds) + 1), 1e-12)
    nodes = ring_waves(18 * 1e9 * time, vdd)
    table = {"time": time}
    for k in range(9):
        table[f"ring2_{k}"] = nodes[k]
    close_after_rise = {"before": 100e-12, "after": -100e-12, "clear": 500e-12}
    closes = np.array([5e-9 + 10e-9 * n + 1e-9 / 18 + close_after_rise[kind] for n, kind in enumerate(kinds)])
    qe = np.zeros_like(time)
    dclk2 = np.zeros_like(time)
    for close in closes:
        qe[(time >= close - 1.5e-9) & (time < close)] = vdd
        dclk2[(time >= close + 0.6e-9) & (time < close + 1.6e-9)] = vdd
    table["qe"], table["dclk2"] = qe, dclk2
    c2 = np.arange(len(kinds)) % 8
    p2 = np.full(len(kinds), WORD_OF_PHASE[1])
    return table, vdd, closes + 3e-9, c2, p2, (c2 ^ p2) & 1


@pytest.mark.parametrize("kinds", [("before", "after", "after", "clear"),
                                   ("clear", "after", "before", "before", "before")])
def test_window_end_hazards_count_ring2_rises_just_before_qe1_falls(kinds):
    _, hazards = tdc_bench.stage2_check(*hazard_table(kinds))
    assert hazards == kinds.count("before")


def test_stage2_check_rejects_missing_clocks_or_windows():
    table, vdd, references, c2, p2, t2 = hazard_table(("before", "after", "clear"))
    no_clock = dict(table, dclk2=np.zeros_like(table["time"]))
    with pytest.raises(ValueError):
        tdc_bench.stage2_check(no_clock, vdd, references, c2, p2, t2)
    no_window = dict(table, qe=np.zeros_like(table["time"]))
    with pytest.raises(ValueError):
        tdc_bench.stage2_check(no_window, vdd, references, c2, p2, t2)
    with pytest.raises(KeyError):
        tdc_bench.stage2_check({key: value for key, value in table.items() if key != "ring2_4"},
                               vdd, references, c2, p2, t2)


# DECKS

def test_ring_deck_loads_both_bands_as_the_converter():
    settings = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.8}
    deck = tdc_bench.ring_deck(settings, "rings")
    for band in ("low", "high"):
        assert f"xcount_{band} " in deck and "tdc_counter2" in deck
        assert f"xsample_{band} " in deck
        assert f"cload_{band}_clock " in deck
    assert "dfxtp" not in deck and "dfxbp" not in deck


def test_converter_deck_starts_in_standby_and_wakes():
    settings = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.8}
    deck = tdc_bench.converter_deck(settings, "record", np.full(8, 5e-9))
    assert ".ic" not in deck and "uic" not in deck
    assert "force_hi force_lo tdc_en nb" in deck and " t2 tdc" in deck
    enable = next(line for line in deck.splitlines() if line.startswith("venable"))
    assert f"{tdc_bench.ENABLE_AT * 1e9:.6f}n 0" in enable
    low = tdc_bench.converter_deck(settings, "late", np.full(8, 5e-9), header=Path("slow.spice"), force="low")
    assert ".include slow.spice" in low and ".include header.spice" not in low
    assert "vforce_lo force_lo_source 0 1.8" in low


def test_converter_deck_puts_breakpoints_over_the_stretch_after_each_div_edge():
    settings = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 1.8}
    tin = np.array([4.2e-9, 5.7e-9, 5.0e-9])
    deck = tdc_bench.converter_deck(settings, "record", tin, breaks=(0.3e-9, 0.7e-9))
    line = next(line for line in deck.splitlines() if line.startswith("vbreak "))
    corners = np.array([float(token[:-1]) for token in line.split("pwl(", 1)[1].rstrip(")").split()[::2]]) * 1e-9
    rises = tdc_bench.FIRST_REF + tdc_bench.PERIOD * np.arange(3) + tin
    expected = np.concatenate([[0]] + [rise + 0.3e-9 + 20e-12 * np.arange(1, 21) for rise in rises])
    assert np.allclose(corners, expected, rtol=0, atol=1e-15)
    assert "vbreak" not in tdc_bench.converter_deck(settings, "record", tin, breaks=None)


# STAGE-2 PERIODS UNDER MISMATCH

def gated_rings(ratio, vdd=1.8):
    """Ring 1 free at 1.35 GHz and ring 2 at ratio times that inside four 1.6 ns windows."""
    time = np.arange(0, 20e-9, 0.5e-12)
    opens = np.array([2e-9, 6e-9, 10e-9, 14e-9])
    closes = opens + 1.6e-9
    rate = 18 * 1.35e9
    inside = np.zeros_like(time, dtype=bool)
    for begin, end in zip(opens, closes):
        inside |= (time >= begin) & (time < end)
    phase1 = rate * time
    phase2 = np.cumsum(inside) * (time[1] - time[0]) * rate * ratio
    table = {"time": time}
    for ring, phase in ((1, phase1), (2, phase2)):
        nodes = ring_waves(phase, vdd)
        for k in range(9):
            table[f"ring{ring}_{k}"] = nodes[k]
    return table, opens, closes


@pytest.mark.parametrize("ratio", [1.01, 0.99, 1.02, 1.0])
def test_stage2_period_error_of_known_ratios(ratio):
    table, opens, closes = gated_rings(ratio)
    error = tdc_bench.stage2_period_error(table, 1.8, opens, closes, tdc_bench.RUN_SETTLE)
    assert error == pytest.approx(ratio - 1, abs=5e-4)


@pytest.mark.parametrize("ratio", [1.01, 0.99])
def test_stage2_period_error_leaves_out_a_slow_restart(ratio):
    table, opens, closes, _, _, _ = gated_pair(np.full(12, 2.5), 250e-12, ratio)
    error = tdc_bench.stage2_period_error(table, 1.8, opens, closes, tdc_bench.RUN_SETTLE)
    assert error == pytest.approx(ratio - 1, abs=5e-4)


def test_stage2_period_error_needs_whole_periods():
    table, opens, closes = gated_rings(1.0)
    with pytest.raises(ValueError):
        tdc_bench.stage2_period_error(table, 1.8, opens, opens + 0.5e-9, tdc_bench.RUN_SETTLE)


# MISMATCH FIGURES

@pytest.mark.parametrize("ratio", [1.01, 0.98])
def test_match_figures_keep_the_sign_of_a_known_mismatch(ratio):
    table, opens, closes = gated_rings(ratio)
    error = tdc_bench.stage2_period_error(table, 1.8, opens, closes, tdc_bench.RUN_SETTLE)
    figures = tdc_match.match_figures(error, opens.size, 0.25)
    assert figures["stage2_gain_signed_pct"] == pytest.approx((ratio - 1) * 100, abs=0.05)
    assert figures["stage2_gain_error_pct"] == pytest.approx(abs(ratio - 1) * 100, abs=0.05)
    assert figures["windows"] == 4 and figures["cpu_min"] == 0.25


def test_match_figures_reject_a_missing_error():
    with pytest.raises(ValueError):
        tdc_match.match_figures(np.nan, 4, 0.25)


# BAND-CONTROL PEAKS

def control_table(peak1, peak2, step=5e-12):
    """Band-control inputs that rise to the rail and, in one window, overshoot to the given peaks."""
    time = np.arange(0, 12e-9, step)
    tables = {}
    for ring, peak in ((1, peak1), (2, peak2)):
        level = 1.8 * np.clip((time - 3e-9) / 100e-12, 0, 1)
        level += (peak - 1.8) * np.exp(-(((time - (5e-9 + ring * 1e-9)) / 80e-12) ** 2))
        tables[f"tin{ring}"] = level
    return {"time": time, **tables}


def test_control_peaks_of_a_known_overshoot():
    quiet = control_table(1.8, 1.8)
    loud = control_table(1.86, 2.18)
    peaks = tdc_bench.control_peaks([quiet, loud])
    assert peaks[1] == pytest.approx(1.86, abs=1e-4)
    assert peaks[2] == pytest.approx(2.18, abs=1e-4)
    assert tdc_bench.control_peaks([quiet]) == pytest.approx({1: 1.8, 2: 1.8}, abs=1e-4)


def test_control_peaks_leave_out_the_standby_operating_point():
    table = control_table(1.8, 1.8)
    table["tin2"] = np.where(table["time"] < tdc_bench.ENABLE_AT, 2.5, table["tin2"])
    assert tdc_bench.control_peaks([table])[2] == pytest.approx(1.8, abs=1e-4)


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "none"])
def test_control_peaks_reject_missing_or_garbled_inputs(damage):
    table = control_table(1.8, 2.0)
    if damage == "missing":
        del table["tin1"]
    elif damage == "nan":
        table["tin2"][400] = np.nan
    elif damage == "short":
        table["tin2"] = table["tin2"][:-3]
    tables = [] if damage == "none" else [control_table(1.8, 1.8), table]
    with pytest.raises(ValueError):
        tdc_bench.control_peaks(tables)
