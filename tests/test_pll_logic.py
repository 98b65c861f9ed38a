import numpy as np
import pytest

from model.datapath import RESET_RELEASE
from model import registers as reg
from model import sequencer as seq
from model.calibration import terms_of
from model.pll import Pll
from loop_plant import LoopPlant
from replay import Rows, replay

SOURCES = ["rtl/pll_logic.sv", "rtl/pll_registers.sv", "rtl/pll_sequencer.sv", "rtl/pll_calibration.sv",
           "rtl/pll_lock_detect.sv", "rtl/pll_datapath.sv", "rtl/pll_dcf.sv", "rtl/pll_prefix_adder.sv",
           "rtl/pll_carry_save.sv"]
OUTPUTS = ("coarse", "fine", "dco_en", "tdc_en", "force_hi", "force_lo", "div_hold", "div_trim", "lock",
           "reg_rdata")
READ_CYCLE = [reg.STATUS, reg.FLAGS, reg.KEPT_CODES, reg.KEPT_SET_CODE, reg.KEPT_GAIN, reg.KEPT_BAND_STEP,
              reg.KEPT_KP_ACQUIRE, reg.KEPT_KI_ACQUIRE, reg.KEPT_KP_TRACK, reg.KEPT_KI_TRACK, reg.CONTROL,
              reg.PRESET_BAND, reg.DIV_TRIM]


class Run:
    """The top's mirror closed around the loop plant, with the rows for the RTL replay."""

    def __init__(self, reset_values=None, **plant):
        self.top = Pll(reset_values)
        self.plant = LoopPlant(**plant)
        self.rows = Rows(OUTPUTS)
        self.inputs = {"standby": 0, "reg_write": 0, "reg_address": 0, "reg_wdata": 0, **self.plant.words()}
        self.rows.reset(self.inputs, self.top.reset())
        self.edge = 0
        self.states = []
        self.locks = []

    def step(self, standby=0, write=None):
        address = READ_CYCLE[self.edge % len(READ_CYCLE)]
        inputs = {"standby": standby, "reg_write": 0, "reg_address": address, "reg_wdata": 0, **self.plant.words()}
        if write is not None:
            inputs.update(reg_write=1, reg_address=write[0], reg_wdata=write[1])
        out = self.top.step(**inputs)
        self.rows.edge(inputs, out)
        self.plant.period(out)
        self.states.append(self.top.seq["state"])
        self.locks.append(out["lock"])
        self.edge += 1
        return out

    def run(self, edges, standby=0):
        for _ in range(edges):
            self.step(standby)

    def lock_edge(self, after=0):
        """First edge at or after 'after' with lock asserted, or None."""
        for edge in range(after, len(self.locks)):
            if self.locks[edge]:
                return edge
        return None

    def flags(self):
        return self.top.registers.flags


def check_rtl(tmp_path, run, parameters=None):
    misses = replay(tmp_path, "pll_logic", SOURCES, run.rows, parameters=parameters)
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"


# COLD LOCK, STANDBY AND WAKE

def cold_and_wake():
    run = Run(noise=0.0)
    run.run(800)
    run.run(40, standby=1)
    wake = run.edge
    run.run(200)
    return run, wake


def test_cold_lock_then_relock_with_kept_codes():
    run, wake = cold_and_wake()
    cold = run.lock_edge()
    assert cold is not None and cold < 650
    relock = run.lock_edge(wake)
    assert relock is not None and relock - wake < 120
    assert seq.CALIBRATE not in run.states[wake:]
    kept = run.top.sequencer.kept
    assert kept["band"] == 15 and abs(kept["code"] / 64 - 33.3) < 1.5
    assert run.flags() == 0


def test_cold_lock_and_wake_match_mirror(tmp_path):
    run, _ = cold_and_wake()
    check_rtl(tmp_path, run)


def test_wake_timeline():
    """dco_en at the wake edge, tdc_en one edge later, DIV released at edge 4, refresh words forced."""
    run, wake = cold_and_wake()
    rows = run.rows.expected[1 + wake:]
    assert [row["dco_en"] for row in rows[:3]] == [1, 1, 1]
    assert [row["tdc_en"] for row in rows[:3]] == [0, 1, 1]
    assert [row["div_hold"] for row in rows[:6]] == [1, 1, 1, 1, 0, 0]
    assert [row["force_lo"] for row in rows[:13]] == [0] + [1] * 6 + [0] * 6
    assert [row["force_hi"] for row in rows[:13]] == [0] * 7 + [1] * 5 + [0]


# START MODE

PRESET_TERMS = {"kp": terms_of(round(14.4 * 1024)), "ki": terms_of(round(0.0096 * 2 ** 18)),
                "kp_track": terms_of(round(5.7 * 1024)), "ki_track": terms_of(round(0.0324 * 2 ** 18))}
PRESETS = {reg.CONTROL: reg.PRESET_START | reg.USE_POLES, reg.PRESET_BAND: 15, reg.PRESET_FINE: 2133,
           reg.PRESET_SET_CODE: 3024, reg.PRESET_KP_ACQUIRE: PRESET_TERMS["kp"],
           reg.PRESET_KI_ACQUIRE: PRESET_TERMS["ki"], reg.PRESET_KP_TRACK: PRESET_TERMS["kp_track"],
           reg.PRESET_KI_TRACK: PRESET_TERMS["ki_track"], reg.DIV_TRIM: 15}


def preset_start():
    run = Run(PRESETS)
    run.run(300)
    return run


def test_start_mode_wakes_with_presets_and_locks():
    run = preset_start()
    assert seq.CALIBRATE not in run.states and seq.START not in run.states
    assert run.lock_edge() is not None and run.lock_edge() < 200
    assert run.rows.expected[1 + 40 + RESET_RELEASE]["div_trim"] == 15


def test_start_mode_matches_mirror(tmp_path):
    parameters = {reg.PARAMETERS[address]: value for address, value in PRESETS.items()}
    check_rtl(tmp_path, preset_start(), parameters)


# HELD CODES

def test_zero_coefficients_hold_the_code():
    held = {**PRESETS, **{address: 0 for address in reg.COEFFICIENTS}}
    run = Run(held)
    run.run(200)
    units = {bin(row["fine"]).count("1") for row in run.rows.expected[60:]}
    assert units <= {33, 34} and not any(run.locks[:60])


def test_hold_bit_holds_the_code(tmp_path):
    run = Run({**PRESETS, reg.CONTROL: PRESETS[reg.CONTROL] | reg.HOLD, reg.PRESET_FINE: 2133 + 8 * 64})
    run.run(120)
    units = {bin(row["fine"]).count("1") for row in run.rows.expected[60:]}
    assert units <= {41, 42}
    parameters = {reg.PARAMETERS[address]: value for address, value in run.top.registers.reset_values.items()}
    check_rtl(tmp_path, run, parameters)


# STANDBY IN THE MIDDLE OF CALIBRATION

def test_standby_mid_calibration_keeps_no_trial_codes(tmp_path):
    run = Run()
    run.run(250)
    assert run.top.seq["state"] == seq.CALIBRATE
    run.run(20, standby=1)
    assert run.top.sequencer.valid == 0
    run.run(700)
    assert run.lock_edge(270) is not None
    check_rtl(tmp_path, run)


def test_standby_mid_fallback_keeps_last_good_codes():
    run, _ = cold_and_wake()
    kept = dict(run.top.sequencer.kept)
    run.run(10, standby=1)
    run.plant.plant.f0_hz += 12e6        # kept code now 40 units off
    run.run(700)
    assert seq.CALIBRATE in run.states[-700:]
    assert run.flags() & reg.RELOCK_TIMEOUT


# FAILURES

@pytest.mark.parametrize("plant, flag", [({"rings_stuck": True}, reg.RINGS_STUCK),
                                         ({"f_low": 0.7e9, "f_high": 0.72e9}, reg.GAIN_RANGE),
                                         ({"f0_hz": 3.8e9}, reg.OUTSIDE_BANDS)])
def test_calibration_that_cannot_succeed_never_locks(tmp_path, plant, flag):
    run = Run(**plant)
    run.run(700)
    assert run.top.seq["state"] == seq.FAILED and not any(run.locks)
    assert run.flags() & flag
    assert run.top.read(reg.STATUS) & 0b1000
    check_rtl(tmp_path, run)


# WAKE BEYOND THE KEPT BAND

def wake_moved(hz):
    run, _ = cold_and_wake()
    band = run.top.seq["coarse"]
    run.run(10, standby=1)
    run.plant.plant.f0_hz += hz
    wake = run.edge
    run.run(1500)
    cold = [edge for edge in range(wake, run.edge)
            if run.states[edge] == seq.CALIBRATE and run.rows.expected[1 + edge]["force_lo"]]
    return run, band, cold[0] if cold else None


def test_failed_gain_step_goes_on_to_a_cold_calibration(tmp_path):
    # 12 MHz lower puts 3.2 GHz 6.7 units below code 0 of the kept band
    run, band, cold = wake_moved(-12e6)
    assert seq.FAILED not in run.states
    assert run.flags() & reg.RELOCK_TIMEOUT and run.flags() & reg.OUTSIDE_BANDS
    assert cold is not None and run.lock_edge(cold) - cold < 600
    assert run.locks[-1] and run.top.seq["coarse"] == band - 1
    check_rtl(tmp_path, run)


def test_cold_calibration_that_fails_after_the_gain_step_ends_in_failed(tmp_path):
    run, _, cold = wake_moved(440e6)
    assert cold is not None and run.top.seq["state"] == seq.FAILED
    assert not any(run.locks[cold:]) and run.top.seq["dco_en"] == 0
    check_rtl(tmp_path, run)


# LOSS OF LOCK AND BAND STEP

def test_loss_of_lock_and_recovery(tmp_path):
    run = Run()
    run.run(650)
    assert run.locks[-1]
    run.plant.plant.release_s += 0.6e-9   # DIV jumps 0.6 ns late, as after a slip
    run.plant.plant.next_div += 0.6e-9
    run.run(400)
    assert run.flags() & reg.LOSS_OF_LOCK
    assert run.locks[-1]
    check_rtl(tmp_path, run)


def test_band_step_in_tracking(tmp_path):
    run = Run()
    run.run(650)
    band = run.top.seq["coarse"]
    # 9.6 MHz of slow drift takes the lock code just past the top of the fine range
    for edge in range(2000):
        if edge < 1600:
            run.plant.plant.f0_hz += 6e3
        run.step()
    assert run.top.seq["coarse"] == band + 1
    assert run.locks[-1]
    check_rtl(tmp_path, run)


# REGISTER WRITES

def test_register_writes_apply_at_gear_shift_and_wake(tmp_path):
    run = Run()
    run.run(520)
    run.step(write=(reg.PRESET_BAND, 40))            # refused
    run.step(write=(reg.CONTROL, reg.USE_POLES))      # no wake refresh from the next wake on
    run.step(write=(reg.DIV_TRIM, 3))
    run.run(200)
    assert run.top.settings["control"] == reg.USE_POLES
    assert run.flags() == reg.REFUSED
    run.step(write=(reg.FLAGS, reg.REFUSED))
    run.run(10, standby=1)
    wake = run.edge
    run.run(150)
    assert not any(row["force_lo"] for row in run.rows.expected[1 + wake:])
    assert run.lock_edge(wake) is not None
    assert run.top.sequencer.kept["count"] != 3
    check_rtl(tmp_path, run)


# RANDOM WORDS

@pytest.mark.parametrize("seed", (1, 2))
def test_random_words_and_writes_match_mirror(tmp_path, seed):
    rng = np.random.default_rng(seed)
    top = Pll({reg.CONTROL: reg.PRESET_START | reg.WAKE_REFRESH} if seed == 2 else None)
    rows = Rows(OUTPUTS)
    inputs = {"standby": 0, "reg_write": 0, "reg_address": 0, "reg_wdata": 0, "d1": 0, "c2": 0, "p2": 0, "t2": 0}
    rows.reset(inputs, top.reset())
    standby = 0
    for edge in range(3000):
        if rng.random() < 0.004:
            standby ^= 1
        address = int(rng.integers(32))
        inputs = {"standby": standby, "reg_write": int(rng.random() < 0.05), "reg_address": address,
                  "reg_wdata": int(rng.integers(1 << 18)) if rng.random() < 0.5 else int(rng.integers(64)),
                  "d1": int(rng.integers(32)), "c2": int(rng.integers(8)), "p2": int(rng.integers(512)),
                  "t2": int(rng.integers(2))}
        if address == reg.CONTROL and inputs["reg_write"]:
            inputs["reg_wdata"] &= 0b01111 if seed == 1 else 0b01011
        rows.edge(inputs, top.step(**inputs))
    parameters = {reg.PARAMETERS[reg.CONTROL]: reg.PRESET_START | reg.WAKE_REFRESH} if seed == 2 else None
    misses = replay(tmp_path, "pll_logic", SOURCES, rows, parameters=parameters)
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"
