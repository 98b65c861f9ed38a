import re
import sys
from pathlib import Path

import numpy as np
import pytest
from synthetic import fake_usage, printed, signoff_corner, write_table, wrdata_name  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import div32 as div32_bench  # noqa: E402
import quadrature as quadrature_bench  # noqa: E402
import standby as standby_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


# PIECEWISE-LINEAR CLOCKS
def square(time, rises, falls, ramp=20e-12):
    """A clock that crosses VDD / 2 exactly at the given rising and falling edges."""
    points_t, points_v = [time[0]], [0.0]
    for rise, fall in zip(rises, falls):
        points_t += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    points_t.append(time[-1])
    points_v.append(0.0)
    return np.interp(time, points_t, points_v)


# DIVIDER: CYCLES PER DIV PERIOD
def test_divide_by_32_reads_32_cycles_wherever_the_edge_falls():
    clock = 1e-9 + np.arange(200) / 3.2e9
    for offset in (0.0, 1e-12, 0.5 / 3.2e9, 0.999 / 3.2e9):
        div = clock[3:150:32] + offset
        cycles = div32_bench.cycles_per_period(clock, div)
        assert cycles == pytest.approx(np.full(4, 32.0))
        assert div32_bench.divides(cycles)


def test_divide_by_16_or_a_lost_cycle_fails():
    clock = np.arange(200) / 3.2e9
    assert div32_bench.cycles_per_period(clock, clock[3:150:16]) == pytest.approx(np.full(9, 16.0))
    assert not div32_bench.divides(div32_bench.cycles_per_period(clock, clock[3:150:16]))
    uneven = clock[[3, 35, 66, 98]]
    assert div32_bench.cycles_per_period(clock, uneven) == pytest.approx([32, 31, 32])
    assert not div32_bench.divides(div32_bench.cycles_per_period(clock, uneven))
    assert not div32_bench.divides([])


def test_cycles_per_period_needs_a_clock_spanning_two_div_edges():
    clock = np.arange(100) / 3.2e9
    with pytest.raises(ValueError):
        div32_bench.cycles_per_period(clock, [clock[10]])
    with pytest.raises(ValueError):
        div32_bench.cycles_per_period(clock[20:], [clock[10], clock[42]])
    with pytest.raises(ValueError):
        div32_bench.cycles_per_period(clock[::-1], [clock[10], clock[42]])


def test_worst_ratio_is_the_period_furthest_from_32_in_either_order():
    assert div32_bench.worst_ratio([32.0, 31.6, 32.2]) == pytest.approx(31.6)
    assert div32_bench.worst_ratio([32.2, 32.0, 31.9]) == pytest.approx(32.2)
    with pytest.raises(ValueError):
        div32_bench.worst_ratio([])


# DIVIDER: HIGHEST TOGGLE
def test_highest_toggle_is_the_last_pass_before_the_first_failure():
    sweep = [3.5, 3.75, 4.0, 4.25, 4.5]
    assert div32_bench.highest_passing(sweep, [True, True, True, False, False]) == (4.0, 4.25)
    assert div32_bench.highest_passing(sweep, [True, False, True, True, False]) == (3.5, 3.75)


def test_highest_toggle_refuses_an_open_or_failed_sweep():
    with pytest.raises(ValueError):
        div32_bench.highest_passing([3.5, 3.75], [False, True])
    with pytest.raises(ValueError):
        div32_bench.highest_passing([3.5, 3.75], [True, True])
    with pytest.raises(ValueError):
        div32_bench.highest_passing([3.75, 3.5], [True, False])
    with pytest.raises(ValueError):
        div32_bench.highest_passing([3.5, 3.75], [True])


# DIVIDER: RELEASE
def test_release_counts_clock_rises_up_to_the_first_div_rise():
    period = 1 / 3.2e9
    clock_rises = 0.1e-9 + np.arange(100) * period
    time = np.arange(0, 30e-9, 0.5e-12)
    clock = square(time, clock_rises, clock_rises + period / 2)
    release = 2.0e-9
    launched = clock_rises[clock_rises > release][4]
    # DIV rises 60 ps after the fifth clock edge and stays high only 3 cycles, so its falling
    # edges are far from where its rising edges would be.
    div = square(time, [launched + 60e-12], [launched + 60e-12 + 3 * period])
    rises = div32_bench.crossings(time, clock, VDD / 2, "rise")
    div_rises = div32_bench.crossings(time, div, VDD / 2, "rise")
    counts, delays, offsets = div32_bench.release_edges([release], rises, div_rises, 12 * period)
    assert counts.tolist() == [5]
    assert delays[0] == pytest.approx(launched + 60e-12 - release, abs=1e-13)
    assert offsets[0] == pytest.approx(60e-12, abs=1e-13)


def test_release_without_a_div_edge_fails():
    clock_rises = np.arange(100) / 3.2e9
    with pytest.raises(ValueError):
        div32_bench.release_edges([2e-9], clock_rises, [20e-9], 12 / 3.2e9)
    with pytest.raises(ValueError):
        div32_bench.release_edges([], clock_rises, [2.5e-9], 12 / 3.2e9)


# DIVIDER: COUNT LOADED DURING HOLD
PERIOD = 1 / 3.2e9


def preset_edges(counts, phases, late_cycles=None, first=38, edge_s=60e-12):
    """Clock edges, releases at the given phases of a clock cycle, and the first DIV edge of each,
    first - count cycles after the clock edge that follows its release, plus late_cycles."""
    clock = 0.1e-9 + np.arange(2000) * PERIOD
    late_cycles = late_cycles or [0.0] * len(counts)
    releases, div_rises = [], []
    for index, (count, phase) in enumerate(zip(counts, phases)):
        edge = 50 + index * 60
        releases.append(clock[edge] - phase * PERIOD)
        div_rises.append(clock[edge + first - count - 1] + edge_s + late_cycles[index] * PERIOD)
    return clock, np.array(releases), np.array(div_rises)


@pytest.mark.parametrize("phase", [0.1, 0.5, 0.9])
def test_preset_leads_are_whole_cycles_for_releases_at_one_phase(phase):
    counts = [0, 1, 5, 10, 16, 31]
    clock, releases, div_rises = preset_edges(counts, [phase] * 6)
    cycles, errors = div32_bench.preset_leads(releases, clock, div_rises, counts, 44 * PERIOD)
    assert errors == pytest.approx(np.zeros(6), abs=1e-9)
    assert cycles[0] == pytest.approx(37 + phase + 60e-12 / PERIOD, abs=1e-9)
    assert cycles[-1] == pytest.approx(6 + phase + 60e-12 / PERIOD, abs=1e-9)


def test_preset_leads_refuse_releases_at_different_phases():
    counts = [0, 1, 5]
    clock, releases, div_rises = preset_edges(counts, [0.5, 0.5, 0.6])
    with pytest.raises(ValueError, match="phase"):
        div32_bench.preset_leads(releases, clock, div_rises, counts, 44 * PERIOD)
    # Across the wrap of a cycle the phases still agree.
    clock, releases, div_rises = preset_edges(counts, [0.99, 0.01, 0.99])
    div32_bench.preset_leads(releases, clock, div_rises, counts, 44 * PERIOD)


def test_preset_leads_with_count_0_anywhere_and_a_late_edge():
    counts = [5, 0, 31]
    clock, releases, div_rises = preset_edges(counts, [0.5, 0.5, 0.5], late_cycles=[0.0, 0.0, 0.3])
    _, errors = div32_bench.preset_leads(releases, clock, div_rises, counts, 44 * PERIOD)
    assert errors == pytest.approx([0.0, 0.0, -0.3], abs=1e-9)
    clock, releases, div_rises = preset_edges(counts, [0.5, 0.5, 0.5], late_cycles=[0.0, 1.0, 0.0])
    _, errors = div32_bench.preset_leads(releases, clock, div_rises, counts, 44 * PERIOD)
    assert errors == pytest.approx([1.0, 0.0, 1.0], abs=1e-9)


@pytest.mark.parametrize("errors, worst", [([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3),
                                           ([0.2, -0.1], 0.2), ([-0.1, 0.2], 0.2)])
def test_worst_preset_error_in_either_order(errors, worst):
    assert div32_bench.worst_error(errors) == pytest.approx(worst)


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")]])
def test_worst_preset_error_refuses_missing_values(errors):
    with pytest.raises(ValueError):
        div32_bench.worst_error(errors)


def test_preset_leads_refuse_missing_or_garbled_input():
    counts = [0, 1, 5]
    clock, releases, div_rises = preset_edges(counts, [0.5, 0.5, 0.5])
    limit = 44 * PERIOD
    with pytest.raises(ValueError, match="releases"):
        div32_bench.preset_leads(releases[:2], clock, div_rises, counts, limit)
    with pytest.raises(ValueError, match="count 0"):
        div32_bench.preset_leads(releases, clock, div_rises, [1, 2, 5], limit)
    with pytest.raises(ValueError, match="count 0"):
        div32_bench.preset_leads(releases, clock, div_rises, [0, 0, 5], limit)
    with pytest.raises(ValueError, match="count 0"):
        div32_bench.preset_leads([releases[0], np.nan, releases[2]], clock, div_rises, counts, limit)
    with pytest.raises(ValueError, match="no DIV edge"):
        div32_bench.preset_leads(releases, clock, np.delete(div_rises, 1), counts, limit)
    with pytest.raises(ValueError, match="no DIV edge"):
        div32_bench.preset_leads(releases, clock, div_rises, counts, 10 * PERIOD)
    with pytest.raises(ValueError, match="span"):
        div32_bench.preset_leads(releases, clock[:100], div_rises, counts, limit)
    with pytest.raises(ValueError, match="ascending"):
        div32_bench.preset_leads(releases, clock[::-1], div_rises, counts, limit)


def pwl_points(text):
    values = [float(value) for value in text.split()]
    return np.array(values[::2]), np.array(values[1::2])


def test_preset_schedule_loads_each_count_while_held():
    counts = (0, 1, 5, 10, 16, 31)
    hold_pwl, trims, stop_s = div32_bench.preset_schedule(VDD, counts, PERIOD)
    hold_t, hold_v = pwl_points(hold_pwl)
    time = np.arange(0, stop_s, 1e-12)
    hold = np.interp(time, hold_t, hold_v)
    releases = div32_bench.crossings(time, hold, VDD / 2, "fall")
    rises = div32_bench.crossings(time, hold, VDD / 2, "rise")
    assert releases.size == len(counts) and rises.size == len(counts) - 1
    assert np.diff(releases) / PERIOD == pytest.approx(np.full(len(counts) - 1, 56.0), abs=1e-6)
    assert stop_s - releases[-1] == pytest.approx(div32_bench.PRESET_RUN_PERIODS * PERIOD, abs=25e-12)
    bits = [pwl_points(line.split("pwl(")[1].rstrip(")")) for line in trims.splitlines()]
    assert [line.split()[0] for line in trims.splitlines()] == [f"vtrim{bit}" for bit in range(5)]
    for index, count in enumerate(counts):
        # From the hold rise before the release to the release itself, every bit is the count's.
        start = rises[index - 1] if index else 0.0
        window = (time >= start) & (time <= releases[index])
        for bit, (points_t, points_v) in enumerate(bits):
            levels = np.interp(time[window], points_t, points_v)
            assert np.all(levels == (VDD if count >> bit & 1 else 0.0))


# DIVIDER: TANK, FREQUENCY, POWER, BAND
def test_tank_swing_takes_the_smaller_side_in_either_order():
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.sin(2 * np.pi * 3.2e9 * time)
    p = 0.9 + 0.6 * wave
    n = 0.8 - 0.5 * wave
    for first, second in ((p, n), (n, p)):
        amplitude, single_pp, common_mode = div32_bench.tank_swing(first, second)
        assert amplitude == pytest.approx(1.1, rel=1e-4)
        assert single_pp == pytest.approx(1.0, rel=1e-4)
        assert common_mode == pytest.approx(0.85, abs=1e-3)


def test_tank_swing_refuses_garbled_waves():
    with pytest.raises(ValueError):
        div32_bench.tank_swing([0.9, 1.0, np.nan], [0.9, 0.8, 0.7])
    with pytest.raises(ValueError):
        div32_bench.tank_swing([0.9, 1.0, 1.1], [0.9, 0.8])


def test_frequency_and_power():
    assert div32_bench.frequency_ghz(np.arange(50) / 3.2e9) == pytest.approx(3.2)
    with pytest.raises(ValueError):
        div32_bench.frequency_ghz([1e-9])
    assert div32_bench.supply_mw(-0.6e-3, 1.8) == pytest.approx(1.08)
    assert div32_bench.supply_mw(0.6e-3, 1.8) == pytest.approx(-1.08)
    with pytest.raises(ValueError):
        div32_bench.supply_mw(None, 1.8)


def test_band_for_3g2_between_the_range_ends():
    top, bottom = {"ghz": 3.36}, {"ghz": 3.02}
    assert div32_bench.band_for(top, bottom) == 15
    assert div32_bench.band_for(top, bottom, 3.35) == 1
    with pytest.raises(div32_bench.ngspice.SimulationError):
        div32_bench.band_for({"ghz": 3.15}, bottom)


# QUADRATURE
def four_phases(late_ps, duty_pct=(50, 50, 50, 50), periods=6):
    """ck0, ck90, ck180, ck270 at 1.6 GHz, each late by its own offset, or by one offset a period."""
    period = 1 / 1.6e9
    time = np.arange(0, (periods + 1) * period, 0.25e-12)
    waves = {}
    for index, name in enumerate(quadrature_bench.PHASES):
        rises = 0.1e-9 + index * period / 4 + np.asarray(late_ps[index]) * 1e-12 + np.arange(periods) * period
        waves[name] = square(time, rises, rises + duty_pct[index] / 100 * period)
    return time, waves, period


@pytest.mark.parametrize("late_ps, worst_ps", [((0, 3, 1, 0), 3.0), ((0, -1, -4, 0), 4.0)])
def test_quadrature_worst_spacing_in_either_order(late_ps, worst_ps):
    time, waves, period = four_phases(late_ps)
    error, measured, _ = quadrature_bench.quadrature(time, waves, VDD)
    assert abs(error) * 1e12 == pytest.approx(worst_ps, abs=0.01)
    assert measured * 1e12 == pytest.approx(period * 1e12, rel=1e-6)


# ck90 is 1 ps late in every round but one, where ck90 and ck180 are off by the given amount and
# half of it. That round's edges lie inside the record, so the mean period stays exact.
@pytest.mark.parametrize("late_round", [1, 4])
@pytest.mark.parametrize("late_ps", [4.0, -4.0])
def test_quadrature_worst_spacing_over_every_round(late_round, late_ps):
    ck90 = np.ones(6)
    ck90[late_round] = late_ps
    ck180 = np.zeros(6)
    ck180[late_round] = late_ps / 2
    time, waves, period = four_phases((0, ck90, ck180, 0))
    error, measured, _ = quadrature_bench.quadrature(time, waves, VDD)
    assert measured * 1e12 == pytest.approx(period * 1e12, rel=1e-6)
    assert error * 1e12 == pytest.approx(late_ps, abs=0.01)


def test_quadrature_sign_follows_the_late_phase():
    time, waves, _ = four_phases((0, 3, 0, 0))
    error, _, _ = quadrature_bench.quadrature(time, waves, VDD)
    assert error * 1e12 == pytest.approx(3.0, abs=0.01)
    time, waves, _ = four_phases((0, -3, 0, 0))
    error, _, _ = quadrature_bench.quadrature(time, waves, VDD)
    assert error * 1e12 == pytest.approx(-3.0, abs=0.01)


@pytest.mark.parametrize("duty, worst", [((50, 45, 52, 50), 45), ((50, 47, 54, 50), 54)])
def test_quadrature_duty_furthest_from_half(duty, worst):
    time, waves, _ = four_phases((0, 0, 0, 0), duty)
    assert quadrature_bench.quadrature(time, waves, VDD)[2] == pytest.approx(worst, abs=0.05)


def test_quadrature_needs_edges_on_every_phase():
    time, waves, _ = four_phases((0, 0, 0, 0))
    waves["ck180"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        quadrature_bench.quadrature(time, waves, VDD)
    with pytest.raises(ValueError):
        quadrature_bench.supply_mw(float("nan"), VDD)
    assert quadrature_bench.supply_mw(-2e-3, VDD) == pytest.approx(3.6)


# QUADRATURE BENCH: FEEDBACK DIVIDER
TANK = 1e-9 + np.arange(80) / 3.2e9
RELEASE = TANK[2] + 0.3 / 3.2e9


@pytest.mark.parametrize("first", [0.5, 6.5, 9.9])
def test_division_reads_the_first_edge_and_a_period_of_32(first):
    div = RELEASE + (first + np.array([0, 32])) / 3.2e9
    fails, measured, periods = quadrature_bench.division(TANK, div, RELEASE)
    assert fails == 0
    assert measured == pytest.approx(first, abs=1e-6)
    assert periods == pytest.approx([32.0])


@pytest.mark.parametrize("div_cycles", [[6.5, 22.5], [6.5, 39.5], [6.5, 70.5], [12.5, 44.5], [6.5], []])
def test_division_fails_on_a_wrong_period_a_late_first_edge_or_a_missing_edge(div_cycles):
    div = RELEASE + np.array(div_cycles, dtype=float) / 3.2e9
    fails, first, periods = quadrature_bench.division(TANK, div, RELEASE)
    assert fails == 1
    assert np.isnan(first) == (not div_cycles)


def test_division_ignores_div_edges_before_the_release_and_after_the_record():
    div = RELEASE + np.array([-20.0, -4.0, 6.5, 38.5, 200.0]) / 3.2e9
    fails, first, periods = quadrature_bench.division(TANK, div, RELEASE)
    assert (fails, round(first, 6)) == (0, 6.5)
    assert periods == pytest.approx([32.0])


@pytest.mark.parametrize("tank, release", [(TANK[::-1], RELEASE), (TANK[:1], RELEASE), (TANK, TANK[0] - 1e-9),
                                           (TANK, float("nan")), (np.where(TANK > 2e-9, np.nan, TANK), RELEASE)])
def test_division_refuses_a_garbled_tank_or_release(tank, release):
    with pytest.raises(ValueError):
        quadrature_bench.division(tank, RELEASE + np.array([6.5, 38.5]) / 3.2e9, release)


# STANDBY
def test_standby_current_adds_both_domains_with_the_source_sign():
    values = {"i(vsupply_dco)": -250e-6, "i(vsupply)": -12e-6}
    figures = standby_bench.standby_figures(values)
    assert figures["standby_ua"] == pytest.approx(262)
    assert figures["standby_dco_ua"] == pytest.approx(250)
    assert figures["standby_vdd_ua"] == pytest.approx(12)


def test_standby_current_needs_both_supplies():
    with pytest.raises(ValueError):
        standby_bench.standby_figures({"i(vsupply_dco)": -250e-6})


def test_standby_reads_the_printed_currents_and_levels():
    log = (CASES / "standby_op.log").read_text()
    values = standby_bench.print_values(log)
    assert standby_bench.standby_figures(values)["standby_ua"] == pytest.approx(268.5)
    assert values["v(ck0)"] == pytest.approx(0.0)
    garbled = standby_bench.print_values(log.replace("i(vsupply) =", "i(vsupply) :"))
    with pytest.raises(ValueError):
        standby_bench.standby_figures(garbled)


def test_outputs_between_the_rails_are_undefined():
    levels = {"ck0": 0.01, "div": 0.9, "t2": 1.79, "ck90": 1.5}
    assert standby_bench.undefined_outputs(levels, VDD) == ["ck90", "div"]
    with pytest.raises(ValueError):
        standby_bench.undefined_outputs({}, VDD)


def test_standby_levels_and_ports():
    levels = standby_bench.logic_levels(VDD)
    assert levels["dco_en"] == 0 and levels["tdc_en"] == 0 and levels["div_hold"] == VDD
    assert [levels[f"coarse{bit}"] for bit in range(5)] == [0, 0, 0, 0, VDD]
    assert sum(levels[f"fine{unit}"] == VDD for unit in range(64)) == 32
    assert [levels[f"div_trim{bit}"] for bit in range(5)] == [0] * 5
    ports = standby_bench.pll_ports()
    assert ports[ports.index("div_hold"):ports.index("div_hold") + 6] == ["div_hold"] + [f"div_trim{bit}" for bit in range(5)]
    assert ports[:3] == ["vdd_dco", "vdd", "vss"]
    assert "dco_en" in ports and "t2" in ports and len(ports) == len(set(ports))
    with pytest.raises(standby_bench.ngspice.SimulationError):
        standby_bench.pll_ports(CASES / "standby_not_pll.spice")


# RELEASE FIGURES
@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_release_figures_take_the_longest_and_latest_either_way(order):
    counts = np.array([9, 11])[list(order)]
    delays = np.array([1.5e-9, 2.0e-9])[list(order)]
    offsets = np.array([10e-12, 40e-12])[list(order)]
    found = div32_bench.release_figures(counts, delays, offsets)
    assert found["cycles_max"] == 11
    assert found["cycles_min"] == 9
    assert found["delay_max_s"] * 1e12 == pytest.approx(2000.0)
    assert found["offset_mean_s"] * 1e12 == pytest.approx(25.0)
    assert found["offset_spread_s"] * 1e12 == pytest.approx(30.0)


@pytest.mark.parametrize("delays", [[], [1e-9, float("nan")]])
def test_release_figures_refuse_missing_releases(delays):
    with pytest.raises(ValueError):
        div32_bench.release_figures([10] * len(delays), delays, [0.0] * len(delays))


# QUADRATURE BENCH OUTPUT
def quadrature_record(late_ps=(0, 3, 0, 0), duty_pct=(50, 46, 50, 50), div_cycles=(6.5, 38.5)):
    """Tank at 3.2 GHz, the four phases at 1.6 GHz, the buffer's clock and DIV edges div_cycles tank
    cycles after the divider's release, over the bench's whole run."""
    period = 1 / 1.6e9
    stop = quadrature_bench.STOP_S
    time = np.arange(0, stop, 0.25e-12)
    tank = 0.6 * np.sin(2 * np.pi * 3.2e9 * time)
    columns = [time, 0.9 + tank / 2, 0.9 - tank / 2]
    for index in range(4):
        rises = 0.1e-9 + index * period / 4 + late_ps[index] * 1e-12 + np.arange(int(stop / period)) * period
        columns.append(square(time, rises, rises + duty_pct[index] / 100 * period))
    clock = 20e-12 + np.arange(int(stop * 3.2e9)) / 3.2e9
    columns.append(square(time, clock, clock + 0.5 / 3.2e9))
    div = quadrature_bench.RELEASE_S + np.asarray(div_cycles) / 3.2e9
    columns.append(square(time, div, div + 8 / 3.2e9))
    return columns


def quadrature_run(log, **record):
    def run(deck, workdir, name):
        assert "xdivider vdiv 0 p n nb_cml en ip in qp qn cml_div2" in deck
        assert "xbuffer vclock 0 p n en clk dco_buffer" in deck
        write_table(Path(workdir) / wrdata_name(deck), quadrature_record(**record))
        return log
    return run


MEASURES = """divider_a           =  -2.500000e-03 from=  1.000000e-08 to=  1.500000e-08
buffers_a           =  -7.000000e-03 from=  1.000000e-08 to=  1.500000e-08
clock_a             =  -5.000000e-04 from=  1.000000e-08 to=  2.440000e-08
"""


def test_quadrature_bench_prints_its_figures(signoff_corner, monkeypatch, capsys):
    monkeypatch.setattr(quadrature_bench.ngspice, "run", quadrature_run(MEASURES))
    fake_usage(quadrature_bench, monkeypatch, {-1: 84.0}, process_s=(10.0, 16.0))
    quadrature_bench.main()
    figures = printed(capsys.readouterr().out)
    assert figures == {"dco_ghz": "3.2000", "tank_swing_v": "0.6000", "output_ghz": "1.6000", "error_ps": "3.000",
                       "error_signed_ps": "3.000", "duty_pct": "46.00", "divider_mw": "4.500", "buffers_mw": "12.600",
                       "power_mw": "17.100", "div_fails": "0", "div_first_cycles": "6.50", "div_ratio": "32.000",
                       "clock_swing_v": "1.800", "clock_mw": "0.900", "cpu_min": "1.50"}
    assert (signoff_corner / "division.csv").read_text().splitlines()[1:] == ["6.500,", ",32.000"]


@pytest.mark.parametrize("div_cycles, first, ratio", [((6.5, 22.5), "6.50", "16.000"), ((14.5,), "14.50", None)])
def test_quadrature_bench_prints_a_failed_division_with_the_phases(signoff_corner, monkeypatch, capsys,
                                                                    div_cycles, first, ratio):
    monkeypatch.setattr(quadrature_bench.ngspice, "run", quadrature_run(MEASURES, div_cycles=div_cycles))
    quadrature_bench.main()
    figures = printed(capsys.readouterr().out)
    assert (figures["div_fails"], figures["div_first_cycles"], figures.get("div_ratio")) == ("1", first, ratio)
    assert figures["error_ps"] == "3.000"


@pytest.mark.parametrize("missing", ["buffers_a", "clock_a"])
def test_quadrature_bench_needs_every_supply_measure(signoff_corner, monkeypatch, missing):
    log = "\n".join(line for line in MEASURES.splitlines() if not line.startswith(missing))
    monkeypatch.setattr(quadrature_bench.ngspice, "run", quadrature_run(log))
    with pytest.raises(quadrature_bench.ngspice.SimulationError, match=missing):
        quadrature_bench.main()


# DIV32 BENCH OUTPUT
def spice_number(text):
    return float(text[:-1]) * 1e-9 if text.endswith("n") else float(text)


def trim_level(source, time):
    """Level of a DC or PWL source at a time."""
    if not source.startswith("pwl("):
        return float(source)
    values = [spice_number(value) for value in source[4:-1].split()]
    return float(np.interp(time, values[::2], values[1::2]))


def div32_simulator(toggle_ghz, release_cycles=(5, 6), edge_s=60e-12, lost_cycles=None):
    """Stands in for ngspice on the div32 decks.

    The oscillator runs at 3.35 GHz less 10 MHz a band and 20 MHz over the fine range, so band 14
    with half the units runs at 3.2 GHz. The buffer's clock follows the tank by 20 ps, and DIV rises
    edge_s after the clock edge that ends each count. The first count after a release takes one of
    release_cycles, the first for a release in the first half of a clock cycle, and 31 less the count
    loaded on the trim bits more, except that lost_cycles[count] more; every later count takes 32 edges,
    or 16 above toggle_ghz. Each run's hold releases and DIV edges are kept for the expected figures."""
    made = {}

    def run(deck, workdir, name):
        vdd = 1.8
        stop = float(re.search(r"^\.tran \S+ (\S+)", deck, re.MULTILINE).group(1))
        hold_pwl = re.search(r"^vhold hold_source 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
        sine = re.search(r"^vtp tank_p 0 sin\(\S+ \S+ (\S+)g", deck, re.MULTILINE)
        if sine:
            frequency, amplitude, step = float(sine.group(1)) * 1e9, 0.4, 4e-12
        else:
            codes = dict(re.findall(r"^v([cf]\d+) \S+ 0 (\S+)$", deck, re.MULTILINE))
            coarse = sum(1 << bit for bit in range(5) if float(codes[f"c{bit}"]) > 0)
            units = sum(float(codes[f"f{unit}"]) > 0 for unit in range(64))
            frequency = 3.35e9 - 10e6 * coarse - 20e6 * units / 64
            amplitude, step = 0.45 + coarse / 1000, 2e-12
        time = np.arange(0, stop + step / 2, step)
        tank = amplitude * np.sin(2 * np.pi * frequency * time)
        clock = np.arange(int(stop * frequency) + 1) / frequency + 20e-12
        hold = np.interp(time, [spice_number(value) for value in hold_pwl[::2]],
                         [spice_number(value) for value in hold_pwl[1::2]])
        falls = div32_bench.crossings(time, hold, vdd / 2, "fall")
        rises = div32_bench.crossings(time, hold, vdd / 2, "rise")
        trims = dict(re.findall(r"^vtrim(\d) trim\d 0 (.*)$", deck, re.MULTILINE))
        assert sorted(trims) == [str(bit) for bit in range(5)]
        ratio = 32 if frequency <= toggle_ghz * 1e9 + 1 else 16
        div_rises, div_falls = [], []
        for release in falls:
            count = sum(1 << int(bit) for bit, source in trims.items() if trim_level(source, release) > vdd / 2)
            ends = rises[rises > release]
            end = min(ends[0] if ends.size else stop, stop - 0.1e-9)
            phase = (release - clock[0]) * frequency % 1.0
            launch = (np.nonzero(clock > release)[0][0] + release_cycles[int(phase >= 0.5)] - 1 + 31 - count
                      + (lost_cycles or {}).get(count, 0))
            while launch < clock.size and clock[launch] + edge_s < end:
                div_rises.append(clock[launch] + edge_s)
                div_falls.append(min(clock[min(launch + ratio // 2, clock.size - 1)] + edge_s, end))
                launch += ratio
        made[name] = {"falls": falls, "div_rises": np.array(div_rises)}
        div = square(time, div_rises, div_falls)
        clk = square(time, clock, clock + 0.5 / frequency)
        write_table(Path(workdir) / wrdata_name(deck),
                    [time, 0.9 + tank / 2, 0.9 - tank / 2, clk, hold, div])
        return "supply_a            =  -7.300000e-04 from=  8.000000e-09 to=  6.000000e-08\n"

    return run, made


def test_div32_bench_prints_its_figures(signoff_corner, monkeypatch, capsys):
    run, made = div32_simulator(toggle_ghz=6.0)
    monkeypatch.setattr(div32_bench.ngspice, "run", run)
    fake_usage(div32_bench, monkeypatch, {-1: 54.0}, process_s=(5.0, 11.0))
    div32_bench.main()
    figures = printed(capsys.readouterr().out)

    # Releases after the first: the bench judges the latest first DIV edge.
    nominal = made["dco_b14_u32"]
    delays = [nominal["div_rises"][nominal["div_rises"] > release][0] - release for release in nominal["falls"][1:]]
    assert len(delays) == div32_bench.RELEASES
    # Count 0 is loaded first, and the stand-in's clock runs at exactly 3.2 GHz.
    preset = made["preset"]
    first_cycles = (preset["div_rises"][preset["div_rises"] > preset["falls"][0]][0] - preset["falls"][0]) * 3.2e9
    assert figures == {"toggle_max_ghz": "6.000", "toggle_fail_ghz": "6.500", "dco_top_ghz": "3.3500",
                       "dco_bottom_ghz": "3.0200", "dco_ghz": "3.2000", "band": "14", "ratio": "32.000",
                       "ratio_top": "32.000", "tank_swing_v": "0.4640", "release_cycles": "6",
                       "release_cycles_min": "5", "release_ps": f"{max(delays) * 1e12:.1f}",
                       "release_edge_ps": "60.0", "release_edge_spread_ps": "0.00",
                       "preset_error_cycles": "0.000", "preset_first_cycles": f"{first_cycles:.3f}",
                       "power_mw": "1.314", "cpu_min": "1.00"}
    record = (signoff_corner / "div32_record.csv").read_text()
    assert "6.000,1" in record and "6.500,0" in record
    assert "\n0,36." in record and "\n31,5." in record


def test_div32_bench_fails_on_a_count_a_cycle_off(signoff_corner, monkeypatch):
    run, _ = div32_simulator(toggle_ghz=6.0, lost_cycles={5: 1})
    monkeypatch.setattr(div32_bench.ngspice, "run", run)
    with pytest.raises(div32_bench.ngspice.SimulationError, match="whole-cycle leads"):
        div32_bench.main()
    record = (signoff_corner / "div32_record.csv").read_text()
    assert "\n5,32." in record and ",-1.0000" in record


def test_div32_bench_fails_below_4_ghz(signoff_corner, monkeypatch):
    run, _ = div32_simulator(toggle_ghz=3.0)
    monkeypatch.setattr(div32_bench.ngspice, "run", run)
    with pytest.raises(div32_bench.ngspice.SimulationError, match="DIV periods"):
        div32_bench.main()

