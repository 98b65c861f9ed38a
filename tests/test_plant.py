import json
from pathlib import Path

import numpy as np
import pytest

from model import dcf
from model.plant import (Converter, Divider, Oscillator, Plant, band_frequencies, build, forced_counts,
                         read_case)

CASES = Path(__file__).parent / "cases"
T = 10e-9
F_LOW, F_HIGH = 0.7e9, 1.4e9
DCO_S = 1 / 3.2e9
BANDS = 3.2e9 + 10e6 * (16 - np.arange(32))   # band 16 at 3.2 GHz with no unit on
STEP = 300e3
HELD = dict(coarse=16, fine=0, dco_en=1, tdc_en=1, force_hi=0, force_lo=0, div_hold=1, div_trim=0)
RUNNING = dict(HELD, div_hold=0)


def plant(start_delay_s=0.0, release_delay_s=0.4e-9, output_delay_s=0.1e-9, start_phase=0.0, **oscillator):
    return Plant(Converter(F_LOW, F_HIGH), Oscillator(BANDS, STEP, start_delay_s, **oscillator),
                 Divider(release_delay_s, output_delay_s), start_phase=start_phase)


def run(device, cycles, **outputs):
    records = []
    for _ in range(cycles):
        device.step(**{**RUNNING, **outputs})
        records.append(device.last)
    return records


def div_times(records):
    """DIV edges in absolute time."""
    return np.array([r["cycle"] * T + r["div_s"] for r in records if np.isfinite(r["div_s"])])


# OSCILLATOR

def test_bands_span_the_range_with_the_step_ratio():
    # 1/f^2 steps by ratio * 64 units from band to band, and 64 units take the last band to fmin
    bands = band_frequencies(3.34764e9, 3.03158e9, 0.517414)
    unit = (3.03158e9 ** -2 - bands[31] ** -2) / 64
    assert bands[0] == pytest.approx(3.34764e9, rel=1e-12)
    assert np.diff(bands ** -2) == pytest.approx(np.full(31, 0.517414 * 64 * unit), rel=1e-9)
    with pytest.raises(ValueError):
        band_frequencies(3.0e9, 3.3e9, 0.5)


def test_bands_of_the_tt_case_put_3g2_where_the_model_bench_found_it():
    parameters = read_case(CASES / "logic_tt.json")
    oscillator = Oscillator(parameters["bands_hz"], parameters["fine_step_hz"], 0.0)
    codes = np.array([oscillator.zero_error_code(band) for band in range(32)])
    band = int(np.argmin(np.abs(codes - 32)))
    assert band == 13
    assert codes[band] == pytest.approx(38.2, abs=1.0)


def test_frequency_falls_by_the_step_per_unit_and_the_gain_pivots():
    oscillator = Oscillator(BANDS, STEP, 0.0, offset_hz=1e6)
    assert oscillator.frequency(16, 10) == pytest.approx(3.2e9 + 1e6 - 10 * STEP)
    oscillator.gain, oscillator.pivot_units = 1.17, 30
    assert oscillator.frequency(16, 30) == pytest.approx(3.2e9 + 1e6 - 30 * STEP)
    assert oscillator.frequency(16, 31) - oscillator.frequency(16, 30) == pytest.approx(-1.17 * STEP)
    assert oscillator.zero_error_code(16) == pytest.approx(30 + (1e6 / STEP - 30) / 1.17)


@pytest.mark.parametrize("offset_hz", [1e6, -2e6, 80e3])
def test_a_frequency_error_gives_the_drift_it_must(offset_hz):
    device = plant(offset_hz=offset_hz)
    times = div_times(run(device, 40))
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, 32 / (3.2e9 + offset_hz)), rel=1e-9, abs=1e-16)
    drift = np.diff(times - T * np.arange(times.size))
    assert drift[-1] == pytest.approx(-T * offset_hz / (3.2e9 + offset_hz), abs=1e-16)


def test_a_drift_in_hz_a_cycle_ramps_the_frequency():
    device = plant(drift_hz=1e3)
    records = run(device, 50)
    frequencies = np.array([r["frequency_hz"] for r in records])
    assert np.diff(frequencies) == pytest.approx(np.full(49, 1e3), rel=1e-6)


def test_start_up_delay_and_start_phase_place_the_first_dco_edges():
    # Running from 7 ns at phase 0.25: edges at 7 ns + (k - 0.25) DCO periods
    device = plant(start_delay_s=7e-9, release_delay_s=0.0, output_delay_s=0.0, start_phase=0.25)
    records = run(device, 6)
    first = 7e-9 + (1 - 0.25) * DCO_S + 32 * DCO_S
    assert div_times(records)[0] == pytest.approx(first, abs=1e-15)


# DIVIDER

def test_release_is_retimed_to_the_next_dco_edge_with_both_delays():
    # Release at 0.4 ns meets DCO edge 2 (0.625 ns); edge 34 is at 10.625 ns, DIV 0.1 ns later
    records = run(plant(), 4)
    assert div_times(records)[0] == pytest.approx(10.725e-9, abs=1e-15)
    assert np.isnan(records[0]["div_s"]) and records[1]["div_s"] == pytest.approx(0.725e-9, abs=1e-15)


@pytest.mark.parametrize("count", [1, 5, 17, 31])
def test_a_preset_count_moves_the_first_div_edge_by_whole_dco_cycles(count):
    reference = plant()
    reference.step(**HELD)
    base = div_times(run(reference, 4))[0]
    device = plant()
    device.step(**dict(HELD, div_trim=count))
    assert div_times(run(device, 4, div_trim=0))[0] == pytest.approx(base - count * DCO_S, abs=1e-15)


def test_no_div_edge_while_held_or_with_the_oscillator_off():
    device = plant()
    held = run(device, 5, div_hold=1)
    off = run(plant(), 5, dco_en=0)
    assert all(np.isnan(r["div_s"]) and r["tin_s"] == T for r in held + off)


def test_release_waits_for_the_oscillator_to_start():
    device = plant(start_delay_s=25e-9, release_delay_s=0.0, output_delay_s=0.0)
    times = div_times(run(device, 8))
    assert times[0] == pytest.approx(25e-9 + 33 * DCO_S, abs=1e-15)


# TIN

def test_tin_is_the_time_to_the_first_div_edge_and_wraps():
    # 1 MHz fast: DIV comes 3.12 ps earlier each cycle and crosses REF about cycle 235
    device = plant(offset_hz=1e6)
    records = run(device, 400)
    tin = np.array([r["tin_s"] for r in records[2:]])
    assert np.all((tin > 0) & (tin <= T))
    wrap = int(np.argmax(np.diff(tin) > T / 2))
    assert tin[wrap] < 3.2e-12 and tin[wrap + 1] > T - 6.4e-12
    assert np.sum(np.diff(tin) > T / 2) == 1


def test_tin_stays_high_through_a_cycle_without_a_div_edge():
    # 1 MHz slow: DIV moves later, and the cycle whose edge slips past the next REF has none
    device = plant(offset_hz=-1e6)
    device.step(**dict(HELD, div_trim=5))
    records = run(device, 400)
    empty = [r for r in records[2:] if np.isnan(r["div_s"])]
    assert len(empty) == 1 and empty[0]["tin_s"] == T


def test_a_phase_shift_moves_every_later_div_edge():
    device = plant()
    base = div_times(run(device, 5))
    device.shift_phase(300e-12)
    later = div_times(run(device, 5))
    assert later[0] - (base[-1] + 32 * DCO_S) == pytest.approx(300e-12, abs=1e-15)


# CONVERTER

@pytest.mark.parametrize("force, expected", [("force_lo", F_LOW), ("force_hi", F_HIGH)])
def test_forced_tin_gives_nl_and_nh_words_whatever_div_does(force, expected):
    device = plant(offset_hz=3e6)
    words = [device.step(**dict(RUNNING, **{force: 1})) for _ in range(258)]
    dout = dcf.dout(*np.array(words).T)
    assert np.mean(dout) == pytest.approx(18 * expected * T, abs=0.05)
    assert forced_counts(F_LOW, F_HIGH) == pytest.approx((126.0, 252.0))


def test_words_follow_tin_in_lock():
    # DIV at 3.2 GHz lands at the same point every cycle, so DOUT is its TIN in codes
    device = plant()
    words, tins = [], []
    for _ in range(200):
        words.append(device.step(**RUNNING))
        tins.append(device.last["tin_s"])
    dout = dcf.dout(*np.array(words[20:]).T)
    assert np.mean(dout) == pytest.approx(18 * (F_LOW * T + (F_HIGH - F_LOW) * tins[-1]), abs=0.05)


def test_both_forces_at_once_are_refused():
    with pytest.raises(ValueError):
        plant().step(**dict(RUNNING, force_hi=1, force_lo=1))


def test_stopped_converter_gives_cleared_words():
    device = plant()
    assert device.step(**dict(RUNNING, tdc_en=0)) == (0, 0, 0, 0)


def test_ring_drift_moves_nl_and_nh():
    device = Plant(Converter(F_LOW, F_HIGH), Oscillator(BANDS, STEP, 0.0), Divider(0.0, 0.0), ring_drift=1e-4)
    for _ in range(100):
        device.step(**dict(RUNNING, force_lo=1))
    assert device.converter.f_low == pytest.approx(F_LOW * 1.0001 ** 100)
    assert device.converter.f_high == pytest.approx(F_HIGH * 1.0001 ** 100)


def test_converter_error_comes_from_the_seeded_generator():
    parameters = read_case(CASES / "logic_tt.json")

    def words(seed):
        device = build(parameters, np.random.default_rng(seed))
        return [device.step(**RUNNING) for _ in range(60)]

    assert words(3) == words(3) and words(3) != words(4)
    with pytest.raises(ValueError):
        build(parameters, None)


# PARAMETER SETS

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_each_case_names_its_run_and_reads(corner):
    case = json.loads((CASES / f"logic_{corner}.json").read_text())
    assert "8a8d938" in case["run"] and case["corner"] == corner
    parameters = read_case(CASES / f"logic_{corner}.json")
    assert parameters["bands_hz"].shape == (32,)
    assert 0.2e-9 - 1e-18 <= parameters["release_delay_s"] <= 0.64e-9 + 1e-18


def test_garbled_or_missing_parameters_fail(tmp_path):
    case = json.loads((CASES / "logic_tt.json").read_text())
    del case["divider"]["output_ps"]
    (tmp_path / "missing.json").write_text(json.dumps(case))
    with pytest.raises(ValueError):
        read_case(tmp_path / "missing.json")
    case = json.loads((CASES / "logic_tt.json").read_text())
    case["converter"]["fl_ghz"] = "nan"
    (tmp_path / "nan.json").write_text(json.dumps(case))
    with pytest.raises(ValueError):
        read_case(tmp_path / "nan.json")
    (tmp_path / "garbled.json").write_text("{ corner")
    with pytest.raises(ValueError):
        read_case(tmp_path / "garbled.json")
