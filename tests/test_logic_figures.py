import csv
import json

import numpy as np
import pytest

from model import logic_figures as figures
from model import registers as reg

LSB = 78.56
COLUMNS = ("cycle", "label", "standby", "coarse", "units", "lock", "dco_en", "tdc_en", "force_hi", "force_lo",
           "div_hold", "div_trim", "status", "tin_ps", "error_ps", "frequency_mhz")


def columns(error_ps, lock=None, coarse=13, div_hold=None, status=None):
    error = np.asarray(error_ps, dtype=float)
    size = error.size
    return {"cycle": np.arange(size, dtype=float), "error_ps": error,
            "lock": np.zeros(size) if lock is None else np.asarray(lock, dtype=float),
            "coarse": np.broadcast_to(np.asarray(coarse, dtype=float), (size,)).copy(),
            "div_hold": np.zeros(size) if div_hold is None else np.asarray(div_hold, dtype=float),
            "status": np.zeros(size) if status is None else np.asarray(status, dtype=float),
            "units": np.full(size, 38.0)}


def write_trace(folder, corner, name, data, marks, error=None):
    folder.mkdir(parents=True, exist_ok=True)
    size = len(data["error_ps"])
    with open(folder / f"{corner}_{name}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for index in range(size):
            row = {key: 0 for key in COLUMNS}
            row.update({key: data[key][index] for key in data})
            row["cycle"], row["label"] = index, "cold"
            writer.writerow(row)
    (folder / f"{corner}_{name}.json").write_text(json.dumps({"marks": marks, "error": error}))


def settling(cycles=600, settle=300, lock_at=350, noise_ps=2.0):
    """300 ps falling linearly to 50 ps at 'settle', then alternating +-noise_ps."""
    error = np.where(np.arange(cycles) < settle, 50.0 + 250.0 * (1 - np.arange(cycles) / settle), 0.0)
    error[settle:] = noise_ps * (-1.0) ** np.arange(cycles - settle)
    lock = (np.arange(cycles) >= lock_at).astype(float)
    return columns(error, lock)


# MEASUREMENTS

def test_settle_cycle_of_a_step_into_quiet():
    error = np.r_[np.full(100, 50.0), np.full(100, 2.0)]
    assert figures.settle_cycle(error, 0) == 100
    assert figures.settle_cycle(error, 40) == 100
    error[150] = np.nan
    assert figures.settle_cycle(error, 0) == 151


def test_settle_cycle_needs_two_windows_after_it():
    assert figures.settle_cycle(np.r_[np.full(100, 50.0), np.full(31, 2.0)], 0) is None
    assert figures.settle_cycle(np.r_[np.full(100, 50.0), np.full(32, 2.0)], 0) == 100
    assert figures.settle_cycle(np.full(200, 10.0), 0) is None


def test_settled_rms_of_the_last_cycles():
    error = np.r_[np.full(10, 100.0), np.tile([3.0, -4.0], 16)]
    assert figures.settled_rms(error) == pytest.approx(np.sqrt(12.5))
    assert figures.settled_rms(error, 4, stop=12) == pytest.approx(np.sqrt((2 * 100 ** 2 + 9 + 16) / 4))
    error[-1] = np.nan
    assert figures.settled_rms(error) == float("inf")
    with pytest.raises(ValueError):
        figures.settled_rms(np.ones(31))


def test_releases_and_first_edge():
    assert list(figures.releases([1, 1, 0, 0, 1, 0, 0])) == [2, 5]
    assert figures.first_edge_error([np.nan, 7.0, np.nan, 5.0, 6.0], 2) == 5.0
    assert np.isnan(figures.first_edge_error([1.0, np.nan], 1))


def test_false_lock_counts_lock_beyond_four_codes_or_without_div():
    error = [0.0, 5 * LSB, -5 * LSB, np.nan, 3 * LSB]
    assert figures.false_lock_cycles([1, 1, 0, 1, 1], error, LSB) == 2


def test_shift_window_from_the_status_state():
    state = np.r_[np.full(50, figures.ACQUIRE), np.full(30, figures.TRACK)] << figures.STATE_SHIFT
    error = np.r_[np.full(30, 200.0), np.full(50, 10.0)]
    assert figures.shift_window(error, state, 0, LSB) == (50, 20)
    assert figures.shift_window(error, np.full(80, figures.ACQUIRE << 4), 0, LSB) == (None, None)


# JUDGES

def test_cold_lock_within_its_limits_passes():
    found, reasons = figures.judge_cold_lock(settling(), {"start": 0}, LSB)
    assert reasons == []
    assert found["settle_us"] == pytest.approx(3.0) and found["lock_flag_us"] == pytest.approx(3.5)
    assert found["settled_ps"] == pytest.approx(2.0) and found["false_lock"] == 0


def test_cold_lock_too_slow_or_falsely_flagged_fails():
    slow, reasons = figures.judge_cold_lock(settling(900, 700, 750), {"start": 50}, LSB)
    assert slow["settle_us"] == pytest.approx(6.5) and len(reasons) == 1
    early = settling(lock_at=100)
    found, reasons = figures.judge_cold_lock(early, {"start": 0}, LSB)
    assert found["false_lock"] == int(np.sum(np.abs(early["error_ps"][100:]) > 4 * LSB)) == 0
    early["error_ps"][100:140] = 400.0
    found, reasons = figures.judge_cold_lock(early, {"start": 0}, LSB)
    assert found["false_lock"] == 40 and any("lock reported" in reason for reason in reasons)
    _, reasons = figures.judge_cold_lock(columns(np.full(600, 2.0)), {"start": 0}, LSB)
    assert reasons == ["lock never reported"]


def test_realignment_within_two_hundred_ps():
    data = columns(np.r_[np.nan, 900.0, np.nan, np.nan, 150.0, np.full(5, 3.0)], div_hold=[1, 0, 1, 1, 0] + [0] * 5)
    found, reasons = figures.judge_realignment_trim(data, {}, LSB)
    assert found == {"releases": 2, "first_release_ps": 900.0, "realigned_ps": 150.0} and reasons == []
    data["error_ps"][4] = -250.0
    assert figures.judge_realignment_trim(data, {}, LSB)[1]


def test_relocks_each_judged_from_its_wake():
    quick, slow = settling(200, 60, 80), settling(300, 150, 170)
    data = {key: np.r_[quick[key], slow[key]] for key in quick}
    found, reasons = figures.judge_relocks(data, {"wake_0": 0, "wake_1": 200}, LSB)
    assert found["relock_us_worst"] == pytest.approx(1.5)
    assert reasons == ["wake 1: phase not under 10 ps within 1 us (1.50)"]


def test_calibration_that_cannot_succeed():
    data = columns(np.full(100, np.nan))
    stuck = {"flags_0": reg.GAIN_RANGE, "flags_1": reg.RINGS_STUCK}
    assert figures.judge_rings_stuck(data, stuck, LSB)[1] == []
    assert figures.judge_rings_stuck(data, dict(stuck, flags_1=reg.GAIN_RANGE), LSB)[1] == [
        "flags_1: not flagged (0x4)"]
    assert figures.judge_rings_stuck(data, dict(stuck, flags_0=reg.OUTSIDE_BANDS), LSB)[1] == [
        "flags_0: not flagged (0x8)"]
    assert figures.judge_rings_stuck(data, {}, LSB)[1] == ["no flags read", "flags_0: not flagged (0x0)"]
    data["lock"][50] = 1
    _, reasons = figures.judge_outside_bands(data, {"flags_0": reg.OUTSIDE_BANDS, "flags_1": reg.OUTSIDE_BANDS}, LSB)
    assert reasons == ["lock reported in 1 cycles"]


def test_band_must_stay_through_the_step():
    data = settling(400, 200, 250)
    assert figures.judge_band_stays(data, {"step_0": 0}, LSB)[1] == []
    data["coarse"][100:] = 14
    found, reasons = figures.judge_band_stays(data, {"step_0": 0}, LSB)
    assert found["band_moves"] == 1 and reasons == ["step 0: band moved from 13 to 14"]


def test_gear_shift_runs_judged_over_cycles_118_to_150():
    data = columns(np.r_[np.full(118, 50.0), np.full(32, 6.0), np.full(10, 80.0)])
    found, reasons = figures.judge_gear_shift_cold(data, {"step_0": 0}, LSB)
    assert found["rms_ps_worst"] == pytest.approx(6.0) and reasons == []
    data["error_ps"][130] = 60.0
    found, reasons = figures.judge_gear_shift_cold(data, {"step_0": 0}, LSB)
    assert found["rms_ps_worst"] == pytest.approx(np.sqrt((31 * 36 + 3600) / 32)) and len(reasons) == 1
    assert figures.judge_gear_shift_cold(columns(np.zeros(100)), {"step_0": 0}, LSB)[1]


def test_shift_window_limit():
    state = np.r_[np.full(60, figures.ACQUIRE), np.full(40, figures.TRACK)] << figures.STATE_SHIFT
    data = columns(np.r_[np.full(35, 200.0), np.full(65, 5.0)], status=state)
    found, reasons = figures.judge_shift_window(data, {"wake_0": 0}, LSB)
    assert found["window_cycles_worst"] == 25 and reasons == []
    data["error_ps"][35] = -100.0
    found, reasons = figures.judge_shift_window(data, {"wake_0": 0}, LSB)
    assert found["window_cycles_worst"] == 24
    data["error_ps"][34:36] = 5.0
    data["error_ps"][33] = 100.0
    assert figures.judge_shift_window(data, {"wake_0": 0}, LSB)[1] == [
        "wake 0: the shift came 26 cycles after the phase settled within one code"]


def test_band_step_must_be_one_band_up():
    data = settling(500, 50, 60)
    data["coarse"][300:] = 14
    found, reasons = figures.judge_freeze_at_band_step(data, {"drift": 100, "band": 13}, LSB)
    assert found["band_moves"] == 1 and reasons == []
    data["coarse"][350:] = 15
    assert figures.judge_freeze_at_band_step(data, {"drift": 100, "band": 13}, LSB)[1]
    data["coarse"][300:] = 12
    assert figures.judge_freeze_at_band_step(data, {"drift": 100, "band": 13}, LSB)[1]


def test_loss_of_lock_needs_the_drop_the_flag_and_the_recovery():
    data = settling(600, 300, 350)
    found, reasons = figures.judge_loss_of_lock(data, {"step": 0, "lost": 10, "flags": reg.LOSS_OF_LOCK}, LSB)
    assert found["lost_cycles"] == 10 and reasons == []
    assert figures.judge_loss_of_lock(data, {"step": 0, "lost": 10, "flags": 0}, LSB)[1] == ["loss of lock not flagged"]
    assert figures.judge_loss_of_lock(data, {"step": 0}, LSB)[1] == ["lock never dropped after the frequency step"]


def beyond(cold=300, settle=700, band=13):
    """Moved at 100, a cold calibration forcing TIN low from 'cold', quiet from 'settle', lock 50 later."""
    data = settling(settle + 200, settle, settle + 50)
    state = np.full(settle + 200, figures.ACQUIRE)
    data["force_lo"] = np.zeros(settle + 200)
    if cold is not None:
        state[cold:cold + 200] = figures.CALIBRATE
        data["force_lo"][cold:cold + 20] = 1
    data["status"] = (state << figures.STATE_SHIFT).astype(float)
    data["coarse"][settle:] = band
    return data


def test_a_move_beyond_the_band_locks_on_another_band_without_failing():
    marks = {"moved": 100, "band_before": 14, "reach_units": 20.0}
    found, reasons = figures.judge_beyond_band(beyond(), marks, LSB)
    assert reasons == []
    assert found["settle_us"] == pytest.approx(4.0) and found["cold_start_us"] == pytest.approx(2.0)
    assert (found["band_before"], found["band_after"], found["failed_cycles"]) == (14, 13, 0)

    data = beyond()
    data["status"][500:520] = figures.FAILED << figures.STATE_SHIFT
    assert figures.judge_beyond_band(data, marks, LSB)[1] == ["20 cycles in the failed state"]
    assert figures.judge_beyond_band(beyond(band=14), marks, LSB)[1] == ["still on band 14"]
    assert figures.judge_beyond_band(beyond(), dict(marks, reach_units=-4.0), LSB)[1] == [
        "band 13 reaches 3.2 GHz at -4.0 units"]
    data = beyond()
    data["lock"][-1] = 0
    assert figures.judge_beyond_band(data, marks, LSB)[1] == ["not locked at the end"]


def test_a_move_beyond_the_band_is_timed_from_the_cold_calibration():
    marks = {"moved": 100, "band_before": 14, "reach_units": 20.0}
    found, reasons = figures.judge_beyond_band(beyond(cold=150, settle=800), marks, LSB)
    assert found["settle_us"] == pytest.approx(6.5)
    assert reasons == ["phase not under 10 ps within 6 us (6.50)"]
    found, reasons = figures.judge_beyond_band(beyond(cold=None, settle=800), dict(marks, drift_end=300), LSB)
    assert found["settle_us"] == pytest.approx(5.0) and np.isnan(found["cold_start_us"]) and reasons == []
    assert figures.judge_beyond_band(beyond(), {"moved": 100}, LSB)[1] == ["no move recorded"]


def test_register_writes_each_refused_alone():
    writes = [{"write": "a", "flagged": True, "changed": [], "outputs_kept": True},
              {"write": "b", "flagged": False, "changed": [3], "outputs_kept": False}]
    found, reasons = figures.judge_register_refusals(columns(np.zeros(4)), {"writes": writes}, LSB)
    assert found == {"writes": 2, "missed": 3}
    assert reasons == ["b: not flagged", "b: changed registers [3]", "b: changed the loop"]


# RECORDS

def test_a_recorded_case_is_read_and_judged(tmp_path):
    write_trace(tmp_path, "tt", "cold_lock", settling(), {"start": 0, "kept_count": 7})
    found, reasons = figures.judge(tmp_path, "tt", "cold_lock", LSB)
    assert reasons == [] and found["kept_count"] == 7


def test_a_missing_stopped_or_garbled_record_fails(tmp_path):
    assert figures.judge(tmp_path, "tt", "cold_lock", LSB)[1] == ["can't judge: no record of cold_lock at tt"]
    write_trace(tmp_path, "tt", "cold_lock", settling(), {"start": 0}, error="RuntimeError: no lock")
    assert "stopped" in figures.judge(tmp_path, "tt", "cold_lock", LSB)[1][0]
    write_trace(tmp_path, "tt", "cold_lock", settling(), {"start": 0})
    table = tmp_path / "tt_cold_lock.csv"
    table.write_text(table.read_text().replace("\n5,", "\nfive,", 1))
    assert "unreadable" in figures.judge(tmp_path, "tt", "cold_lock", LSB)[1][0]
    lines = (tmp_path / "tt_cold_lock.csv").read_text().splitlines()
    table.write_text("\n".join(lines[:1] + lines[2:8] + lines[9:]) + "\n")
    assert "unreadable" in figures.judge(tmp_path, "tt", "cold_lock", LSB)[1][0]
    write_trace(tmp_path, "tt", "cold_lock", settling(), {"start": 0})
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    assert "missing" in figures.judge(tmp_path, "tt", "cold_lock", LSB)[1][0]
    (tmp_path / "tt_cold_lock.json").write_text("{marks")
    assert "garbled" in figures.judge(tmp_path, "tt", "cold_lock", LSB)[1][0]
    table.write_text("cycle,label\n")
    (tmp_path / "tt_cold_lock.json").write_text(json.dumps({"marks": {"start": 0}, "error": None}))
    assert "lacks columns" in figures.judge(tmp_path, "tt", "cold_lock", LSB)[1][0]


def test_every_case_has_a_judge_and_a_run():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "logic_cases.py"
    assert "async def case_" in path.read_text()
    names = {line.split("case_")[1].split("(")[0] for line in path.read_text().splitlines()
             if line.startswith("async def case_")}
    assert names == set(figures.JUDGES) - set(figures.TRACE_OF)
    assert set(figures.TRACE_OF.values()) <= names
    assert importlib.util.find_spec("cocotb") is not None


def test_a_run_ends_where_its_set_code_was_noted():
    marks = {"set_codes": [[50, 0, 0.7e9, 1.4e9], [120, 0, 0.7e9, 1.4e9]]}
    assert figures.segment_end(marks, 0, 100) == 50
    assert figures.segment_end(marks, 50, 100) == 100
    assert figures.segment_end(marks, 60, 200) == 120


def test_aim_of_a_set_code():
    f_low, f_high = 0.7e9, 1.4e9
    middle = 16 * 9 * (f_low + f_high) * 10e-9
    assert figures.aim_ps((0, middle, f_low, f_high)) == pytest.approx(0.0, abs=1e-9)
    assert figures.aim_ps((0, middle + 16 * 18 * (f_high - f_low) * 14e-12, f_low, f_high)) == pytest.approx(14.0)
    marks = {"set_codes": [[100, middle, f_low, f_high], [300, middle - 16 * 18 * 0.7e9 * 20e-12, f_low, f_high]]}
    assert figures.segment_aim(marks, 100, 300) == pytest.approx(-20.0)
    assert figures.segment_aim(marks, 300, 400) == 0.0
    assert figures.aim_before(marks, 299) == pytest.approx(0.0, abs=1e-9)


def test_a_relock_is_judged_against_the_lock_point_it_aims_at():
    data = settling(200, 60, 80)
    data["error_ps"][60:] += 14.0
    f_low, f_high = 0.7e9, 1.4e9
    set16 = 16 * 9 * (f_low + f_high) * 10e-9 + 16 * 18 * (f_high - f_low) * 14e-12
    assert figures.judge_relocks(data, {"wake_0": 0}, LSB)[1]
    found, reasons = figures.judge_relocks(data, {"wake_0": 0, "set_codes": [[200, set16, f_low, f_high]]}, LSB)
    assert reasons == [] and found["relock_us_worst"] == pytest.approx(0.6)
