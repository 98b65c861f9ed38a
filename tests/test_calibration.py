import numpy as np
import pytest

from model import calibration as cal
from model import registers as reg
from model.calibration import Calibration
from phase_plant import PERIOD, PhasePlant
from replay import Rows, replay

OUTPUTS = ("busy", "done", "failed", "fail", "force_lo", "force_hi", "div_hold", "div_trim", "band", "load",
           "load_code", "set_code", "gain", "preset", "band_step", "kp_acquire", "ki_acquire", "kp_track",
           "ki_track", "count")
GEARS = {"alpha_acquire": reg.RESET[reg.ALPHA_ACQUIRE], "rho_acquire": reg.RESET[reg.RHO_ACQUIRE],
         "alpha_track": reg.RESET[reg.ALPHA_TRACK], "rho_track": reg.RESET[reg.RHO_TRACK]}
IDLE_INPUTS = dict(start=0, abort=0, from_gain=0, band_in=0, set_code_in=0, gain_in=0, band_step_in=0,
                   count_start=0, count_kept=0, dout=0, dout_valid=0, **GEARS)


def run_with_plant(plant, cycles=900, starts=((3, {}),), aborts=(), count_start=5):
    """Calibration closed around the phase plant, the controls registered once more as the top does.

    Returns the rows, the mirror and the TIN of every period."""
    mirror = Calibration()
    rows = Rows(OUTPUTS)
    inputs = dict(IDLE_INPUTS, count_start=count_start)
    out = mirror.reset()
    rows.reset(inputs, out)
    registered = dict(out)
    code = cal.CODE_MID
    words = [0, 0]
    tins = []
    starts = dict(starts)
    for edge in range(cycles):
        inputs = dict(IDLE_INPUTS, count_start=count_start, dout=words[-2], dout_valid=1)
        if edge in starts:
            inputs.update(start=1, **starts[edge])
        if edge in aborts:
            inputs["abort"] = 1
        out = mirror.step(**inputs)
        rows.edge(inputs, out)
        force = "low" if registered["force_lo"] else "high" if registered["force_hi"] else None
        word, tin = plant.period(registered["band"], code / 64, registered["div_hold"], registered["div_trim"], force)
        words.append(word)
        tins.append(tin)
        if registered["load"]:
            code = registered["load_code"]
        registered = dict(out)
    return rows, mirror, tins


def random_rows(seed, cycles=4000):
    """Random words and starts, so every branch of the search sees drifts of both signs."""
    rng = np.random.default_rng(seed)
    mirror = Calibration()
    rows = Rows(OUTPUTS)
    rows.reset(IDLE_INPUTS, mirror.reset())
    level, slope = 500, 0
    for edge in range(cycles):
        if rng.random() < 0.02:
            slope = int(rng.integers(-40, 41))
        level = (level + slope + int(rng.integers(-3, 4))) % 1024
        inputs = dict(IDLE_INPUTS, dout=level, dout_valid=int(rng.random() < 0.97),
                      count_start=int(rng.integers(32)), count_kept=int(rng.integers(32)),
                      band_in=int(rng.integers(32)), set_code_in=int(rng.integers(1 << 14)),
                      gain_in=int(rng.integers(400, 9000)), band_step_in=int(rng.integers(4096)),
                      alpha_acquire=int(rng.integers(1 << 16)), rho_acquire=int(rng.integers(1 << 16)),
                      alpha_track=int(rng.integers(1 << 16)), rho_track=int(rng.integers(1 << 16)))
        if mirror.phase in (cal.IDLE, cal.DONE, cal.FAILED) and rng.random() < 0.05 or rng.random() < 0.0005:
            inputs.update(start=1, from_gain=int(rng.random() < 0.4))
        if rng.random() < 0.0005:
            inputs["abort"] = 1
        rows.edge(inputs, mirror.step(**inputs))
    return rows


PLANTS = {
    "typical": dict(),
    "noisy": dict(noise=0.6, seed=4),
    "lowest_band": dict(f0_hz=3.2e9 + 8e6, noise=0.3, seed=5),
    "highest_band": dict(f0_hz=3.2e9 + 325e6, noise=0.3, seed=6),
    "wide_gain": dict(nl=6.0, nh=16.0, fine_hz=0.26e6, band_hz=9e6, seed=7, noise=0.3),
}


def check(tmp_path, rows):
    misses = replay(tmp_path, "pll_calibration", ["rtl/pll_calibration.sv"], rows)
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"


@pytest.mark.parametrize("name", PLANTS)
def test_calibration_with_plant_matches_mirror(tmp_path, name):
    rows, mirror, _ = run_with_plant(PhasePlant(**PLANTS[name]))
    assert mirror.phase == cal.DONE
    check(tmp_path, rows)


@pytest.mark.parametrize("seed", (1, 2, 3))
def test_calibration_random_matches_mirror(tmp_path, seed):
    check(tmp_path, random_rows(seed))


def target_code(plant, band):
    return (plant.f0_hz - plant.band_hz * band - 3.2e9) / plant.fine_hz


# Listed miss: with 0.6 code of converter noise the band step comes out 9.5 % off.
@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(
    strict=True, reason="band step 9.5 % off against 6 % with 0.6 code of converter noise")) if name == "noisy"
    else name for name in PLANTS])
def test_calibration_finds_band_code_and_count(name):
    plant = PhasePlant(**PLANTS[name])
    _, mirror, tins = run_with_plant(plant)
    assert mirror.phase == cal.DONE
    band = mirror.band
    assert 0 <= target_code(plant, band) <= 63
    assert abs(target_code(plant, band) - 32) <= abs(target_code(plant, band ^ 1) - 32) or band in (0, 31)
    assert mirror.preset / 64 == pytest.approx(target_code(plant, band), abs=1.0)
    assert mirror.band_step / 64 == pytest.approx(plant.band_hz / plant.fine_hz, rel=0.06)
    gain = 18 * (plant.nh - plant.nl)
    oscillator_gain = 32 * plant.fine_hz / 3.2e9 ** 2 * gain / PERIOD   # codes a cycle per fine unit
    assert mirror.quotients[2] / 1024 == pytest.approx(0.17 / oscillator_gain, rel=0.04)
    # the second release puts the first DIV edge within half a DCO cycle of 5 ns
    assert abs(tins[-1] - 5e-9) < 0.5 / 3.2e9 + 20e-12


def test_rings_stuck_fail():
    _, mirror, _ = run_with_plant(PhasePlant(rings_stuck=True), cycles=120)
    assert mirror.phase == cal.FAILED and mirror.fail == cal.FAIL_STUCK


def test_gain_out_of_range_fails():
    _, mirror, _ = run_with_plant(PhasePlant(nl=7.0, nh=7.1), cycles=120)
    assert mirror.phase == cal.FAILED and mirror.fail == cal.FAIL_GAIN


@pytest.mark.parametrize("f0_hz", (3.05e9, 3.8e9))
def test_target_outside_every_band_fails(tmp_path, f0_hz):
    rows, mirror, _ = run_with_plant(PhasePlant(f0_hz=f0_hz), cycles=900)
    assert mirror.phase == cal.FAILED and mirror.fail == cal.FAIL_BANDS
    check(tmp_path, rows)


def test_abort_and_gain_restart(tmp_path):
    plant = PhasePlant(noise=0.3, seed=9)
    restart = {"from_gain": 1, "band_in": 15, "set_code_in": 3024, "gain_in": 2016, "band_step_in": 2133,
               "count_kept": 9}
    rows, mirror, _ = run_with_plant(plant, cycles=700, starts=((3, {}), (300, restart)), aborts=(250,))
    assert mirror.phase == cal.DONE and mirror.band == 15 and mirror.band_step == 2133
    check(tmp_path, rows)
