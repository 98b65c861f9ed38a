import numpy as np
import pytest

from model import registers as reg
from model.lock_detect import LockDetect
from model.registers import Registers
from replay import Rows, replay

SEEDS = (1, 2, 3)


# LOCK DETECTION

def lock_detect_rows(seed, cycles=3000):
    rng = np.random.default_rng(seed)
    mirror = LockDetect()
    names = ("quiet", "outside", "settled", "steady", "lost")
    rows = Rows(names)
    inputs = {"clear": 0, "pole2": 0, "pole2_valid": 0}
    rows.reset(inputs, mirror.reset())
    spread = 10
    for cycle in range(cycles):
        if rng.random() < 0.02:
            spread = int(rng.choice([4, 10, 15, 16, 20, 70, 300, 30000]))
        inputs = {"clear": int(rng.random() < 0.005), "pole2": int(rng.integers(-spread, spread + 1)),
                  "pole2_valid": int(rng.random() < 0.9)}
        rows.edge(inputs, mirror.step(**inputs))
    return rows


def directed_lock_rows():
    """Edges of each window: 15, 16, 63 and 64 updates inside, 3 and 4 outside, and the limits."""
    mirror = LockDetect()
    rows = Rows(("quiet", "outside", "settled", "steady", "lost"))
    rows.reset({"clear": 0, "pole2": 0, "pole2_valid": 0}, mirror.reset())
    sequence = [15] * 70 + [16] + [-15] * 16 + [-16] + [64] * 5 + [65] * 3 + [0] + [-65] * 5 + [-64, 65]
    sequence += [0] * 10
    for value in sequence:
        inputs = {"clear": 0, "pole2": value, "pole2_valid": 1}
        rows.edge(inputs, mirror.step(**inputs))
    for inputs in ({"clear": 1, "pole2": 0, "pole2_valid": 1}, {"clear": 0, "pole2": 0, "pole2_valid": 0}):
        rows.edge(inputs, mirror.step(**inputs))
    return rows


@pytest.mark.parametrize("seed", SEEDS)
def test_lock_detect_matches_mirror(tmp_path, seed):
    misses = replay(tmp_path, "pll_lock_detect", ["rtl/pll_lock_detect.sv"], lock_detect_rows(seed))
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"


def test_lock_detect_windows(tmp_path):
    rows = directed_lock_rows()
    trace = rows.expected
    assert [row["settled"] for row in trace[1:18]] == [0] * 15 + [1, 1]
    assert trace[64]["steady"] == 1 and trace[63]["steady"] == 0
    assert max(row["lost"] for row in trace) == 1
    misses = replay(tmp_path, "pll_lock_detect", ["rtl/pll_lock_detect.sv"], rows)
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"


# REGISTERS

STATUS_WIDTHS = {"status_lock": 1, "status_valid": 1, "status_calibrating": 1, "status_failed": 1,
                 "status_state": 3, "kept_band": 5, "kept_code": 12, "kept_count": 5, "kept_set_code": 14,
                 "kept_gain": 14, "kept_band_step": 12, "kept_kp_acquire": 18, "kept_ki_acquire": 18,
                 "kept_kp_track": 18, "kept_ki_track": 18}
SETTING_NAMES = [reg.NAMES[address] for address in sorted(reg.WIDTHS)]


def register_word(rng, address):
    """A write value: in range, one bit past the field, a disabled term with bits, or anything."""
    choice = rng.random()
    width = reg.WIDTHS.get(address, reg.FLAG_BITS if address == reg.FLAGS else 32)
    if choice < 0.6:
        value = int(rng.integers(0, 1 << width))
        if address in reg.COEFFICIENTS and rng.random() < 0.7:
            value |= 0b100000_100000_100000
        return value
    if choice < 0.8 and width < 32:
        return int(rng.integers(0, 1 << width)) | 1 << int(rng.integers(width, 32))
    return int(rng.integers(0, 1 << 32))


def register_rows(seed, cycles=2500, reset_values=None):
    rng = np.random.default_rng(seed)
    mirror = Registers(reset_values)
    rows = Rows(["reg_rdata"] + SETTING_NAMES)
    status = {name: 0 for name in STATUS_WIDTHS}
    inputs = {"reg_write": 0, "reg_address": 0, "reg_wdata": 0, "apply": 0, "flag_set": 0, **status}
    out = mirror.reset()
    rows.reset(inputs, dict(out, reg_rdata=mirror.read(0, status)))
    for cycle in range(cycles):
        address = int(rng.integers(0, 32)) if rng.random() < 0.3 else int(rng.integers(0, 14))
        if rng.random() < 0.1:
            address = reg.FLAGS
        status = {name: int(rng.integers(0, 1 << width)) for name, width in STATUS_WIDTHS.items()}
        inputs = {"reg_write": int(rng.random() < 0.5), "reg_address": address,
                  "reg_wdata": register_word(rng, address), "apply": int(rng.random() < 0.1),
                  "flag_set": int(rng.integers(0, 64)) if rng.random() < 0.05 else 0, **status}
        out = mirror.step(**{name: inputs[name] for name in ("reg_write", "reg_address", "reg_wdata", "apply",
                                                              "flag_set")})
        rows.edge(inputs, dict(out, reg_rdata=mirror.read(address, status)))
    return rows


CUSTOM_RESET = {reg.CONTROL: 0b10111, reg.PRESET_BAND: 19, reg.PRESET_FINE: 2093, reg.PRESET_SET_CODE: 2880,
                reg.PRESET_KP_ACQUIRE: 0b101100_110001_100011, reg.DIV_TRIM: 21}


@pytest.mark.parametrize("seed", SEEDS)
def test_registers_match_mirror(tmp_path, seed):
    reset_values = CUSTOM_RESET if seed == 2 else None
    parameters = {reg.PARAMETERS[address]: value for address, value in (reset_values or {}).items()}
    misses = replay(tmp_path, "pll_registers", ["rtl/pll_registers.sv"], register_rows(seed, reset_values=reset_values),
                    parameters=parameters)
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"


def test_register_refusals():
    mirror = Registers()
    mirror.step(reg_write=1, reg_address=reg.PRESET_BAND, reg_wdata=32)
    mirror.step(reg_write=1, reg_address=reg.PRESET_KP_ACQUIRE, reg_wdata=0b000001)
    mirror.step(reg_write=1, reg_address=reg.STATUS, reg_wdata=0)
    mirror.step(reg_write=1, reg_address=0x1F, reg_wdata=0)
    assert mirror.shadow == reg.RESET and mirror.flags == reg.REFUSED
    mirror.step(reg_write=1, reg_address=reg.PRESET_BAND, reg_wdata=31)
    assert mirror.shadow[reg.PRESET_BAND] == 31 and mirror.active[reg.PRESET_BAND] == 16
    mirror.step(apply=1)
    assert mirror.active[reg.PRESET_BAND] == 31
    mirror.step(reg_write=1, reg_address=reg.FLAGS, reg_wdata=reg.REFUSED, flag_set=1)
    assert mirror.flags == reg.RINGS_STUCK
