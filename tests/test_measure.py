import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.measure import (agreement_pct, crossings, cycle_delays, cycle_jitter, edge_frequency, edges,
                           fine_sign, frequency, period_jitter, phase_errors, pulse_offset, rms, settled_rms,
                           settling_time, supply_power, values_before, word_lock_point, worst)
from model.ngspice import BACKGROUND_NICE, SimulationError, read_wrdata, usage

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
    assert settling_time(time, error, 10e-12) * 1e12 == pytest.approx(expected * 1e12)
    assert settling_time(time, -error, 10e-12) * 1e12 == pytest.approx(expected * 1e12)


def test_settling_time_counts_the_last_excursion():
    time = np.arange(6) * T
    assert settling_time(time, [5, 0, 0, 3, 0, 0], 1) * 1e12 == pytest.approx(4 * T * 1e12)
    assert settling_time(time, [0, 0, 0, -3, 0, 0], 1) * 1e12 == pytest.approx(4 * T * 1e12)
    assert settling_time(time, [0, 0, 0, 0, 0, 0], 1) * 1e12 == pytest.approx(0.0)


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
    assert period_jitter(edge_times) * 1e12 == pytest.approx(2.0, rel=1e-6)
    assert cycle_jitter(edge_times) * 1e12 == pytest.approx(4.0, rel=1e-6)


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


# LOOP RECORDS

def test_cycle_delays_pair_each_ref_edge_with_the_div_edge_inside_its_cycle():
    ref = np.arange(5) * T
    div = ref + LOCK + np.array([100e-12, -30e-12, 0.0, 7e-12, -2e-12])
    assert cycle_delays(ref, div) == pytest.approx(LOCK + np.array([100e-12, -30e-12, 0.0, 7e-12, -2e-12]),
                                                   abs=1e-18)


def test_cycle_delays_keep_the_sign_when_ref_and_div_swap():
    # DIV 0.2 ns ahead of REF belongs to the cycle before, 9.8 ns after its REF edge
    ref = np.arange(4) * T
    late = cycle_delays(ref, ref + 0.2e-9)
    early = cycle_delays(ref, ref[1:] - 0.2e-9)
    assert late == pytest.approx([0.2e-9] * 4, abs=1e-18)
    assert early[:3] == pytest.approx([9.8e-9] * 3, abs=1e-18) and np.isnan(early[3])


def test_cycle_delays_skip_div_before_the_first_ref_and_mark_missing_edges():
    ref = np.array([1.0, 2.0, 3.0, 4.0]) * T
    div = np.array([0.5 * T, 1.5 * T, 3.5 * T, 3.6 * T])
    delays = cycle_delays(ref, div)
    assert delays[0] * 1e12 == pytest.approx(0.5 * T * 1e12)
    assert np.isnan(delays[1])
    assert delays[2] * 1e12 == pytest.approx(0.5 * T * 1e12)
    assert np.isnan(delays[3])


@pytest.mark.parametrize("ref, div", [([0.0], [5e-9]), ([0.0, T], [np.nan]), ([T, 0.0], [5e-9]),
                                      ([0.0, T], [6e-9, 5e-9]), (None, [5e-9]), ([0.0, T], "x")])
def test_cycle_delays_reject_garbled_edges(ref, div):
    with pytest.raises(ValueError):
        cycle_delays(ref, div)


def test_values_before_take_the_point_ahead_of_each_instant():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([10.0, 11.0, 12.0, 13.0])
    assert list(values_before(time, values, [1.0, 2.5, 3.0])) == [10.0, 12.0, 12.0]
    with pytest.raises(ValueError):
        values_before(time, values, [0.0])
    with pytest.raises(ValueError):
        values_before(time, values, [3.5])
    with pytest.raises(ValueError):
        values_before(time, values[:3], [1.0])


LSB_S = 80e-12


def word_record(lock, errors, set_code=189.0, lag=2):
    """Delays around a lock point, and the words that read them lag cycles later."""
    errors = np.asarray(errors, dtype=float)
    delays = lock + errors
    words = np.full(errors.size, np.nan)
    words[lag:] = set_code + errors[:errors.size - lag] / LSB_S
    return delays, words


def test_word_lock_point_recovers_the_delay_of_the_set_code():
    errors = np.array([300, -200, 120, -40, 80, 0, -60, 20, 10, -5, 30, -25]) * 1e-12
    delays, words = word_record(5.1e-9, errors)
    assert word_lock_point(delays, words, 189.0, LSB_S, count=8) == pytest.approx(5.1e-9, abs=1e-16)


def test_word_lock_point_needs_the_right_lag_and_sign():
    # a ramp of 25 ps a cycle: one cycle of lag off moves the result by 25 ps
    errors = np.arange(12) * 25e-12 - 150e-12
    delays, words = word_record(5.1e-9, errors)
    assert abs(word_lock_point(delays, words, 189.0, LSB_S, lag=1, count=8) - 5.1e-9) > 20e-12
    flipped = 2 * 189.0 - words
    assert abs(word_lock_point(delays, flipped, 189.0, LSB_S, count=8) - 5.1e-9) > 20e-12


def test_word_lock_point_skips_missing_cycles_and_raises_when_too_few():
    errors = np.array([300, -200, 120, -40, 80, 0, -60, 20, 10, -5]) * 1e-12
    delays, words = word_record(5.1e-9, errors)
    delays[4] = np.nan
    assert word_lock_point(delays, words, 189.0, LSB_S, count=6) == pytest.approx(5.1e-9, abs=1e-16)
    with pytest.raises(ValueError):
        word_lock_point(delays, words, 189.0, LSB_S, count=8)
    with pytest.raises(ValueError):
        word_lock_point(delays, words[:-1], 189.0, LSB_S, count=4)
    with pytest.raises(ValueError):
        word_lock_point(delays, words, 189.0, 0.0, count=4)


def test_settled_rms_of_the_last_cycles():
    errors = np.concatenate([[500e-12] * 10, np.where(np.arange(16) % 2, 3e-12, -3e-12)])
    assert settled_rms(errors) * 1e12 == pytest.approx(3.0)
    assert settled_rms(2 * errors) * 1e12 == pytest.approx(6.0)
    missing = errors.copy()
    missing[-3] = np.nan
    with pytest.raises(ValueError):
        settled_rms(missing)
    with pytest.raises(ValueError):
        settled_rms(errors[-15:])


def test_fine_sign():
    assert fine_sign(3.21e9, 3.19e9) == 1
    assert fine_sign(3.19e9, 3.21e9) == -1
    for bad in [(3.2e9, 3.2e9), (np.nan, 3.2e9), (0.0, 3.2e9), (3.2e9, None)]:
        with pytest.raises(ValueError):
            fine_sign(*bad)


def test_agreement_is_the_largest_difference_over_the_step():
    step = 100e-12
    measured = step * 0.7 ** np.arange(20)
    model = measured.copy()
    model[5] += 12e-12
    model[9] -= 15e-12
    assert agreement_pct(model, measured, step) == pytest.approx(15.0)
    assert agreement_pct(measured, model, -step) == pytest.approx(15.0)
    assert agreement_pct(model, measured, 2 * step) == pytest.approx(7.5)
    for bad in [(model[:-1], measured, step), (model, measured, 0.0), (model, measured, np.nan),
                (np.append(model[:-1], np.nan), measured, step)]:
        with pytest.raises(ValueError):
            agreement_pct(*bad)


def test_edge_frequency_of_a_divided_clock():
    div = np.arange(5) * 10e-9 + 3e-9
    assert edge_frequency(div, ratio=32) == pytest.approx(3.2e9)
    assert edge_frequency(div) == pytest.approx(100e6)
    with pytest.raises(ValueError):
        edge_frequency(div[:1])
    with pytest.raises(ValueError):
        edge_frequency(div[::-1])


def test_supply_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    drawn = np.full(time.size, -10e-3)
    assert supply_power(time, 1.8, drawn, 0.0, 100e-9) == pytest.approx(18e-3)
    assert supply_power(time, 1.8, -drawn, 0.0, 100e-9) == pytest.approx(-18e-3)

    # a triangle from 0 to 20 mA over each 10 ns averages 10 mA
    triangle = -20e-3 * (1 - np.abs((time % 10e-9) / 5e-9 - 1))
    assert supply_power(time, 1.8, triangle, 20e-9, 60e-9) == pytest.approx(18e-3, rel=1e-3)
    assert supply_power(time, 0.9, triangle, 20e-9, 60e-9) == pytest.approx(9e-3, rel=1e-3)

    # a window between time points
    step = np.where(time < 50e-9, -10e-3, -30e-3)
    assert supply_power(time, 1.0, step, 25e-9, 75e-9) == pytest.approx(20e-3, rel=1e-2)


def test_supply_power_rejects_bad_windows_and_records():
    time = np.linspace(0, 100e-9, 101)
    current = np.full(time.size, -1e-3)
    for start, stop in [(-1e-9, 50e-9), (50e-9, 101e-9), (60e-9, 50e-9)]:
        with pytest.raises(ValueError):
            supply_power(time, 1.8, current, start, stop)
    with pytest.raises(ValueError):
        supply_power(time, 1.8, current[:-1], 0.0, 50e-9)
    bad = current.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        supply_power(time, 1.8, bad, 0.0, 50e-9)


def test_pulse_offset_is_the_width_less_the_edge_delay():
    ref = np.arange(4) * T
    delays = np.array([np.nan, 5.0e-9, 5.2e-9, 4.9e-9])
    rise = ref + 60e-12
    fall = ref + delays + 100e-12
    fall[0] = 9e-9
    # widths exceed the delays by 40 ps in every paired cycle
    assert pulse_offset(ref, delays, rise, fall, T / 2) == pytest.approx(40e-12, abs=1e-16)
    assert pulse_offset(ref, delays, rise, fall - 80e-12, T / 2) == pytest.approx(-40e-12, abs=1e-16)


def test_pulse_offset_is_the_median_over_the_cycles():
    ref = np.arange(3) * T
    delays = np.array([5.0e-9, 4.0e-9, 4.5e-9])
    rise = ref + 60e-12
    offsets = np.array([90e-12, 10e-12, 20e-12])
    assert pulse_offset(ref, delays, rise, rise + delays + offsets, T / 2) == pytest.approx(20e-12, abs=1e-16)
    assert pulse_offset(ref, delays, rise, rise + delays + offsets[::-1], T / 2) == pytest.approx(20e-12, abs=1e-16)


def test_pulse_offset_raises_without_pairs():
    ref = np.arange(3) * T
    with pytest.raises(ValueError):
        pulse_offset(ref, [np.nan] * 3, ref + 1e-11, ref + 5e-9, T / 2)
    with pytest.raises(ValueError):
        pulse_offset(ref, [5e-9] * 3, ref + 6e-9, ref + 7e-9, T / 2)
    with pytest.raises(ValueError):
        pulse_offset(ref, [5e-9] * 2, ref + 1e-11, ref + 5e-9, T / 2)


RUSAGE = """Total iterations = 2897
Transient iterations = 1272
Transient timepoints = 464
Accepted timepoints = 410
Transient analysis time = 18.713
Transient iterations for the last time point = 0
"""


def test_usage_reads_points_iterations_and_seconds():
    assert usage(RUSAGE) == {"points": 464.0, "iterations": 1272.0, "seconds": 18.713}


@pytest.mark.parametrize("text", ["", RUSAGE.replace("Transient timepoints = 464", "Transient timepoints = many"),
                                  RUSAGE.replace("Transient analysis time", "Analysis time"),
                                  RUSAGE.replace("= 464", "= 0")])
def test_usage_rejects_a_missing_or_garbled_log(text):
    with pytest.raises(SimulationError):
        usage(text)



# BENCH PRIORITY

def test_background_lowers_the_priority_of_the_bench_and_its_simulations():
    script = ("import os, subprocess; from model import ngspice; before = os.nice(0); ngspice.background(); "
              "print(os.nice(0) - before, int(subprocess.check_output(['nice']).decode()) - before)")
    result = subprocess.run([sys.executable, "-c", script], cwd=Path(__file__).resolve().parent.parent,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert [int(word) for word in result.stdout.split()] == [BACKGROUND_NICE, BACKGROUND_NICE]
