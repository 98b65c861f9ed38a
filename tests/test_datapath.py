import numpy as np
import pytest

from model import coefficients
from model.datapath import (CODE_MAX, INTEG_MAX, INTEG_SHIFT, RESET_CODE, RESET_RELEASE, Datapath, half_even,
                            thermometer)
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


# DIRECTED CASES

def steady(words, dout, **controls):
    """One row of words for a constant DOUT with the given controls."""
    row = words.next(dout)
    row.update(dict(listen=1, set_code=16 * 189, use_poles=0, tracking=0, kp_terms=coefficients.terms(2, "kp"),
                    ki_terms=coefficients.terms(2 ** -4, "ki"), run=1, integrate=1, load=0, load_code=0,
                    modulate=1))
    row.update(controls)
    return row


def test_directed_loads_holds_gears_and_rails(tmp_path):
    words = Words(np.random.default_rng(9))
    rows = [{"rst_n": 0, **steady(words, 189)}]
    rows += [steady(words, 189, load=1, load_code=CODE_MAX) for _ in range(RESET_RELEASE)]   # held in reset
    rows += [steady(words, 189, load=1, load_code=CODE_MAX)]           # load at the high rail
    rows += [steady(words, 199) for _ in range(20)]                    # late divider pulls the code down
    rows += [steady(words, 199, run=0) for _ in range(5)]              # code and integrator hold
    rows += [steady(words, 199, modulate=0) for _ in range(5)]         # fine holds
    rows += [steady(words, 199, integrate=0) for _ in range(5)]        # integrator holds
    rows += [steady(words, 189, listen=0) for _ in range(2)]           # history cleared
    rows += [steady(words, 189) for _ in range(6)]
    rows += [steady(words, 150, use_poles=1, tracking=1) for _ in range(40)]   # tracking, integrator to its rail
    rows += [steady(words, 189, load=1, load_code=0)]
    rows += [steady(words, 199) for _ in range(10)]                    # acquisition held at the low rail
    trace = mirror(rows)
    found = mismatches(simulate(tmp_path, rows), trace)
    assert not found, f"{len(found)} mismatches, first: {found[:5]}"

    assert all(out == trace[0] for out in trace[:RESET_RELEASE + 1])
    model = trace[RESET_RELEASE:]
    assert model[0].code == RESET_CODE and model[0].fine == thermometer(32)
    assert model[1].code == CODE_MAX and model[1].integ_rail_high and model[1].units == 63
    assert [out.dout_valid for out in model[1:5]] == [0, 0, 0, 1]
    assert model[21].code < CODE_MAX - 64
    assert len({(out.code, out.integ_code) for out in model[21:27]}) == 1
    assert len({out.fine for out in model[27:32]}) == 1
    assert len({out.integ_code for out in model[32:37]}) == 1
    assert [out.dout_valid for out in model[38:43]] == [0, 0, 0, 0, 1]
    assert any(out.integ_rail_high for out in model[45:85])
    tracking_codes = [out.integ_code for out in model[45:85]]
    assert tracking_codes[-1] == CODE_MAX
    assert model[85].integ_rail_low and model[85].code == 0
    assert all(out.code == 0 and out.integ_code == 0 and out.integ_rail_low for out in model[89:])


def test_poles_round_half_to_even():
    assert [half_even(value) for value in (5, 7, -5, -7, 6, -6, 1, -1)] == [2, 4, -2, -4, 3, -3, 0, 0]


def test_mirror_rejects_bad_inputs():
    datapath = Datapath()
    good = dict(d1=0, c2=0, p2=0, t2=0, listen=0, set_code=0, use_poles=0, tracking=0, kp_terms=0, ki_terms=0,
                run=0, integrate=0, load=0, load_code=0, modulate=0)
    datapath.step(**good)
    for name, bad in [("d1", 32), ("p2", 512), ("load_code", 4096), ("kp_terms", 1 << 18), ("run", 2), ("t2", -1)]:
        with pytest.raises(ValueError):
            datapath.step(**{**good, name: bad})
    with pytest.raises(ValueError):
        datapath.step(**{name: value for name, value in good.items() if name != "modulate"})
    with pytest.raises(ValueError):
        datapath.step(**good, standby=0)


def test_coefficients_and_gear_act_from_the_edge_before(tmp_path):
    words = Words(np.random.default_rng(4))
    base = [{"rst_n": 0, **steady(words, 189)}] + [steady(words, 199) for _ in range(20)]
    change = 12
    slower, faster, poles = ([dict(row) for row in base] for _ in range(3))
    for row in faster[change:]:
        row["kp_terms"] = coefficients.terms(8, "kp")
    for row in poles[change:]:
        row["use_poles"] = 1
    reference = mirror(slower)
    for rows in (faster, poles):
        model = mirror(rows)
        found = mismatches(simulate(tmp_path, rows), model)
        assert not found, f"{len(found)} mismatches, first: {found[:5]}"
        assert model[:change + 1] == reference[:change + 1]
        assert model[change + 1].code != reference[change + 1].code
