import json
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdc  # noqa: E402
import tdc_match  # noqa: E402
from model.dcf import STATES, ring_phase  # noqa: E402
from model.plant import word_error_terms  # noqa: E402

F_LOW, F_HIGH = 0.665e9, 1.369e9
CASES = Path(__file__).resolve().parent / "cases"
QE_DELAY = 60e-12          # QE1 after REF and after the second phase-0 edge
DCLK1_DELAY = 150e-12      # DCLK1 after the first phase-0 edge
DCLK2_DELAY = 300e-12      # DCLK2 after QE1 falls
REGISTER_DELAY = 30e-12    # words after their clock

WORD_OF_PHASE = {}
for _word in range(512):
    WORD_OF_PHASE.setdefault(int(ring_phase(np.array([_word]))[0]), _word)


def ring_waves(phase, vdd):
    """Nine node waveforms of a ring at the given phase (eighteenths), odd nodes inverted."""
    nodes = []
    for k in range(9):
        position = (np.asarray(phase, dtype=float) - (k + 1) + 4.5) % STATES - 4.5
        high = np.clip(np.minimum(position + 1, 10 - position) / 2, 0, 1)
        nodes.append((1 - high if k % 2 else high) * vdd)
    return nodes


def pulses(time, rises, widths, edge=40e-12):
    level = np.zeros_like(time)
    for rise, width in zip(rises, widths):
        level += np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - width) / edge, 0, 1)
    return level


def held_bits(time, changes, values, width):
    """Bits of a register that takes values[n] at changes[n], as 0/1 rows."""
    index = np.searchsorted(changes, time, side="right") - 1
    value = np.where(index >= 0, np.asarray(values)[np.maximum(index, 0)], 0)
    return [(value >> k) & 1 for k in range(width)]


def converter_table(tin, period=tdc.PERIOD, vdd=1.8, white_s=0.0, ratio=1.0, force=None, seed=0, step=5e-12,
                    restart_s=0.0, flip_t2=(), flipped=None):
    """Waveforms of an ideal converter with a white TIN error of white_s rms over the run, as the
    bench's probes record them.

    Of the cycles in flip_t2, those where ring 2 holds at phase index 5 to 8 register their
    toggle bit inverted, which the decode flags; they are appended to flipped.

    Ring 1 runs at fH while TIN is high and ring 2 at ratio times ring 1's rate inside
    QE1, which opens after REF and closes after the second phase-0 edge after REF. Ring 2's
    rate ramps up over restart_s after each opening."""
    cycles = len(tin)
    time = np.arange(0, tdc.FIRST_REF + cycles * period + 1e-9, step)
    references = tdc.FIRST_REF + period * np.arange(cycles)
    noise = np.random.default_rng(seed).normal(0, 1, cycles)
    width = np.asarray(tin, dtype=float) + white_s * noise / np.sqrt(np.mean(noise ** 2))
    if force == "high":
        width = np.full(cycles, period)
    elif force == "low":
        width = np.zeros(cycles)

    high_time = np.sum(np.clip(time[:, None] - references[None, :], 0, width[None, :]), axis=1)
    phase1 = 0.3 + F_LOW * time + (F_HIGH - F_LOW) * high_time
    zero_edges = np.interp(np.arange(np.ceil(phase1[0]), np.floor(phase1[-1]) + 1), phase1, time)
    first_edge = zero_edges[np.searchsorted(zero_edges, references)]
    opens = references + QE_DELAY
    closes = zero_edges[np.searchsorted(zero_edges, references) + 1] + QE_DELAY
    window_rate = (F_LOW if force == "low" else F_HIGH) * ratio
    running = np.clip(time[:, None] - opens[None, :], 0, (closes - opens)[None, :])
    if restart_s > 0:
        running = np.where(running < restart_s, running ** 2 / (2 * restart_s), running - restart_s / 2)
    phase2 = 0.55 + window_rate * np.sum(running, axis=1)

    table = {"time": time, "ref": vdd * pulses(time, references, np.full(cycles, period / 2))}
    table["qe"] = vdd * pulses(time, opens, closes - opens)
    table["tin1"] = vdd * pulses(time, references, width)
    table["tin2"] = vdd * pulses(time, opens, closes - opens)
    dclk1 = first_edge + DCLK1_DELAY
    dclk2 = closes + DCLK2_DELAY
    table["dclk1"] = vdd * pulses(time, dclk1, np.full(cycles, 1e-9))
    table["dclk2"] = vdd * pulses(time, dclk2, np.full(cycles, 1e-9))
    for ring, phase in ((1, phase1), (2, phase2)):
        for k, node in enumerate(ring_waves(STATES * phase, vdd)):
            table[f"ring{ring}_{k}"] = node
    for k, bit in enumerate(held_bits(time, zero_edges, np.arange(zero_edges.size) + 1, 5)):
        table[f"count1_{k}"] = vdd * bit

    d1 = (np.floor(np.interp(dclk1, time, phase1)).astype(int)) % 32
    total = np.floor(STATES * np.interp(dclk2, time, phase2)).astype(int) % 144
    c2 = total // STATES
    p2 = np.array([WORD_OF_PHASE[(value + 1) % STATES] for value in total % STATES])
    toggle = (c2 ^ p2) & 1
    index = (total % STATES + 1) % STATES
    inverted = [n for n in flip_t2 if 5 <= index[n] <= 8]
    toggle[inverted] ^= 1
    if flipped is not None:
        flipped.extend(inverted)
    fields = {"d1": (dclk1, d1, 5), "c2": (dclk2, c2, 3), "p2": (dclk2, p2, 9), "t2": (dclk2, toggle, 1)}
    for name, (clock, values, bits) in fields.items():
        for k, bit in enumerate(held_bits(time, clock + REGISTER_DELAY, values, bits)):
            table[name if name == "t2" else f"{name}_{k}"] = vdd * bit
    return table


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / "tdc_header_tt.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    calls = iter(range(1000))
    seconds = lambda who: SimpleNamespace(ru_utime=0.0 if next(calls) < 2 else 90.0, ru_stime=0.0)  # noqa: E731
    for module in (tdc, tdc_match):
        monkeypatch.setattr(module, "resource", SimpleNamespace(RUSAGE_SELF=0, RUSAGE_CHILDREN=-1,
                                                                getrusage=seconds))
    monkeypatch.setattr(tdc, "ring_frequencies", lambda settings, workdir: (F_LOW, F_HIGH))
    return tmp_path


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()
            if " = " in line and line.split(" = ")[0] != "commit"}


def mocked_runs(monkeypatch, white_s, seed=None, flips=None):
    """converter_run from converter_table, with the deck's options as the bench passes them.

    white_s and seed may be functions of the step; the seed is the run's length otherwise.
    flips (cycles, flipped) inverts toggle bits of the seeded records as converter_table does."""
    seen = []

    def converter_run(settings, name, tin, workdir=None, step=tdc.STEP, header=None, force=None,
                      period=tdc.PERIOD, breaks=tdc.BREAKS):
        seen.append((name, step, force, breaks, header is not None))
        white = white_s(step) if callable(white_s) else white_s
        cycles, flipped = flips if flips and name.startswith("record_") else ((), None)
        table = converter_table(tin, period, settings["vdd"], white, force=force,
                                seed=len(tin) if seed is None else seed(step), flip_t2=cycles, flipped=flipped)
        return table, 2.5e-3
    monkeypatch.setattr(tdc, "converter_run", converter_run)
    return seen


def test_bench_prints_its_figures_from_a_synthetic_record(corner, monkeypatch, capsys):
    monkeypatch.setattr(tdc, "SAMPLES", 64)
    monkeypatch.setattr(tdc, "SWEEP_SAMPLES", 8)
    monkeypatch.setattr(tdc, "WARMUP", 4)
    monkeypatch.setattr(tdc, "IDEAL_SEED_SETS", 3)
    seen = mocked_runs(monkeypatch, 1.5e-12)
    assert tdc.main([]) == 0
    figures = printed(capsys.readouterr().out)

    assert sorted(name for name, *_ in seen) == ["late_ss", "record_1", "record_2", "sweep"]
    options = {name: rest for name, *rest in seen}
    assert options["record_1"] == [tdc.STEP, None, tdc.BREAKS, False]
    assert options["late_ss"] == [tdc.STEP, "low", None, True]
    lsb = 1 / (18 * (F_HIGH - F_LOW))
    assert figures["records"] == 2 and figures["samples"] == 128
    assert figures["fl_ghz"] == pytest.approx(0.665) and figures["fh_ghz"] == pytest.approx(1.369)
    assert figures["lsb_ps"] == pytest.approx(lsb * 1e12, rel=1e-6)
    assert figures["ring1_lsb_ps"] == pytest.approx(lsb * 1e12, rel=2e-3)
    assert figures["gain_lsb_ps"] == pytest.approx(lsb * 1e12, rel=0.02)
    assert figures["white_error_ps"] == pytest.approx(1.5, rel=0.05)
    assert figures["white_error_lsb"] == pytest.approx(figures["white_error_ps"] / (lsb * 1e12), rel=2e-3)
    assert figures["word_error_lsb"] == pytest.approx(figures["white_error_lsb"], rel=0.02)
    assert figures["first_order_lsb"] < 0.02
    assert 0.6 < figures["ideal_word_error_lsb"] < 0.85
    assert figures["word_slips"] == 0 and figures["flagged_samples"] == 0
    assert figures["slipped_samples"] == 0 and figures["disagree_count"] == 0
    assert figures["stage2_gain_error_pct"] < 0.05 and figures["hold_error_period_rms"] < 5e-4
    assert abs(figures["stage2_period_error_pct"]) < 0.05
    # DCLK1 crosses mid-supply half its 40 ps edge late, and the counter bits step within a 5 ps step
    setup = DCLK1_DELAY + 20e-12
    assert figures["dclk1_setup_ps"] == pytest.approx(setup * 1e12, abs=6)
    assert figures["dclk1_setup_ss_ps"] == pytest.approx(setup * 1e12, abs=6)
    assert figures["dclk1_hold_ps"] == pytest.approx((1 / F_HIGH - setup) * 1e12, abs=6)
    assert figures["dclk1_hold_ss_ps"] == pytest.approx((1 / F_LOW - setup) * 1e12, abs=6)
    # TIN held low at ss: the window ends on the second fL edge, then DCLK2 and the register
    assert 2 / F_LOW < figures["words_after_ref_ns"] * 1e-9 < 2 / F_LOW + 0.5e-9
    assert figures["words_after_ref_tt_ns"] * 1e-9 < 2 / F_HIGH + 0.5e-9
    assert figures["tin1_peak_v"] == pytest.approx(1.8) and figures["tin2_peak_v"] == pytest.approx(1.8)
    assert figures["power_mw"] == pytest.approx(2.5)
    assert figures["cpu_min"] == pytest.approx(3.0)
    assert figures["ideal_shaping_spread_db"] > 0
    assert figures["inband_noise_ps"] > figures["ideal_inband_noise_ps"]
    assert figures["shaping_db_per_decade"] < figures["ideal_shaping_db_per_decade"]


# Two known answers each. The records of an ideal converter are shaped as the ideal model's on the
# same input, and 300 ps of white error swamps the quantization over the slope's band, so that its
# spectrum is flat. Toggle bits inverted where ring 2 holds mid-period are flagged one by one.
@pytest.mark.parametrize("white_s, flip", [(0.0, False), (300e-12, True)])
def test_bench_prints_the_shaping_and_the_flags_of_its_records(corner, monkeypatch, capsys, white_s, flip):
    monkeypatch.setattr(tdc, "SAMPLES", 128)
    monkeypatch.setattr(tdc, "SWEEP_SAMPLES", 8)
    monkeypatch.setattr(tdc, "WARMUP", 4)
    monkeypatch.setattr(tdc, "IDEAL_SEED_SETS", 1)
    flipped = []
    mocked_runs(monkeypatch, white_s, flips=(range(6, 126), flipped) if flip else None)
    assert tdc.main([]) == 0
    figures = printed(capsys.readouterr().out)
    if white_s:
        assert abs(figures["shaping_db_per_decade"]) < 3
    else:
        ideal, _ = tdc.ideal_shaping(F_LOW, F_HIGH, tdc.SEEDS, count=128)
        assert ideal > 25
        assert figures["shaping_db_per_decade"] == pytest.approx(ideal, abs=3)
    assert len(flipped) > 20 if flip else not flipped
    assert figures["flagged_samples"] == len(flipped)
    assert figures["slipped_samples"] == 0 and figures["disagree_count"] == 0


def test_bench_fails_on_a_record_whose_rings_stop(corner, monkeypatch):
    monkeypatch.setattr(tdc, "SAMPLES", 64)
    monkeypatch.setattr(tdc, "SWEEP_SAMPLES", 8)
    monkeypatch.setattr(tdc, "WARMUP", 4)
    mocked_runs(monkeypatch, 0.0)
    run = tdc.converter_run

    def stopped(settings, name, tin, **options):
        table, power = run(settings, name, tin, **options)
        for k in range(9):
            table[f"ring2_{k}"] = np.full_like(table["time"], table[f"ring2_{k}"][0])
        return table, power
    monkeypatch.setattr(tdc, "converter_run", stopped)
    with pytest.raises(ValueError):
        tdc.main([])


# the fine run's white error is 2 ps, so these put the bench step 0.2, 0.4 and -0.34 ps from it
@pytest.mark.parametrize("scale, status", [(1.0, 0), (1.1, 0), (1.2, 1), (0.83, 1)])
def test_step_check_compares_the_white_error_at_both_steps(corner, monkeypatch, capsys, scale, status):
    monkeypatch.setattr(tdc, "WARMUP", 4)
    seen = mocked_runs(monkeypatch, lambda step: 2e-12 * (scale if step == tdc.STEP else 1.0))
    assert tdc.main(["--step-check"]) == status
    figures = printed(capsys.readouterr().out)
    assert seen == [("step_25ps", tdc.STEP, None, tdc.BREAKS, False), ("step_10ps", tdc.FINE_STEP, None, None, False)]
    assert figures["step_samples"] == tdc.STEP_SAMPLES
    assert figures["fine_white_error_ps"] == pytest.approx(2.0, rel=0.05)
    assert figures["white_error_ps"] == pytest.approx(scale * figures["fine_white_error_ps"], rel=0.01)
    assert figures["white_error_difference_ps"] == pytest.approx(
        figures["white_error_ps"] - figures["fine_white_error_ps"], abs=1e-5)
    assert figures["white_error_paired_ps"] == pytest.approx(abs(scale - 1) * figures["fine_white_error_ps"], abs=0.01)
    assert figures["cpu_min"] == pytest.approx(3.0)


# Independent white errors at the two steps: the paired rms is about 1.4 times either one, yet the
# white error referred to TIN differs only by the rms that each run was given. Seeds 1 and 39 both
# read 1.99 ps over the 32 samples for 2 ps given.
@pytest.mark.parametrize("bench_ps, fine_ps, status", [(2.0, 2.0, 0), (2.1, 2.0, 0), (2.0, 2.1, 0),
                                                       (2.6, 2.0, 1), (2.0, 2.6, 1)])
def test_step_check_judges_the_white_error_and_not_the_paired_rms(corner, monkeypatch, capsys, bench_ps, fine_ps,
                                                                   status):
    monkeypatch.setattr(tdc, "WARMUP", 4)
    mocked_runs(monkeypatch, lambda step: 1e-12 * (bench_ps if step == tdc.STEP else fine_ps),
                seed=lambda step: 1 if step == tdc.STEP else 39)
    assert tdc.main(["--step-check"]) == status
    figures = printed(capsys.readouterr().out)
    assert figures["white_error_ps"] == pytest.approx(bench_ps, rel=0.02)
    assert figures["fine_white_error_ps"] == pytest.approx(fine_ps, rel=0.02)
    assert figures["white_error_paired_ps"] > max(bench_ps, fine_ps) + 0.3


def test_step_check_fails_on_a_fine_run_whose_ring_stops(corner, monkeypatch):
    monkeypatch.setattr(tdc, "WARMUP", 4)
    mocked_runs(monkeypatch, 2e-12)
    run = tdc.converter_run

    def stopped(settings, name, tin, **options):
        table, power = run(settings, name, tin, **options)
        if options["step"] == tdc.FINE_STEP:
            for k in range(9):
                table[f"ring2_{k}"] = np.full_like(table["time"], table[f"ring2_{k}"][0])
        return table, power
    monkeypatch.setattr(tdc, "converter_run", stopped)
    with pytest.raises(ValueError):
        tdc.main(["--step-check"])


def test_bench_refuses_unknown_arguments(corner):
    with pytest.raises(ValueError, match="usage"):
        tdc.main(["--steps"])


@pytest.mark.parametrize("ratio", [1.012, 0.994])
def test_mismatch_bench_prints_the_gain_error_of_a_synthetic_record(corner, monkeypatch, capsys, ratio):
    # ring 2 restarts slowly, as the circuit's does, and its periods count only after it
    def converter_run(settings, name, tin, period=tdc.PERIOD, force=None, **options):
        assert force == "high" and period == tdc_match.PERIOD and options["breaks"] is None
        return converter_table(tin, period, settings["vdd"], force=force, ratio=ratio, restart_s=250e-12), 2e-3
    monkeypatch.setattr(tdc, "converter_run", converter_run)
    assert tdc_match.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["stage2_gain_signed_pct"] == pytest.approx((ratio - 1) * 100, abs=0.03)
    assert figures["stage2_gain_error_pct"] == pytest.approx(abs(ratio - 1) * 100, abs=0.03)
    assert figures["windows"] == tdc_match.WINDOWS + 1
    assert figures["cpu_min"] == pytest.approx(3.0)


# WORD-ERROR CASE
def bench_log(white_ps, first_lsb, slips, samples=512, word_lsb=0.4, ideal_lsb=1.2, lsb_ps=78.5):
    return "\n".join([
        "tdc tt: shaping_db_per_decade=26.5, records=2",
        f"samples = {samples}", "stage2_gain_error_pct = 0.25", f"word_error_lsb = {word_lsb}",
        f"ideal_word_error_lsb = {ideal_lsb}", f"white_error_ps = {white_ps}", "white_error_lsb = 0.02",
        f"first_order_lsb = {first_lsb}", f"word_slips = {slips}", f"lsb_ps = {lsb_ps}", "cpu_min = 40"])


@pytest.mark.parametrize("white_ps, first_lsb, slips", [(1.88, 0.128, 12), (3.5, 0.06, 3)])
def test_word_error_case_takes_the_printed_figures(white_ps, first_lsb, slips):
    case = tdc.word_error_case(bench_log(white_ps, first_lsb, slips), "converter bench at tt")
    assert case["white_error_ps"] == white_ps
    assert case["first_order_lsb"] == first_lsb
    assert case["slips"] == slips and isinstance(case["slips"], int)
    assert case["samples"] == 512
    assert case["word_error_lsb"] == 0.4 and case["ideal_lsb"] == 1.2 and case["lsb_ps"] == 78.5
    assert case["run"] == "converter bench at tt"
    terms = word_error_terms(case)
    assert terms["white_s"] == pytest.approx(white_ps * 1e-12)
    assert terms["slip_rate"] == pytest.approx(slips / 512)


def test_word_error_case_writes_what_the_model_reads(tmp_path, capsys):
    log = tmp_path / "command.log"
    log.write_text(bench_log(1.9, 0.12, 10))
    assert tdc.main(["--word-error-case", str(log), "a run"]) == 0
    case = json.loads(capsys.readouterr().out)
    assert case["slips"] == 10 and case["white_error_ps"] == 1.9


@pytest.mark.parametrize("log", [
    bench_log(1.9, 0.12, 10).replace("word_slips = 10", ""),
    bench_log(1.9, 0.12, 10).replace("white_error_ps = 1.9", "white_error_ps = nan"),
    bench_log(1.9, 0.12, 10).replace("first_order_lsb = 0.12", "first_order_lsb = garbled"),
    bench_log(1.9, 0.12, 10.5),
    bench_log(1.9, 0.12, 10, samples=0),
    bench_log(-1.9, 0.12, 10),
    "",
])
def test_word_error_case_refuses_a_missing_or_garbled_figure(log):
    with pytest.raises(ValueError):
        tdc.word_error_case(log, "a run")


def test_word_error_case_must_name_its_run():
    with pytest.raises(ValueError):
        tdc.word_error_case(bench_log(1.9, 0.12, 10), " ")
