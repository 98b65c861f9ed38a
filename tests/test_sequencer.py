import numpy as np
import pytest

from model import registers as reg
from model import sequencer as seq
from model.sequencer import Sequencer
from replay import Rows, replay

OUTPUTS = ("dco_en", "tdc_en", "force_lo", "force_hi", "div_hold", "div_trim", "coarse", "lock", "listen",
           "set_code", "use_poles", "tracking", "kp_terms", "ki_terms", "run", "integrate", "load", "load_code",
           "modulate", "cal_start", "cal_from_gain", "cal_abort", "detect_clear", "apply", "flag_set", "state",
           "valid", "calibrating", "failed", "force_gain", "force_kp_acquire", "force_ki_acquire",
           "force_kp_track", "force_ki_track", "force_count", "force_band_step", "kept_band", "kept_code",
           "kept_set_code", "kept_gain", "kept_kp_acquire", "kept_ki_acquire", "kept_kp_track", "kept_ki_track",
           "kept_count", "kept_band_step")
CAL_FIELDS = {"done": 1, "failed": 1, "fail": 4, "force_lo": 1, "force_hi": 1, "div_hold": 1, "div_trim": 5,
              "band": 5, "load": 1, "load_code": 12, "set_code": 14, "gain": 14, "band_step": 12, "kp_acquire": 18,
              "ki_acquire": 18, "kp_track": 18, "ki_track": 18, "count": 5}
SETTINGS = {"control": 5, "preset_band": 5, "preset_fine": 12, "preset_set_code": 14, "preset_kp_acquire": 18,
            "preset_ki_acquire": 18, "preset_kp_track": 18, "preset_ki_track": 18, "trim_start": 5}
LOOP = {"settled": 1, "steady": 1, "lost": 1, "integ_code": 12, "integ_rail_high": 1, "integ_rail_low": 1,
        "dout": 10, "dout_valid": 1}


def mirror_step(mirror, inputs):
    cal = {name: inputs[f"cal_{name}"] for name in CAL_FIELDS}
    settings = {name: inputs[name] for name in SETTINGS if name != "trim_start"}
    loop = {name: inputs[name] for name in LOOP}
    return mirror.step(standby=inputs["standby"], div_trim=inputs["trim_start"], cal=cal, **settings, **loop)


class Stimulus:
    """Random inputs that hold for a while, with the calibration's result and the loop's state
    following the sequencer often enough to reach every state."""

    def __init__(self, rng, preset_start, steady=0.05):
        self.steady = steady
        self.rng = rng
        self.values = {f"cal_{name}": 0 for name in CAL_FIELDS}
        self.values.update({name: 0 for name in list(SETTINGS) + list(LOOP)})
        self.values.update(standby=0, control=reg.WAKE_REFRESH | reg.USE_POLES | (reg.PRESET_START if preset_start else 0))
        self.preset_start = preset_start

    def draw(self, width):
        return int(self.rng.integers(0, 1 << width))

    def next(self, mirror):
        rng, values = self.rng, self.values
        if rng.random() < 0.003:
            values["standby"] = 1
        elif values["standby"] and rng.random() < 0.1:
            values["standby"] = 0
        if rng.random() < 0.01:
            values["control"] = self.draw(5) if rng.random() < 0.5 else values["control"] ^ reg.HOLD
        for name, width in SETTINGS.items():
            if rng.random() < 0.01:
                values[name] = self.draw(width)
        for name, width in CAL_FIELDS.items():
            if name not in ("done", "failed") and rng.random() < 0.2:
                values[f"cal_{name}"] = self.draw(width)
        if mirror.state == seq.CALIBRATE and rng.random() < 0.05:
            outcome = rng.random()
            values["cal_done"] = int(outcome < 0.85)
            values["cal_failed"] = int(outcome >= 0.9)
        elif mirror.state != seq.CALIBRATE and rng.random() < 0.3:
            values["cal_done"] = values["cal_failed"] = 0
        values["settled"] = int(rng.random() < (0.1 if mirror.state == seq.ACQUIRE else 0.5))
        values["steady"] = int(rng.random() < (self.steady if mirror.state == seq.TRACK else 0.3))
        values["lost"] = int(rng.random() < 0.004)
        if rng.random() < 0.05:
            values["integ_rail_high"], values["integ_rail_low"] = [(0, 0), (1, 0), (0, 1)][int(rng.integers(3))]
        values["integ_code"] = self.draw(12)
        values["dout"] = self.draw(10)
        values["dout_valid"] = int(rng.random() < 0.95)
        return dict(values)


def sequencer_rows(seed, cycles=6000, preset_start=False, preset_band=16, steady=0.05):
    rng = np.random.default_rng(seed)
    mirror = Sequencer(preset_band)
    stimulus = Stimulus(rng, preset_start, steady)
    rows = Rows(OUTPUTS)
    inputs = dict(stimulus.values)
    rows.reset(inputs, mirror.reset())
    visited = set()
    for cycle in range(cycles):
        inputs = stimulus.next(mirror)
        rows.edge(inputs, mirror_step(mirror, inputs))
        visited.add(mirror.state)
    return rows, visited


# seed, start mode, chance of a steady lock detector in tracking
# A held filter never times out, so calibration is entered less often and seed 17 is the one
# among 6 to 17 that ends a calibration in failure.
CASES = [(1, False, 0.05), (2, False, 0.05), (3, True, 0.05), (4, False, 0.0005), (5, True, 0.0005),
         (17, False, 0.0005)]


def test_random_cases_visit_every_state():
    visited = set()
    for seed, preset_start, steady in CASES:
        visited |= sequencer_rows(seed, preset_start=preset_start, steady=steady)[1]
    assert visited == set(range(8))


@pytest.mark.parametrize("seed, preset_start, steady", CASES)
def test_sequencer_matches_mirror(tmp_path, seed, preset_start, steady):
    rows, _ = sequencer_rows(seed, preset_start=preset_start, preset_band=5 + seed, steady=steady)
    misses = replay(tmp_path, "pll_sequencer", ["rtl/pll_sequencer.sv"], rows,
                    parameters={"PRESET_BAND": 5 + seed})
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"


# FALLBACK

def test_failed_gain_step_goes_on_to_a_cold_calibration_in_the_mirror_and_the_rtl(tmp_path):
    mirror = Sequencer()
    values = {f"cal_{name}": 0 for name in CAL_FIELDS}
    values.update({name: 0 for name in list(SETTINGS) + list(LOOP)}, standby=0,
                  control=reg.WAKE_REFRESH | reg.USE_POLES)
    rows = Rows(OUTPUTS)
    rows.reset(values, mirror.reset())
    outputs = []

    def run(edges, until=None, **changes):
        values.update(changes)
        for _ in range(edges):
            rows.edge(values, mirror_step(mirror, values))
            outputs.append(dict(rows.expected[-1]))
            if mirror.state == until:
                return

    # Cold lock, lost, and a relock that times out
    run(seq.BIAS_WAIT + 1 + seq.START_CALIBRATION)
    assert mirror.state == seq.CALIBRATE
    run(2, cal_done=1, cal_gain=2016, cal_band=14)
    run(8, seq.LOCKED, cal_done=0, settled=1, steady=1)
    assert mirror.state == seq.LOCKED
    run(1, lost=1)
    run(seq.RELOCK_LIMIT + 1, seq.CALIBRATE, lost=0, settled=0, steady=0)
    assert mirror.state == seq.CALIBRATE and outputs[-1]["cal_start"] and outputs[-1]["cal_from_gain"]

    # The gain step fails: a cold calibration starts at once
    run(2, cal_failed=1, cal_fail=0b0100)
    assert mirror.state == seq.CALIBRATE
    assert (outputs[-1]["cal_start"], outputs[-1]["cal_from_gain"], outputs[-1]["flag_set"]) == (1, 0, 0b0100)
    assert outputs[-1]["dco_en"] == 1

    # The cold calibration fails too
    run(20, cal_failed=0, cal_fail=0)
    run(1, cal_failed=1, cal_fail=0b0100)
    assert mirror.state == seq.FAILED and outputs[-1]["dco_en"] == 0 and outputs[-1]["flag_set"] == 0b0100

    misses = replay(tmp_path, "pll_sequencer", ["rtl/pll_sequencer.sv"], rows, parameters={"PRESET_BAND": 16})
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"
