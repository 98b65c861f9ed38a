import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias as bias_bench  # noqa: E402
import dco as dco_bench  # noqa: E402

# DCO FIGURES


def tuning(top, span, swing=1.2, power=7e-3):
    """Results of a sweep whose bands start at top and each span span Hz."""
    results = {}
    for band, (f_top, f_span) in enumerate(zip(top, span)):
        results[(band, 0)] = {"frequency": f_top, "swing": swing, "power": power}
        results[(band, dco_bench.UNITS)] = {"frequency": f_top - f_span, "swing": swing, "power": power}
    return results


def even_bands(step=10e6, span=20e6):
    top = 3.36e9 - step * np.arange(dco_bench.BANDS)
    return top, np.full(dco_bench.BANDS, span)


def test_even_bands_give_known_figures():
    top, span = even_bands()
    result = dco_bench.figures(tuning(top, span))
    assert result["fmax_ghz"] == pytest.approx(3.36)
    assert result["fmin_ghz"] == pytest.approx((3.36e9 - 31 * 10e6 - 20e6) / 1e9)
    assert result["overlap_pct"] == pytest.approx(50)
    assert result["coarse_step_ratio"] == pytest.approx(0.5)
    assert result["fine_step_khz"] == pytest.approx(20e6 / 64 / 1e3)


def test_fine_step_comes_from_the_band_nearest_3g2():
    top, span = even_bands()
    span = span.copy()
    nearest = int(np.argmin(np.abs(top - span / 2 - 3.2e9)))
    span[nearest] = 19.2e6
    result = dco_bench.figures(tuning(top, span))
    assert result["band_3g2"] == nearest
    assert result["fine_step_khz"] == pytest.approx(300)


@pytest.mark.parametrize("gap", [3, 27])
def test_overlap_is_the_worst_pair_wherever_it_lies(gap):
    top, span = even_bands()
    top = top.copy()
    top[gap + 1:] -= 6e6       # one step of 16 MHz, 20 % overlap
    result = dco_bench.figures(tuning(top, span))
    assert result["overlap_pct"] == pytest.approx(20)


def test_a_gap_between_bands_gives_negative_overlap():
    top, span = even_bands(step=25e6)
    assert dco_bench.figures(tuning(top, span))["overlap_pct"] == pytest.approx(-25)


def test_swapped_fine_direction_fails():
    top, span = even_bands()
    with pytest.raises(Exception):
        dco_bench.figures(tuning(top, -span))


def test_missing_point_fails():
    top, span = even_bands()
    results = tuning(top, span)
    del results[(7, dco_bench.UNITS)]
    with pytest.raises(KeyError):
        dco_bench.figures(results)


def test_codes_out_of_range_are_refused():
    for coarse, units in ((32, 0), (-1, 0), (0, 65)):
        with pytest.raises(ValueError):
            dco_bench.simulate({}, "/nonexistent", coarse, units, "x")


def test_band_table_round_trip(tmp_path):
    top, span = even_bands()
    results = tuning(top, span)
    dco_bench.write_bands(results, tmp_path / "bands.csv")
    again = dco_bench.tuning_figures(dco_bench.read_bands(tmp_path / "bands.csv"))
    assert again["overlap_pct"] == pytest.approx(50)
    assert again["fine_step_khz"] == pytest.approx(20e6 / 64 / 1e3)


def test_failed_point_is_written_as_nan(tmp_path):
    top, span = even_bands()
    results = tuning(top, span)
    results[(5, 0)] = RuntimeError("no oscillation")
    dco_bench.write_bands(results, tmp_path / "bands.csv")
    row = (tmp_path / "bands.csv").read_text().splitlines()[6]
    assert row.split(",")[1] == "nan"


@pytest.mark.parametrize("text", ["", "band,f_units_off_hz,f_units_on_hz\n0,3.3e9\n",
                                  "band,off,on\n" + "".join(f"{k},3.3e9,3.28e9\n" for k in range(32)),
                                  "band,f_units_off_hz,f_units_on_hz\n" + "".join(f"{k},3.3e9,3.28e9\n" for k in range(31))])
def test_garbled_band_table_fails(tmp_path, text):
    (tmp_path / "bands.csv").write_text(text)
    with pytest.raises(ValueError):
        dco_bench.read_bands(tmp_path / "bands.csv")


def test_missing_band_table_fails(tmp_path):
    with pytest.raises(ValueError):
        dco_bench.read_bands(tmp_path / "none.csv")


# HELD-CODE POINT


def held_wave(frequency=3.2e9, amplitude=0.5, supply_a=-3.7e-3, bias_a=0.26e-3, stop=dco_bench.SETTLE_S + dco_bench.WINDOW_S):
    time_s = np.arange(0, stop, 2e-12)
    return {"time": time_s, "p": 1.0 + amplitude * np.sin(2 * np.pi * frequency * time_s),
            "n": 1.0 - amplitude * np.sin(2 * np.pi * frequency * time_s),
            "supply": np.full_like(time_s, supply_a), "bias": np.full_like(time_s, bias_a)}


def test_point_gives_frequency_swing_and_core_power():
    result = dco_bench.point_result(held_wave(), 1.8)
    assert result["frequency"] == pytest.approx(3.2e9, rel=1e-4)
    assert result["swing"] == pytest.approx(1.0, rel=1e-3)
    # ngspice gives the supply's current as negative and the bias sense current as positive
    assert result["current"] == pytest.approx(3.44e-3)
    assert result["power"] == pytest.approx(3.44e-3 * 1.8)


def test_point_without_oscillation_fails():
    with pytest.raises(Exception):
        dco_bench.point_result(held_wave(amplitude=0.01), 1.8)


def test_point_with_a_growing_swing_fails():
    wave = held_wave()
    wave["p"] = 1.0 + (wave["p"] - 1.0) * wave["time"] / wave["time"][-1] * 2
    with pytest.raises(Exception):
        dco_bench.point_result(wave, 1.8)


# PUSHING


@pytest.mark.parametrize("slope", [-80e6, 45e6])
def test_pushing_of_a_linear_oscillator(slope):
    f0 = 3.2e9
    step = dco_bench.SUPPLY_STEP_V
    assert dco_bench.pushing(f0 - slope * step, f0, f0 + slope * step, step) == pytest.approx(slope, rel=1e-6)


def test_swapped_supply_steps_flip_the_sign():
    f0, step = 3.2e9, 0.05
    assert dco_bench.pushing(f0 + 4e6, f0, f0 - 4e6, step) == pytest.approx(-80e6)
    assert dco_bench.pushing(f0 - 4e6, f0, f0 + 4e6, step) == pytest.approx(80e6)


def test_pushing_keeps_the_steeper_side_in_either_order():
    f0, step = 3.2e9, 0.05
    # 2 MHz below and 6 MHz above: -40 and -120 MHz/V one-sided
    assert dco_bench.pushing(f0 + 2e6, f0, f0 - 6e6, step) == pytest.approx(-120e6)
    assert dco_bench.pushing(f0 + 6e6, f0, f0 - 2e6, step) == pytest.approx(-120e6)
    assert dco_bench.pushing(f0 - 6e6, f0, f0 + 1e6, step) == pytest.approx(120e6)


@pytest.mark.parametrize("values", [(np.nan, 3.2e9, 3.2e9), (3.2e9, 0.0, 3.2e9), (3.2e9, 3.2e9, None)])
def test_pushing_refuses_bad_frequencies(values):
    with pytest.raises((ValueError, TypeError)):
        dco_bench.pushing(*values, 0.05)


def test_pushing_refuses_a_zero_step():
    with pytest.raises(ValueError):
        dco_bench.pushing(3.2e9, 3.2e9, 3.2e9, 0.0)


def test_current_pushing_known_answer_and_sign():
    assert dco_bench.current_pushing(3.2e9, 3.201e9, 3.0e-3, 3.2e-3) == pytest.approx(5e9)
    assert dco_bench.current_pushing(3.2e9, 3.201e9, 3.2e-3, 3.0e-3) == pytest.approx(-5e9)


def test_current_pushing_needs_two_currents():
    with pytest.raises(ValueError):
        dco_bench.current_pushing(3.2e9, 3.201e9, 3.0e-3, 3.0e-3)
    with pytest.raises(ValueError):
        dco_bench.current_pushing(3.2e9, np.nan, 3.0e-3, 3.1e-3)


def pushing_points(f0=3.2e9, supply_slope=-60e6, current_slope=2e9):
    step, inject = dco_bench.SUPPLY_STEP_V, 0.15e-3
    point = lambda frequency, current: {"frequency": frequency, "current": current}
    return {"nominal": point(f0, 3.5e-3),
            "supply_low": point(f0 - supply_slope * step, 3.4e-3),
            "supply_high": point(f0 + supply_slope * step, 3.6e-3),
            "bias_low": point(f0 - current_slope * inject / 2, 3.5e-3 - inject / 2),
            "bias_high": point(f0 + current_slope * inject / 2, 3.5e-3 + inject / 2)}


def test_pushing_figures_print_magnitude_and_signed_value():
    result = dco_bench.pushing_figures(pushing_points())
    assert result["pushing_mhz_per_v"] == pytest.approx(60)
    assert result["pushing_signed_mhz_per_v"] == pytest.approx(-60)
    assert result["pushing_mhz_per_ma"] == pytest.approx(2)
    assert result["tail_ma"] == pytest.approx(3.5)


def test_pushing_figures_need_every_point():
    points = pushing_points()
    del points["supply_high"]
    with pytest.raises(KeyError):
        dco_bench.pushing_figures(points)


# WAKE


def test_wake_time_and_standby_power():
    time_s = np.arange(0, dco_bench.STANDBY_S + dco_bench.WAKE_S, 2e-12)
    awake = np.clip(time_s - dco_bench.STANDBY_S, 0, None)
    envelope = np.where(time_s > dco_bench.STANDBY_S, 1 - np.exp(-awake / 5e-9), 0.0)
    diff = envelope * np.sin(2 * np.pi * 3.2e9 * time_s)
    current = np.where(time_s < dco_bench.STANDBY_S, -1e-9, -3.5e-3)
    result = dco_bench.wake_figures(time_s, diff, current, 1.8)
    # 90 % of the final swing after ln(10) time constants
    assert result["wake_ns"] == pytest.approx(5 * np.log(10), abs=0.2)
    assert result["standby_nw"] == pytest.approx(1.8)


def test_wake_without_oscillation_fails():
    time_s = np.arange(0, dco_bench.STANDBY_S + dco_bench.WAKE_S, 2e-12)
    with pytest.raises(Exception):
        dco_bench.wake_figures(time_s, np.zeros_like(time_s), np.zeros_like(time_s), 1.8)


# DRIFT


def chirp(rate_hz_per_s, stop=dco_bench.DRIFT_STOP_S, f0=3.2e9):
    time_s = np.arange(0, stop + 2.5e-12, 5e-12)
    phase = 2 * np.pi * (f0 * time_s + rate_hz_per_s * time_s ** 2 / 2)
    return time_s, np.sin(phase)


def test_window_frequencies_follow_a_chirp():
    rate = 1e6 / 1e-6          # 1 MHz a microsecond
    time_s, diff = chirp(rate)
    found = dco_bench.window_frequencies(time_s, diff, dco_bench.DRIFT_FROM_S, dco_bench.DRIFT_WINDOW_S)
    # 10 ns windows from 42 ns to 602 ns
    centres = 42e-9 + 10e-9 * (np.arange(56) + 0.5)
    assert found.size == 56
    assert found == pytest.approx(3.2e9 + rate * centres, abs=2e3)
    assert dco_bench.drift(found) == pytest.approx(550e3, rel=0.02)


@pytest.mark.parametrize("rate", [1e12, -1e12])
def test_drift_is_a_magnitude_either_way(rate):
    time_s, diff = chirp(rate)
    found = dco_bench.window_frequencies(time_s, diff, dco_bench.DRIFT_FROM_S, dco_bench.DRIFT_WINDOW_S)
    assert dco_bench.drift(found) == pytest.approx(550e3, rel=0.02)


def test_steady_oscillator_has_no_drift():
    time_s, diff = chirp(0.0)
    found = dco_bench.window_frequencies(time_s, diff, dco_bench.DRIFT_FROM_S, dco_bench.DRIFT_WINDOW_S)
    assert dco_bench.drift(found) < 2e3


def test_a_window_without_edges_fails():
    time_s, diff = chirp(0.0)
    diff[(time_s > 300e-9) & (time_s < 360e-9)] = 0.5
    with pytest.raises(ValueError):
        dco_bench.window_frequencies(time_s, diff, dco_bench.DRIFT_FROM_S, dco_bench.DRIFT_WINDOW_S)


@pytest.mark.parametrize("values", [[3.2e9], [3.2e9, np.nan], []])
def test_drift_refuses_short_or_bad_records(values):
    with pytest.raises(ValueError):
        dco_bench.drift(values)


# WAKE SETTLING
def settling_wave(step_hz, tau_s=17e-9, f0=3.2e9):
    """Frequency f0 + step_hz * exp(-t / tau_s) after en rises, integrated into a sine."""
    time_s = np.arange(0, dco_bench.DRIFT_STOP_S + 2.5e-12, 5e-12)
    after = np.clip(time_s - dco_bench.STANDBY_S, 0, None)
    phase = 2 * np.pi * (f0 * time_s + step_hz * tau_s * (1 - np.exp(-after / tau_s)))
    return time_s, np.sin(phase)


@pytest.mark.parametrize("step", [2e6, -2e6])
def test_wake_settle_of_an_exponential(step):
    time_s, diff = settling_wave(step)
    found = dco_bench.window_frequencies(time_s, diff, dco_bench.DRIFT_FROM_S, dco_bench.DRIFT_WINDOW_S)
    # mean of the exponential over 40 to 50 ns after en, against a settled last window
    expected = step * 17e-9 / 10e-9 * (np.exp(-40 / 17) - np.exp(-50 / 17))
    assert expected == pytest.approx(np.sign(step) * 1.438e5, rel=0.01)
    assert dco_bench.wake_settle(found) == pytest.approx(expected, rel=0.03)


def test_wake_settle_of_a_steady_oscillator():
    time_s, diff = settling_wave(0.0)
    found = dco_bench.window_frequencies(time_s, diff, dco_bench.DRIFT_FROM_S, dco_bench.DRIFT_WINDOW_S)
    assert abs(dco_bench.wake_settle(found)) < 2e3


@pytest.mark.parametrize("early, late, expected", [(100e3, -300e3, -300e3), (-100e3, 300e3, 300e3),
                                                    (300e3, -100e3, 300e3), (-300e3, 100e3, -300e3)])
def test_wake_settle_keeps_the_largest_departure_with_its_sign(early, late, expected):
    frequencies = 3.2e9 + np.array([early, late, 20e3, 0.0])
    assert dco_bench.wake_settle(frequencies) == pytest.approx(expected)


def test_wake_settle_is_against_the_last_window():
    frequencies = 3.2e9 + np.array([0.0, 0.0, 0.0, 150e3])
    assert dco_bench.wake_settle(frequencies) == pytest.approx(-150e3)


@pytest.mark.parametrize("values", [[3.2e9], [3.2e9, np.nan], [], ["garbled", 3.2e9]])
def test_wake_settle_refuses_short_or_bad_records(values):
    with pytest.raises(ValueError):
        dco_bench.wake_settle(values)


# BIAS START-UP


def test_settling_time_of_an_exponential():
    time_s = np.linspace(0, 1e-6, 10001)
    current = 100e-6 * (1 - np.exp(-time_s / 50e-9))
    # 2 % is reached after ln(50) time constants
    assert bias_bench.settling_time(time_s, current) == pytest.approx(50e-9 * np.log(50), abs=2e-10)


def test_settling_time_sees_a_late_excursion():
    time_s = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time_s, 100e-6)
    current[600] = 90e-6
    assert bias_bench.settling_time(time_s, current) == pytest.approx(time_s[601])


@pytest.mark.parametrize("current", [np.zeros(11), np.full(11, np.nan), np.r_[np.ones(10), 2.0]])
def test_settling_time_refuses_bad_waveforms(current):
    with pytest.raises(ValueError):
        bias_bench.settling_time(np.linspace(0, 1e-6, 11), current)


# WORST OVER POINTS
@pytest.mark.parametrize("order", [(0.9, 1.3), (1.3, 0.9)])
def test_swing_is_the_smallest_over_the_sweep(order):
    top, span = even_bands()
    results = tuning(top, span)
    results[(3, 0)]["swing"], results[(20, dco_bench.UNITS)]["swing"] = order
    assert dco_bench.figures(results)["swing_v"] == pytest.approx(0.9)


@pytest.mark.parametrize("wide_band", [2, 25])
def test_largest_coarse_step_wherever_it_lies(wide_band):
    top, span = even_bands()
    top = top.copy()
    top[wide_band + 1:] -= 4e6
    result = dco_bench.figures(tuning(top, span))
    assert result["coarse_step_ratio_max"] == pytest.approx(14e6 / 20e6)
    assert result["coarse_step_ratio"] < result["coarse_step_ratio_max"]


@pytest.mark.parametrize("order", [(1e3, 60e3), (60e3, 1e3)])
def test_worst_drift_over_the_held_runs(order):
    steady = np.full(10, 3.2e9)
    runs = {0: steady + np.linspace(0, order[0], 10), 31: steady + np.linspace(0, order[1], 10)}
    assert dco_bench.worst_drift(runs) == pytest.approx(60e3)


def test_worst_drift_needs_a_run():
    with pytest.raises(ValueError):
        dco_bench.worst_drift({})


# BIAS FIGURES
def bias_wave(delays, drawn=-1e-3, stop=1.5e-6):
    """Reference currents that step to 50 uA after each delay, and a constant supply current."""
    time_s = np.linspace(0, stop, 1501)
    wave = {"time": time_s, "supply": np.full(time_s.size, drawn)}
    for ref, delay in zip(bias_bench.REFERENCES, delays):
        wave[ref] = np.where(time_s >= delay, 50e-6, 1e-6)
    return wave


@pytest.mark.parametrize("delays", [(100e-9, 200e-9, 400e-9), (400e-9, 200e-9, 100e-9)])
def test_bias_startup_is_the_slowest_reference(delays):
    found = bias_bench.figures(bias_wave(delays), 1.8)
    assert found["startup_s"] == pytest.approx(400e-9, abs=2e-9)


def test_bias_power_is_positive_for_a_drawn_current():
    found = bias_bench.figures(bias_wave((1e-7, 1e-7, 1e-7), drawn=-1e-3), 1.8)
    assert found["power_w"] == pytest.approx(1.8e-3)


def test_bias_figures_refuse_a_missing_reference():
    wave = bias_wave((1e-7, 1e-7, 1e-7))
    del wave["tdc"]
    with pytest.raises(KeyError):
        bias_bench.figures(wave, 1.8)
