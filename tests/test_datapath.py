import numpy as np
import pytest

from model import coefficients
from model.datapath import CODE_MAX, INTEG_MAX, INTEG_SHIFT, RESET_CODE, Datapath, half_even, thermometer
from tests.datapath_replay import Words, mirror, mismatches, simulate


def random_field(rng):
    """A coefficient field with random enabled terms, and junk in some disabled ones."""
    field = 0
    for index in range(3):
        term = int(rng.integers(64))
        if rng.random() < 0.25:
            term &= 0b011111
        field |= term << (6 * index)
    return field


CONTROLS = ("listen", "use_poles", "tracking", "run", "integrate", "modulate")


def random_rows(seed, cycles):
    """Loop-like words with steps and garbage, every control toggled, loads and resets."""
    rng = np.random.default_rng(seed)
    words = Words(rng)
    set_code = int(rng.integers(2400, 3400))
    controls = {name: 1 for name in CONTROLS}
    kp, ki = coefficients.terms(3.0, "kp"), coefficients.terms(0.02, "ki")
    phase = 0.0
    model = Datapath()
    rows = [{"rst_n": 0, **{name: 0 for name in CONTROLS}, "d1": 0, "c2": 0, "p2": 0, "t2": 0, "set_code": 0,
             "kp_terms": 0, "ki_terms": 0, "load": 0, "load_code": 0}]
    for cycle in range(cycles):
        for name in CONTROLS:
            if rng.random() < (0.01 if name in ("listen", "run", "modulate") else 0.02):
                controls[name] ^= 1
        if rng.random() < 0.01:
            kp = random_field(rng) if rng.random() < 0.5 else coefficients.terms(float(rng.uniform(0, 40)), "kp")
        if rng.random() < 0.01:
            ki = random_field(rng) if rng.random() < 0.5 else coefficients.terms(float(rng.uniform(0, 0.5)), "ki")
        if rng.random() < 0.005:
            set_code = int(rng.integers(1 << 14))
        if rng.random() < 0.01:
            phase += rng.normal(0, 20)

        # crude loop: the fine code moves the phase, a late divider raises DOUT
        outputs = model.outputs()
        phase += 0.05 * (outputs.units - 37.3) + rng.normal(0, 0.2)
        phase = float(np.clip(phase, -200, 200))
        row = words.next(set_code / 16 + phase)
        if rng.random() < 0.02:
            row["p2"] = int(rng.integers(512))
        if rng.random() < 0.01:
            row["t2"] ^= 1
        if rng.random() < 0.005:
            row["d1"] = int(rng.integers(32))
        load = rng.random() < 0.01
        load_code = int(rng.choice([0, CODE_MAX, int(rng.integers(CODE_MAX + 1))]))
        row.update(controls, set_code=set_code, kp_terms=kp, ki_terms=ki, load=int(load), load_code=load_code)
        if rng.random() < 0.001:
            row["rst_n"] = 0
            model.reset()
        else:
            model.step(**{name: value for name, value in row.items() if name != "rst_n"})
        rows.append(row)
    return rows


# RTL AGAINST THE MIRROR

@pytest.mark.parametrize("seed", range(4))
def test_rtl_matches_mirror_on_random_stimulus(tmp_path, seed):
    rows = random_rows(seed, 4000)
    model = mirror(rows)
    misses = mismatches(simulate(tmp_path, rows), model)
    assert not misses, f"{len(misses)} mismatches, first: {misses[:5]}"

    # the stimulus reaches the rails and both gears
    assert {0, CODE_MAX} <= {out.code for out in model}
    assert any(out.integ_rail_high for out in model) and any(out.integ_rail_low for out in model)
    assert any(out.flagged for out in model)
    assert any(out.pole2_valid for out in model) and any(out.error_valid for out in model)
