import numpy as np
import pytest

from model.loop import (FIRST_UPDATE, alpha_for_bandwidth, bandwidth, characteristic, closed_loop, coefficient_fields,
                        coefficients, held_start, linear_response, lock_point, open_loop, set_code16, simulate, stable)
from model.measure import rms

F_LOW, F_HIGH, F_OUT, FINE_STEP, T = 0.7e9, 1.4e9, 3.2e9, 290e3, 10e-9
LSB = 1 / (18 * (F_HIGH - F_LOW))
ACQUISITION = dict(alpha=0.23, rho=0.23 ** 2 / 4, iir_k=6)
TRACKING = dict(alpha=0.07, rho=0.07 ** 2 / 12, iir_k=3)


LOOP = dict(alpha=0.17, rho=0.17 ** 2 / 256)   # the acquisition gear, no pole, latency 3


def run(gear, initial_error_s=100e-12, cycles=60, fine_step_hz=FINE_STEP, set16=None, **extra):
    """The logic woken at band 16 and code 32 with one gear in both of its coefficient sets, held at 0."""
    hold = gear["alpha"] == 0
    kp, ki = (0, 0) if hold else coefficient_fields(gear["alpha"], gear["rho"], LSB, FINE_STEP, F_OUT, T)
    logic = {"preset_coarse": 16, "preset_fine": 32 << 6,
             "set_code": set_code16(F_LOW, F_HIGH, T) if set16 is None else set16,
             "kp_acquire": kp, "ki_acquire": ki, "kp_track": kp, "ki_track": ki, "hold": hold}
    return simulate(F_LOW, F_HIGH, F_OUT, fine_step_hz, logic, initial_error_s, cycles, **extra)


# COEFFICIENTS

def test_coefficients_of_the_acquisition_gear():
    # 79.4 ps LSB, 290 kHz step: one converter code is 87.6 fine units at alpha = 1
    kp, ki = coefficients(0.23, 0.23 ** 2 / 4, LSB, FINE_STEP, F_OUT, T)
    assert kp == pytest.approx(0.23 * 87.59, rel=1e-3)
    assert ki == pytest.approx(0.23 ** 2 / 4 * 87.59, rel=1e-3)


def test_coefficient_fields_come_within_the_three_terms_error():
    kp, ki = coefficients(0.17, 0.17 ** 2 / 256, LSB, FINE_STEP, F_OUT, T)
    fields = coefficient_fields(0.17, 0.17 ** 2 / 256, LSB, FINE_STEP, F_OUT, T)
    from model import coefficients as terms
    assert terms.value(fields[0], "kp") == pytest.approx(kp, rel=0.04)
    assert terms.value(fields[1], "ki") == pytest.approx(ki, rel=0.04)


def test_coefficients_scale_with_lsb_and_fine_step():
    kp, ki = coefficients(0.07, 0.07 ** 2 / 12, LSB, FINE_STEP, F_OUT, T)
    kp2, ki2 = coefficients(0.07, 0.07 ** 2 / 12, 2 * LSB, FINE_STEP, F_OUT, T)
    kp3, ki3 = coefficients(0.07, 0.07 ** 2 / 12, LSB, 2 * FINE_STEP, F_OUT, T)
    assert (kp2, ki2) == pytest.approx((2 * kp, 2 * ki))
    assert (kp3, ki3) == pytest.approx((kp / 2, ki / 2))


def test_coefficients_reject_overflow_and_negative_gains():
    with pytest.raises(ValueError):
        coefficient_fields(3.0, 0.1, LSB, FINE_STEP, F_OUT, T)
    with pytest.raises(ValueError):
        coefficients(-0.1, 0.01, LSB, FINE_STEP, F_OUT, T)
    with pytest.raises(ValueError):
        coefficients(0.1, 0.01, LSB, 0.0, F_OUT, T)


def test_set_code_puts_the_lock_point_mid_cycle():
    set16 = set_code16(F_LOW, F_HIGH, T)
    assert set16 == 16 * 189
    assert lock_point(set16, F_LOW, F_HIGH, T) * 1e12 == pytest.approx(5000.0)
    assert lock_point(set16 + 16, F_LOW, F_HIGH, T) * 1e12 == pytest.approx((5e-9 + LSB) * 1e12)


# LINEAR ANALYSIS

def test_slow_proportional_loop_has_bandwidth_alpha_over_two_pi_t():
    # Delay and poles do not matter far below the reference rate
    bw, peaking = bandwidth(0.01, 0.0, 8)
    assert bw == pytest.approx(0.01 / (2 * np.pi * T), rel=0.03)
    assert peaking < 0.1


def test_closed_loop_passes_low_frequencies():
    assert abs(closed_loop(1e3, **ACQUISITION)) == pytest.approx(1, abs=1e-3)
    assert abs(closed_loop(1e3, **TRACKING)) == pytest.approx(1, abs=1e-3)


def test_characteristic_roots_close_the_loop():
    for gear in (ACQUISITION, TRACKING, dict(alpha=0.1, rho=0.0, iir_k=5)):
        pole = gear["iir_k"] / 8
        for z in np.roots(characteristic(**gear)):
            direct = ((gear["alpha"] + gear["rho"] / (1 - 1 / z)) * (pole / (1 - (1 - pole) / z)) ** 2
                      * z ** -3 * (1 + 1 / z) / 2 / (1 - 1 / z))
            assert abs(1 + direct) < 1e-9


def test_open_loop_gain_vanishes_at_nyquist():
    # DIV sits mid-cycle, so a code that alternates every cycle moves it by nothing
    assert abs(open_loop(0.5 / T, **ACQUISITION)) < 1e-12
    assert abs(open_loop(0.25 / T, **ACQUISITION)) > 0.01


def test_gears_with_the_exact_latency():
    bw, peaking = bandwidth(**TRACKING)
    assert bw == pytest.approx(2.09e6, rel=0.02)
    assert peaking == pytest.approx(0.67, abs=0.05)
    bw, peaking = bandwidth(**ACQUISITION)
    assert bw == pytest.approx(7.8e6, rel=0.02)
    assert peaking == pytest.approx(7.1, abs=0.2)


@pytest.mark.xfail(reason="with the exact latency the acquisition gear at alpha 0.23 peaks by 7.1 dB, not about 2 dB",
                   strict=True)
def test_acquisition_gear_peaks_about_2_db():
    assert bandwidth(**ACQUISITION)[1] < 3.0


def test_alpha_for_two_megahertz_tracking():
    alpha = alpha_for_bandwidth(2e6, 12, 3)
    assert 0.06 < alpha < 0.07
    assert bandwidth(alpha, alpha ** 2 / 12, 3)[0] == pytest.approx(2e6, rel=1e-4)


def test_unstable_gain_is_flagged():
    assert stable(**ACQUISITION)
    assert not stable(0.5, 0.5 ** 2 / 4, 6)
    with pytest.raises(ValueError):
        bandwidth(0.5, 0.5 ** 2 / 4, 6)
    assert np.max(np.abs(linear_response(0.5, 0.5 ** 2 / 4, 6, 100e-12, 200)[-20:])) > 1e-9


def test_more_latency_lowers_the_margin():
    assert bandwidth(**TRACKING, latency=3)[1] > bandwidth(**TRACKING)[1] > bandwidth(**TRACKING, latency=1)[1]


# PHASE-DOMAIN LOOP

def test_loop_settles_from_100_ps_in_the_acquisition_gear():
    result = run(LOOP)
    assert result["error_s"][0] == pytest.approx(100e-12, abs=1e-15)
    assert rms(result["error_s"][-16:]) < 10e-12


def test_swapped_loop_sign_diverges():
    result = run(LOOP, fine_step_hz=-FINE_STEP)
    assert rms(result["error_s"][-16:]) > 200e-12


def test_open_loop_holds_the_error_and_converter_reads_it():
    result = run(dict(alpha=0.0, rho=0.0), initial_error_s=400e-12, cycles=40)
    assert result["error_s"] == pytest.approx(np.full(40, 400e-12), abs=1e-15)
    assert np.nanmean(result["dout"]) == pytest.approx(18 * (F_LOW * T + (F_HIGH - F_LOW) * 5.4e-9), abs=0.1)


def test_a_late_div_lowers_the_fine_code():
    result = run(LOOP, initial_error_s=300e-12, cycles=12)
    assert np.all(result["fine_count"][:FIRST_UPDATE] == 32)
    assert result["fine_count"][FIRST_UPDATE + 1] < 32
    early = run(LOOP, initial_error_s=-300e-12, cycles=12)
    assert early["fine_count"][FIRST_UPDATE + 1] > 32


def test_loop_follows_the_linear_model_with_the_exact_latency():
    # An early DIV of 150 ps keeps the fine code off its rails
    result = run(LOOP, initial_error_s=-150e-12)
    assert 0 < result["fine_count"].min() and result["fine_count"].max() < 64
    exact = linear_response(**LOOP, iir_k=8, initial_error_s=-150e-12, cycles=60, latency=3)
    misses = [np.max(np.abs(result["error_s"] - linear_response(**LOOP, iir_k=8, initial_error_s=-150e-12,
                                                                 cycles=60, latency=latency))) for latency in (2, 4)]
    assert np.max(np.abs(result["error_s"] - exact)) < 10e-12
    assert min(misses) > 2 * np.max(np.abs(result["error_s"] - exact))


def test_first_code_change_lands_at_the_first_update():
    # The first update takes the conversion two after the first one listened to, three edges later
    result = run(LOOP, initial_error_s=300e-12, cycles=10)
    assert FIRST_UPDATE == 5
    assert list(result["fine_count"][:FIRST_UPDATE]) == [32] * FIRST_UPDATE
    assert result["fine_count"][FIRST_UPDATE] != 32
    assert result["error_s"][FIRST_UPDATE - 1] == pytest.approx(300e-12, abs=1e-15)
    assert result["error_s"][FIRST_UPDATE] < 300e-12


def test_simulate_rejects_short_runs_and_bad_set_codes():
    with pytest.raises(ValueError):
        run(LOOP, cycles=4)
    with pytest.raises(ValueError):
        run(LOOP, set16=0)


def test_gears_meet_their_bandwidth_and_peaking():
    from model.loop import GEARS
    acquisition = bandwidth(**GEARS["acquisition"])
    settling = bandwidth(**GEARS["settling"])
    tracking = bandwidth(**GEARS["tracking"])
    assert GEARS["acquisition"]["iir_k"] == 8 and GEARS["acquisition"]["latency"] == 3
    assert GEARS["tracking"]["iir_k"] == 4 and GEARS["tracking"]["latency"] == 5
    assert GEARS["acquisition"]["rho"] <= GEARS["acquisition"]["alpha"] ** 2 / 256
    assert 6.2e6 < acquisition[0] < 6.6e6 and acquisition[1] < 2.0
    assert 3.0e6 < settling[0] < 3.4e6 and settling[1] < 1.0
    assert 1.9e6 < tracking[0] < 2.1e6 and tracking[1] < 1.0


def test_acquisition_gear_leaves_no_integrator_tail():
    # The gear as first built (rho alpha^2/12, pole 7/8) kept 5 ps over the last 16 of 40 cycles
    from model.loop import GEARS
    acquisition = GEARS["acquisition"]
    assert rms(linear_response(**acquisition, initial_error_s=100e-12, cycles=50)[-16:]) < 1e-12
    assert rms(linear_response(0.20, 0.20 ** 2 / 12, 7, 100e-12, 44)[-16:]) > 4e-12


# START FROM HELD RUNS

def held_frequency(units):
    """A DCO at 3.2 GHz with 30 units on, 290 kHz slower for each unit more."""
    return F_OUT + (30.0 - units) * FINE_STEP


def test_held_start_finds_the_preset_and_the_ref_step():
    start = held_start((22 * 64, held_frequency(22)), (38 * 64, held_frequency(38)), F_OUT, 5.0e-9, 100e-12, T,
                       (5.62e-9, 5.66e-9))
    assert start["preset_fine"] == 30 * 64
    assert start["f_preset_hz"] == pytest.approx(F_OUT, abs=1.0)
    assert start["fine_step_hz"] == pytest.approx(FINE_STEP, rel=1e-9)
    assert start["ref_step_s"] == pytest.approx(0.54e-9, abs=1e-15)


def test_held_start_interpolates_off_centre_and_wraps_the_step():
    # 3.2 GHz at 26.5 units, a quarter of the way from 22 to 40 units
    start = held_start((22 * 64, held_frequency(22) - 3.5 * FINE_STEP), (40 * 64, held_frequency(40) - 3.5 * FINE_STEP),
                       F_OUT, 5.0e-9, 100e-12, T, (0.20e-9, 0.28e-9))
    assert start["preset_fine"] == int(26.5 * 64)
    assert start["ref_step_s"] == pytest.approx(0.22e-9 - 5.1e-9 + T, abs=1e-15)
    within = held_start((22 * 64, held_frequency(22)), (38 * 64, held_frequency(38)), F_OUT, 5.0e-9, -100e-12, T,
                        (8.0e-9, 8.0e-9))
    assert within["ref_step_s"] == pytest.approx(3.1e-9, abs=1e-15)
    early = held_start((22 * 64, held_frequency(22)), (38 * 64, held_frequency(38)), F_OUT, 1.0e-9, -100e-12, T,
                       (8.0e-9, 8.0e-9))
    assert early["ref_step_s"] == pytest.approx(7.1e-9 - T, abs=1e-15)


def test_held_start_takes_the_nearer_run_across_a_dco_edge():
    # A DCO edge fell between the two releases: DIV came one DCO period later in the second run.
    dco_period = 1 / F_OUT
    delays = (1.50e-9, 1.50e-9 - 60e-12 + dco_period)
    near_fewer = held_start((22 * 64, held_frequency(26)), (38 * 64, held_frequency(42)), F_OUT, 5.0e-9, 100e-12, T,
                            delays)
    assert near_fewer["preset_fine"] == 26 * 64
    assert near_fewer["ref_step_s"] == pytest.approx(1.50e-9 - 0.25 * 60e-12 - 5.1e-9, abs=1e-14)
    near_more = held_start((22 * 64, held_frequency(18)), (38 * 64, held_frequency(34)), F_OUT, 5.0e-9, 100e-12, T,
                           delays)
    assert near_more["preset_fine"] == 34 * 64
    assert near_more["ref_step_s"] == pytest.approx(1.50e-9 + dco_period - 0.75 * 60e-12 - 5.1e-9, abs=1e-14)


def test_held_start_rejects_a_swapped_sign_or_order():
    with pytest.raises(ValueError):
        held_start((22 * 64, held_frequency(38)), (38 * 64, held_frequency(22)), F_OUT, 5e-9, 100e-12, T, (5e-9, 5e-9))
    with pytest.raises(ValueError):
        held_start((38 * 64, held_frequency(38)), (22 * 64, held_frequency(22)), F_OUT, 5e-9, 100e-12, T, (5e-9, 5e-9))
    with pytest.raises(ValueError):
        held_start((22 * 64, held_frequency(22)), (38 * 64, held_frequency(38)), F_OUT, 5e-9, 100e-12, T, (5e-9,))
    with pytest.raises(ValueError):
        held_start((22 * 64, held_frequency(22)), (38 * 64, np.nan), F_OUT, 5e-9, 100e-12, T, (5e-9, 5e-9))
