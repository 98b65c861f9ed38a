import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize
from synthetic import fake_usage, printed, signoff_corner, write_table, wrdata_name  # noqa: F401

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


def test_core_power_is_that_of_the_band_nearest_3g2_with_its_units_off():
    top, span = even_bands()
    results = tuning(top, span)
    for (band, units), result in results.items():
        result["power"] = (4 + band / 100 + units / 1000) * 1e-3
    found = dco_bench.figures(results)
    assert found["band_3g2"] == 15
    assert found["core_power_mw"] == pytest.approx(4.15)


def test_swapped_fine_direction_fails():
    top, span = even_bands()
    with pytest.raises(dco_bench.ngspice.SimulationError, match="fine units do not lower"):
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


def trapezoidal(frequency, step):
    """The frequency at which the trapezoidal rule at a fixed step runs a resonance of this frequency."""
    omega_h = 2 * np.pi * frequency * step
    return frequency * 2 * np.arctan(omega_h / 2) / omega_h


def trapezoidal_resonance(frequency, steps):
    """Samples of a lossless LC resonance, integrated by the trapezoidal rule over the given steps."""
    omega = 2 * np.pi * frequency
    state, states = np.array([0.0, 1.0]), []
    system = np.array([[0.0, omega], [-omega, 0.0]])
    for step in steps:
        states.append(state[0])
        left = np.eye(2) - step / 2 * system
        state = np.linalg.solve(left, (np.eye(2) + step / 2 * system) @ state)
    states.append(state[0])
    return np.concatenate([[0.0], np.cumsum(steps)]), np.array(states)


@pytest.mark.parametrize("steps", [np.full(1000, 6e-12), np.tile([2e-12, 6e-12, 6e-12, 4e-12], 300)])
def test_trapezoidal_period_error_taken_out(steps):
    time_s, wave = trapezoidal_resonance(3.12e9, steps)
    read = dco_bench.measure.frequency(time_s, wave, 0.0, skip=1)
    assert 3.12e9 * (1 - 2e-3) < read < 3.12e9 * (1 - 5e-4)
    assert dco_bench.trapezoidal_frequency(time_s, read) == pytest.approx(3.12e9, rel=2e-6)


def held_wave(frequency=3.2e9, amplitude=0.5, supply_a=-3.7e-3, bias_a=0.26e-3, stop=dco_bench.SETTLE_S + dco_bench.WINDOW_S):
    time_s = np.arange(0, stop, 2e-12)
    frequency = trapezoidal(frequency, 2e-12)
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
    with pytest.raises(dco_bench.ngspice.SimulationError, match="no oscillation"):
        dco_bench.point_result(held_wave(amplitude=0.01), 1.8)


def test_point_with_a_growing_swing_fails():
    wave = held_wave()
    wave["p"] = 1.0 + (wave["p"] - 1.0) * wave["time"] / wave["time"][-1] * 2
    with pytest.raises(dco_bench.ngspice.SimulationError, match="swing still moving"):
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
    with pytest.raises(ValueError, match="three positive frequencies"):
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
    with pytest.raises(dco_bench.ngspice.SimulationError, match="no oscillation after en rises"):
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
    assert bias_bench.settling_time(time_s, current) * 1e12 == pytest.approx(time_s[601] * 1e12)


# A late departure on either side of the final current, after an early one on the other side
@pytest.mark.parametrize("early, late", [(90e-6, 110e-6), (110e-6, 90e-6)])
def test_settling_time_sees_a_late_departure_either_way(early, late):
    time_s = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time_s, 100e-6)
    current[200:300] = early
    current[500:600] = late
    assert bias_bench.settling_time(time_s, current) * 1e12 == pytest.approx(time_s[600] * 1e12)


def test_settling_time_of_an_overshoot():
    # Rises to 100 uA and rings in a 300 ns period, decaying in 60 ns. The overshoot near 150 ns
    # is the last departure beyond 2 %: the undershoot near 300 ns reaches only 0.7 %.
    def ringing(time_s):
        return -np.exp(-time_s / 60e-9) * np.cos(2 * np.pi * time_s / 300e-9)

    time_s = np.linspace(0, 1e-6, 10001)
    current = 100e-6 * (1 + ringing(time_s))
    last = optimize.brentq(lambda t: ringing(t) - 0.02, 150e-9, 225e-9)
    assert bias_bench.settling_time(time_s, current) == pytest.approx(last, abs=0.1e-9)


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


# BENCH OUTPUT FROM A SYNTHETIC RECORD
def test_bias_bench_prints_its_figures(signoff_corner, monkeypatch, capsys):
    time_s = np.linspace(0, bias_bench.STOP_S, 1501)
    finals = {"dco": 102.4e-6, "tdc": 20.5e-6, "cml": 50.25e-6}
    delays = {"dco": 250e-9, "tdc": 340e-9, "cml": 150e-9}
    # The supply draws 1 mA until 1 us, then 1.5 mA.
    supply = np.where(time_s < 1e-6, -1e-3, -1.5e-3)

    def run(deck, workdir, name):
        assert "xbias vdd 0 nb_dco nb_tdc nb_cml bias" in deck
        references = [np.where(time_s >= delays[ref], finals[ref], 0.0) for ref in bias_bench.REFERENCES]
        write_table(Path(workdir) / wrdata_name(deck), [time_s, supply] + references)
        return ""

    monkeypatch.setattr(bias_bench.ngspice, "run", run)
    fake_usage(bias_bench, monkeypatch, {0: 3.0, -1: 27.0})
    bias_bench.main()
    figures = printed(capsys.readouterr().out)
    assert figures == {"startup_ns": "340.0", "i_dco_ua": "102.40", "i_tdc_ua": "20.50", "i_cml_ua": "50.25",
                       "power_mw": "2.7000", "cpu_min": "0.50"}


def test_bias_bench_refuses_a_nan_supply_sample(signoff_corner, monkeypatch):
    time_s = np.linspace(0, bias_bench.STOP_S, 1501)
    supply = np.full(time_s.size, -1e-3)
    supply[-20] = np.nan

    def run(deck, workdir, name):
        write_table(Path(workdir) / wrdata_name(deck), [time_s, supply] + [np.full(time_s.size, 50e-6)] * 3)
        return ""

    monkeypatch.setattr(bias_bench.ngspice, "run", run)
    with pytest.raises(ValueError, match="supply"):
        bias_bench.main()


# DCO BENCH OUTPUT
class Oscillator:
    """Stands in for ngspice on the dco decks.

    Band b with u fine units runs at 3.35 GHz less 10 MHz a band and 20 MHz over the fine range, so
    the middle of band 14 lies at 3.2 GHz and the fine step is 312.5 kHz. The core draws 3.5 mA plus
    10 uA a band and 1 uA a unit, and 20 times the current injected into its bias; the frequency moves
    -40 MHz/V with the supply and -30 MHz/mA with that injected current. The differential swing is
    smallest at band 20 with no units on, 0.6 V. A wake from standby grows with a 5 ns time constant
    from a 10 nA standby current, and its frequency starts off by settle_hz[band], decaying in 17 ns.
    A held point of a band in slow_s starts with three times its swing, and the excess decays with
    that band's time constant."""

    BIAS_A = 0.26e-3

    def __init__(self, vdd=1.8, settle_hz=None, slow_s=None):
        self.vdd = vdd
        self.settle_hz = settle_hz or {}
        self.slow_s = slow_s or {}
        self.sessions = []

    def frequency(self, band, units, offset=0.0, inject=0.0):
        return 3.35e9 - 10e6 * band - 20e6 * units / 64 - 40e6 * offset - 30e9 * 20 * inject

    def current(self, band, units, inject=0.0):
        return 3.5e-3 + 10e-6 * band + 1e-6 * units + 20 * inject

    def swing(self, band, units):
        return 0.6 + 0.002 * abs(band - 20) + units / 10000

    def point(self, state, stop, step=2e-12):
        band = sum(1 << bit for bit in range(5) if state[f"vc{bit}"] > 0)
        units = sum(state[f"vf{unit}"] > 0 for unit in range(64))
        offset, inject = state["vdco"] - self.vdd, state["iinject"]
        time = np.arange(0, stop + step / 2, step)
        envelope = 1 + 2 * np.exp(-time / self.slow_s[band]) if band in self.slow_s else 1.0
        frequency = trapezoidal(self.frequency(band, units, offset, inject), step)
        diff = self.swing(band, units) * envelope * np.sin(2 * np.pi * frequency * time)
        current = np.full(time.size, self.current(band, units, inject))
        return [time, 0.9 + diff / 2, 0.9 - diff / 2, -(current + self.BIAS_A), np.full(time.size, self.BIAS_A)]

    def wake(self, state, stop):
        band = sum(1 << bit for bit in range(5) if state[f"vc{bit}"] > 0)
        units = sum(state[f"vf{unit}"] > 0 for unit in range(64))
        # The drift's long wakes are a triangle at 10 ps, which crosses zero linearly, so its edges
        # are exact. The bench's own wake is a sine at 1 ps, whose samples reach its peaks.
        long = stop > 100e-9
        time = np.arange(0, stop + 5e-12, 10e-12 if long else 1e-12)
        after = np.clip(time - dco_bench.STANDBY_S, 0, None)
        settle, tau = self.settle_hz.get(band, 0.0), 17e-9
        phase = 2 * np.pi * (self.frequency(band, units) * time + settle * tau * (1 - np.exp(-after / tau)))
        envelope = np.where(time > dco_bench.STANDBY_S, 1 - np.exp(-after / 5e-9), 0.0)
        wave = 2 / np.pi * np.arcsin(np.sin(phase)) if long else np.sin(phase)
        diff = self.swing(band, units) * envelope * wave
        current = np.where(time > dco_bench.STANDBY_S, self.current(band, units), 10e-9)
        return [time, 0.9 + diff / 2, 0.9 - diff / 2, -current, np.zeros(time.size)]

    def run(self, deck, workdir, name):
        state = {key: float(value) for key, value in re.findall(r"^(v[cf]\d+|vdco) \S+ 0 (\S+)$", deck, re.MULTILINE)}
        state["iinject"] = float(re.search(r"^iinject 0 nb_dco (\S+)$", deck, re.MULTILINE).group(1))
        if "ven en_source" in deck:
            stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.MULTILINE).group(1))
            write_table(Path(workdir) / wrdata_name(deck), self.wake(state, stop))
            return ""
        stop = None
        session = []
        for line in deck[deck.index(".control"):].splitlines():
            altered = re.fullmatch(r"alter (\S+) dc = (\S+)", line)
            if altered:
                state[altered.group(1)] = float(altered.group(2))
            elif line.startswith("tran "):
                stop = float(line.split()[2])
            elif line.startswith("wrdata "):
                write_table(Path(workdir) / line.split()[1], self.point(state, stop))
                session.append((line.split()[1].removesuffix(".txt"), stop))
        self.sessions.append(session)
        return ""


def figures_as_numbers(text):
    return {name: float(value) for name, value in printed(text).items()}


@pytest.mark.parametrize("slow_s", [{}, {0: 1e-9, 31: 1e-9}])
def test_dco_bench_prints_its_figures(signoff_corner, monkeypatch, capsys, slow_s):
    oscillator = Oscillator(slow_s=slow_s)
    monkeypatch.setattr(dco_bench.ngspice, "run", oscillator.run)
    monkeypatch.setattr(sys, "argv", ["dco.py"])
    fake_usage(dco_bench, monkeypatch, {0: 6.0, -1: 1194.0})
    assert dco_bench.main() == 0
    figures = figures_as_numbers(capsys.readouterr().out)
    expected = {"fmin_ghz": 3.02, "fmax_ghz": 3.35, "overlap_pct": 50, "fine_step_khz": 312.5,
                "fine_range_mhz": 20, "coarse_step_ratio": 0.5, "coarse_step_ratio_max": 0.5, "band_3g2": 14,
                "core_power_mw": (3.5 + 0.14) * 1.8, "swing_v": 0.6, "pushing_mhz_per_v": 40,
                "pushing_signed_mhz_per_v": -40, "pushing_mhz_per_ma": -30, "tail_ma": 3.5 + 0.16 + 0.032,
                "standby_nw": 18, "cpu_min": 20}
    assert set(figures) == set(expected) | {"wake_ns"}
    assert {name: figures[name] for name in expected} == pytest.approx(expected, rel=5e-4)
    # 90 % of the swing 40 ns after en rises, at the first peak after 5 ns times ln(10)
    assert figures["wake_ns"] == pytest.approx(5 * np.log(10), abs=0.1)
    table = dco_bench.read_bands(signoff_corner / "bands.csv")
    assert table[(14, 0)]["frequency"] == pytest.approx(3.21e9, rel=1e-5)


SESSIONS = [([("slow", 3, 0, 0.0, 0.0), ("steady", 5, 10, 0.0, 0.0)], "first"),
            ([("other", 7, 64, 0.0, 0.0)], "second")]


def settled(tmp_path, oscillator):
    with dco_bench.ThreadPoolExecutor(max_workers=1) as pool:
        return dco_bench.settled_sessions(pool, {"vdd": 1.8, "header": "h", "netlist": "n"}, tmp_path, SESSIONS)


def test_a_slow_point_runs_every_session_again_with_the_longer_settling_time(tmp_path, monkeypatch):
    # Decaying in 1 ns, the swing's halves differ by 24 % in the first window and 0.3 % in the second.
    oscillator = Oscillator(slow_s={3: 1e-9})
    monkeypatch.setattr(dco_bench.ngspice, "run", oscillator.run)
    found = settled(tmp_path, oscillator)
    assert found["slow"]["frequency"] == pytest.approx(oscillator.frequency(3, 0), rel=1e-5)
    assert found["slow"]["swing"] == pytest.approx(oscillator.swing(3, 0), rel=0.01)
    assert found["steady"]["frequency"] == pytest.approx(oscillator.frequency(5, 10), rel=1e-5)
    assert found["other"]["frequency"] == pytest.approx(oscillator.frequency(7, 64), rel=1e-5)
    first = pytest.approx(dco_bench.SETTLE_S + dco_bench.WINDOW_S)
    second = pytest.approx(dco_bench.SLOW_SETTLE_S + dco_bench.WINDOW_S)
    assert oscillator.sessions == [[("slow", first), ("steady", first)], [("other", first)],
                                   [("slow", second), ("steady", second)], [("other", second)]]


def test_steady_sessions_run_once(tmp_path, monkeypatch):
    oscillator = Oscillator()
    monkeypatch.setattr(dco_bench.ngspice, "run", oscillator.run)
    found = settled(tmp_path, oscillator)
    assert found["slow"]["frequency"] == pytest.approx(oscillator.frequency(3, 0), rel=1e-5)
    assert len(oscillator.sessions) == 2


def test_a_point_still_moving_after_the_longer_settling_time_fails(tmp_path, monkeypatch):
    oscillator = Oscillator(slow_s={3: 5e-9})
    monkeypatch.setattr(dco_bench.ngspice, "run", oscillator.run)
    found = settled(tmp_path, oscillator)
    assert isinstance(found["slow"], dco_bench.ngspice.SimulationError)
    assert "slow: swing still moving" in str(found["slow"])
    assert isinstance(found["steady"], dict) and isinstance(found["other"], dict)
    assert len(oscillator.sessions) == 4


def test_point_refuses_a_nan_supply_sample():
    wave = held_wave()
    wave["supply"][-5] = np.nan
    with pytest.raises(dco_bench.ngspice.SimulationError, match="not finite"):
        dco_bench.point_result(wave, 1.8)


def window_departure(step_hz, tau_s=17e-9):
    """Mean frequency departure over the first judged window, 40 to 50 ns after en rises."""
    return step_hz * tau_s / 10e-9 * (np.exp(-40e-9 / tau_s) - np.exp(-50e-9 / tau_s))


@pytest.mark.parametrize("settle_hz, held", [({0: 0.5e6, 31: -0.3e6}, 1), ({0: 2e6, 31: -1e6}, 0)])
def test_dco_drift_prints_its_figures(signoff_corner, monkeypatch, capsys, settle_hz, held):
    oscillator = Oscillator(settle_hz=settle_hz)
    monkeypatch.setattr(dco_bench.ngspice, "run", oscillator.run)
    monkeypatch.setattr(sys, "argv", ["dco.py", "--drift"])
    fake_usage(dco_bench, monkeypatch, {0: 3.0, -1: 1797.0}, wall_s=(100.0, 1000.0))
    assert dco_bench.main() == 1 - held
    text = capsys.readouterr().out
    figures = figures_as_numbers(text)
    departures = {band: window_departure(settle_hz[band]) for band in dco_bench.DRIFT_BANDS}
    expected = {"fine_step_band": 14, "fine_step_khz": 312.5, "cpu_min": 30, "wall_min": 15,
                "drift_within_fine_step": 1, "settle_within_third_step": held,
                "wake_settle_khz": max(abs(value) for value in departures.values()) / 1e3}
    for band, departure in departures.items():
        expected[f"drift_b{band}_khz"] = abs(departure) / 1e3
        expected[f"wake_settle_b{band}_khz"] = departure / 1e3
    assert set(figures) == set(expected)
    assert figures == pytest.approx(expected, rel=0.01, abs=0.06)
    for band, departure in departures.items():
        line = re.search(rf"^band {band} windows \(GHz\): (.*)$", text, re.MULTILINE).group(1)
        windows = np.array(line.split(), dtype=float) * 1e9
        settled = oscillator.frequency(band, dco_bench.PUSHING_UNITS)
        assert windows.size == 56
        assert windows[0] - settled == pytest.approx(departure, rel=0.01, abs=1e3)
        assert windows[-1] == pytest.approx(settled, abs=1e3)


def test_fine_step_search_widens_to_the_band_that_the_sweep_finds(monkeypatch):
    # Bands narrow quadratically, so the interpolated guess lands well off the band nearest 3.2 GHz.
    top = 3.40e9 - 4e6 * np.arange(32) - 0.2e6 * np.arange(32) ** 2
    span = np.linspace(15e6, 25e6, 32)
    full = {(band, units): {"frequency": top[band] - (span[band] if units else 0.0)}
            for band in range(32) for units in (0, dco_bench.UNITS)}
    sessions = []

    def measured(settings, workdir, bands, name):
        sessions.append(list(bands))
        return {(band, units): full[(band, units)] for band in bands for units in (0, dco_bench.UNITS)}

    monkeypatch.setattr(dco_bench, "measured_bands", measured)
    band, step = dco_bench.fine_step_search({}, "/nonexistent")
    expected = dco_bench.tuning_figures(full)
    assert band == expected["band_3g2"]
    assert step == pytest.approx(expected["fine_step_khz"] * 1e3)
    guess = dco_bench.band_guess(top[0], top[31] - span[31])
    assert abs(guess - band) >= 2
    assert sessions[0] == [0, 31] and len(sessions) > 2


# LOW PASSIVES
SS_HEADER = """* ss low_passives=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_high.spice
.include continuous/parameters_cap_high.spice
.include corners/ss.spice
.include rescap/res_high__cap_high.spice
.include rescap/res_high__cap_high__lin.spice
.temp 105
.param low_passives=1
"""


def test_low_passives_swap_every_passive_file(signoff_corner, monkeypatch):
    (signoff_corner.parent / "header.spice").write_text(SS_HEADER)
    monkeypatch.setenv("SIGNOFF_LOW_PASSIVES", "1.0")
    header = dco_bench.ngspice.corner()["header"].read_text()
    assert "parameters_res_low.spice" in header and "parameters_cap_low.spice" in header
    assert "rescap/res_low__cap_low.spice" in header and "rescap/res_low__cap_low__lin.spice" in header
    assert "high" not in header
    assert "parameters_fet_ss.spice" in header and ".temp 105" in header


@pytest.mark.parametrize("value", ["0", "0.0", ""])
def test_low_passives_off_keep_the_corner_header(signoff_corner, monkeypatch, value):
    (signoff_corner.parent / "header.spice").write_text(SS_HEADER)
    monkeypatch.setenv("SIGNOFF_LOW_PASSIVES", value)
    assert dco_bench.ngspice.corner()["header"] == signoff_corner.parent / "header.spice"


def test_low_passives_refuse_a_header_without_passive_files(signoff_corner, monkeypatch):
    monkeypatch.setenv("SIGNOFF_LOW_PASSIVES", "1")
    with pytest.raises(dco_bench.ngspice.SimulationError, match="names no"):
        dco_bench.ngspice.corner()


def test_high_passives_swap_every_passive_file(signoff_corner, monkeypatch):
    (signoff_corner.parent / "header.spice").write_text(SS_HEADER.replace("high", "low"))
    monkeypatch.setenv("SIGNOFF_HIGH_PASSIVES", "1.0")
    header = dco_bench.ngspice.corner()["header"].read_text()
    assert "parameters_res_high.spice" in header and "rescap/res_high__cap_high__lin.spice" in header
    assert "low" not in header.replace("low_passives", "")


def test_low_and_high_passives_at_once_are_refused(signoff_corner, monkeypatch):
    (signoff_corner.parent / "header.spice").write_text(SS_HEADER)
    monkeypatch.setenv("SIGNOFF_LOW_PASSIVES", "1")
    monkeypatch.setenv("SIGNOFF_HIGH_PASSIVES", "1")
    with pytest.raises(dco_bench.ngspice.SimulationError, match="both"):
        dco_bench.ngspice.corner()
