from pathlib import Path

import numpy as np
import pytest

from model.measure import (crossings, cycle_jitter, edges, frequency, period_jitter, phase_errors, rms,
                           settling_time, worst)
from model.ngspice import SimulationError, read_wrdata

# CROSSINGS AND FREQUENCY

def ramp_clock(period, count=10, steps=100, rise_fraction=0.1, delay=0.0):
    """Trapezoid clock of 0 to 1.8 V with linear edges, starting low."""
    time = np.linspace(0, count * period, count * steps + 1)
    phase = ((time - delay) / period) % 1.0
    rise = rise_fraction
    level = np.where(phase < rise, phase / rise,
                     np.where(phase < 0.5, 1.0, np.where(phase < 0.5 + rise, 1.0 - (phase - 0.5) / rise, 0.0)))
    return time, 1.8 * level


def test_crossings_of_a_ramp_land_at_the_interpolated_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 0.0, 1.8, 1.8])
    assert crossings(time, signal, 0.9, "rise") == pytest.approx([1.5])
    assert crossings(time, signal, 0.45, "rise") == pytest.approx([1.25])
    assert crossings(time, signal, 0.9, "fall").size == 0


def test_rise_and_fall_are_not_swapped():
    time, signal = ramp_clock(1e-9, count=3, delay=0.1e-9)
    rising = crossings(time, signal, 0.9, "rise")
    falling = crossings(time, signal, 0.9, "fall")
    assert rising[:3] == pytest.approx([0.15e-9, 1.15e-9, 2.15e-9], abs=1e-15)
    assert falling[:2] == pytest.approx([0.65e-9, 1.65e-9], abs=1e-15)
    assert crossings(time, signal, 0.9, "both").size == rising.size + falling.size


def test_frequency_of_a_clock():
    time, signal = ramp_clock(1 / 3.2e9, count=40)
    assert frequency(time, signal, 0.9) == pytest.approx(3.2e9, rel=1e-9)
    assert frequency(time, signal, 0.9, skip=5) == pytest.approx(3.2e9, rel=1e-9)


@pytest.mark.parametrize("time, signal", [([], []), ([0.0], [1.0]), ([0, 1, 2], [0, 1]),
                                          ([0, 1, 2], [0, np.nan, 1])])
def test_crossings_reject_missing_or_garbled_waveforms(time, signal):
    with pytest.raises(ValueError):
        crossings(time, signal, 0.9)


def test_frequency_and_edges_need_edges():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        frequency(time, np.zeros_like(time), 0.9)
    with pytest.raises(ValueError):
        edges(time, np.zeros_like(time), 0.9, "rise")
    with pytest.raises(ValueError):
        edges(time, np.zeros_like(time), 0.9, "sideways")
    with pytest.raises(ValueError):
        crossings(time, np.zeros_like(time), 0.9, "sideways")


def test_edges_returns_one_kind():
    time, signal = ramp_clock(2e-9, count=4)
    assert edges(time, signal, 0.9, "rise") == pytest.approx([0.1e-9, 2.1e-9, 4.1e-9, 6.1e-9], abs=1e-15)
    assert edges(time, signal, 0.9, "fall") == pytest.approx([1.1e-9, 3.1e-9, 5.1e-9, 7.1e-9], abs=1e-15)


# PHASE ERRORS

T = 10e-9
LOCK = 5e-9


def test_phase_error_is_div_minus_ref_minus_lock_point():
    ref = np.arange(6) * T
    offsets = np.array([120e-12, -40e-12, 10e-12, 0.0, -3e-12, 1e-12])
    div = ref + LOCK + offsets
    assert phase_errors(ref, div, LOCK) == pytest.approx(offsets, abs=1e-18)


def test_late_div_gives_a_positive_error():
    errors = phase_errors([0.0, T], [LOCK + 20e-12, T + LOCK - 30e-12], LOCK)
    assert errors[0] > 0 and errors[1] < 0


def test_div_before_the_first_ref_is_skipped():
    ref = np.array([1.0, 2.0, 3.0]) * T
    div = np.array([0.6 * T, 1.5 * T + 7e-12, 2.5 * T - 9e-12, 3.5 * T])
    assert phase_errors(ref, div, LOCK) == pytest.approx([7e-12, -9e-12, 0.0], abs=1e-18)


def test_div_pairs_with_the_ref_edge_before_it():
    # A DIV edge that is 6 ns late belongs to the REF edge before it, not the next one
    errors = phase_errors([0.0, T, 2 * T], [T + 1e-9 + LOCK], LOCK)
    assert errors == pytest.approx([1e-9], abs=1e-18)


def test_phase_errors_raise_on_too_few_or_garbled_edges():
    with pytest.raises(ValueError):
        phase_errors([T], [0.5 * T], LOCK)
    with pytest.raises(ValueError):
        phase_errors([], [0.5 * T], LOCK)
    with pytest.raises(ValueError):
        phase_errors([0.0, T], [], LOCK)
    with pytest.raises(ValueError):
        phase_errors([T, 0.0], [1.5 * T], LOCK)
    with pytest.raises(ValueError):
        phase_errors([0.0, T], [0.5 * T, np.nan], LOCK)
    with pytest.raises(ValueError):
        phase_errors([0.0, T], [0.5 * T, 1.5 * T], LOCK, minimum=3)
    with pytest.raises(ValueError):
        phase_errors(None, [0.5 * T], LOCK)


# RMS AND WORST

def test_rms_of_known_values():
    assert rms([3.0, -4.0]) == pytest.approx(np.sqrt(12.5))
    assert rms(2 * np.sin(2 * np.pi * np.arange(1000) / 100)) == pytest.approx(np.sqrt(2), rel=1e-9)


@pytest.mark.parametrize("values, expected", [([1.0, -5.0, 3.0], -5.0), ([-5.0, 1.0, 6.0], 6.0),
                                              ([6.0, -5.0], 6.0), ([-7.0, 6.5], -7.0),
                                              ([2.0, -3.0], -3.0), ([-3.0, 2.0], -3.0)])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("bad", [None, [], [1.0, np.inf], [[1.0, 2.0]], ["x"]])
def test_rms_and_worst_reject_missing_or_garbled_values(bad):
    with pytest.raises(ValueError):
        rms(bad)
    with pytest.raises(ValueError):
        worst(bad)


# SETTLING AND JITTER

def test_settling_time_of_a_decaying_error():
    time = np.arange(60) * T
    error = 100e-12 * 0.8 ** np.arange(60) * np.cos(np.pi * np.arange(60))
    expected = time[int(np.ceil(np.log(0.1) / np.log(0.8)))]
    assert settling_time(time, error, 10e-12) == pytest.approx(expected)
    assert settling_time(time, -error, 10e-12) == pytest.approx(expected)


def test_settling_time_counts_the_last_excursion():
    time = np.arange(6) * T
    assert settling_time(time, [5, 0, 0, 3, 0, 0], 1) == pytest.approx(4 * T)
    assert settling_time(time, [0, 0, 0, -3, 0, 0], 1) == pytest.approx(4 * T)
    assert settling_time(time, [0, 0, 0, 0, 0, 0], 1) == pytest.approx(0.0)


def test_settling_time_raises_when_unsettled_or_garbled():
    time = np.arange(4) * T
    with pytest.raises(ValueError):
        settling_time(time, [0, 0, 0, 2], 1)
    with pytest.raises(ValueError):
        settling_time(time, [0, 0, 0], 1)
    with pytest.raises(ValueError):
        settling_time(time, [0, 0, 0, 0], 0)
    with pytest.raises(ValueError):
        settling_time(time[::-1], [0, 0, 0, 0], 1)


def test_period_and_cycle_jitter_of_alternating_periods():
    # Periods alternate T + d and T - d
    d = 2e-12
    periods = np.where(np.arange(100) % 2, T - d, T + d)
    edge_times = np.concatenate([[0.0], np.cumsum(periods)])
    assert period_jitter(edge_times) == pytest.approx(d, rel=1e-6)
    assert cycle_jitter(edge_times) == pytest.approx(2 * d, rel=1e-6)


def test_jitter_of_a_clean_clock_is_zero_and_short_input_raises():
    assert period_jitter(np.arange(10) * T) == pytest.approx(0, abs=1e-20)
    with pytest.raises(ValueError):
        period_jitter([0.0, T])
    with pytest.raises(ValueError):
        cycle_jitter([0.0, T])
    with pytest.raises(ValueError):
        period_jitter([0.0, T, T])


# WAVEFORM FILES

CASES = Path(__file__).parent / "cases"


def test_phase_errors_from_a_written_waveform():
    table = read_wrdata(CASES / "ref_div_edges.txt", ["ref", "div"])
    ref = edges(table["time"], table["ref"], 0.9, "rise")
    div = edges(table["time"], table["div"], 0.9, "rise")
    assert ref == pytest.approx([0.02e-9, 10.02e-9], abs=1e-16)
    assert phase_errors(ref, div, LOCK) == pytest.approx([100e-12, -20e-12], abs=1e-16)


def test_garbled_or_missing_waveform_file_raises():
    with pytest.raises(ValueError):
        read_wrdata(CASES / "ref_div_edges_garbled.txt", ["ref", "div"])
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "no_such_waveform.txt", ["ref", "div"])
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "ref_div_edges.txt", ["ref"])
