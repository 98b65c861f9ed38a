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
