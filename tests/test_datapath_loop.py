import numpy as np
import pytest

from model import coefficients
from model.datapath import CODE_MAX, INPUTS, RESET_RELEASE, Datapath
from tests.datapath_replay import Words, mirror, mismatches, simulate

# PHASE-DOMAIN LOOP
# The converter's code is 79.4 ps at tt, a fine unit moves DIV by 0.9 ps a cycle, and the
# oscillator sits at 37.3 units of the preset band. The acquisition gear has alpha 0.17 and
# rho alpha^2/256, with the integrator loaded with the lock code.
LSB_PS = 79.4
UNIT_PS = 0.9
LOCK_UNITS = 37.3
SET_CODE = 16 * 189
CYCLES = 400
SETTLED_PS = 20.0

# step: (cycles at a rail, cycles to settle)
LIMITS = {300: (8, 30), 4000: (130, 150), -4000: (180, 200)}


def acquisition_inputs():
    return dict(listen=1, set_code=SET_CODE, use_poles=0, tracking=0, run=1, integrate=1, modulate=1,
                kp_terms=coefficients.terms(0.17 * LSB_PS / UNIT_PS, "kp"),
                ki_terms=coefficients.terms(0.17 ** 2 / 256 * LSB_PS / UNIT_PS, "ki"))


def close_loop(datapath, step_ps, seed=0):
    """DIV - REF minus the lock point, in ps, with the codes of each cycle and its inputs.

    The rows start with the edges of the reset release, which the loop does not see.

    A positive error is a late divider, which the converter reads as a longer TIN; a unit
    more slows the oscillator. The error wraps at +-5 ns as the detector does."""
    words = Words(np.random.default_rng(seed))
    inputs = acquisition_inputs()
    error = float(step_ps)
    rows, errors, codes = [], [], []
    datapath.reset()
    for _ in range(RESET_RELEASE):
        row = words.next(SET_CODE / 16 + error / LSB_PS)
        row.update(inputs, load=0, load_code=0)
        datapath.step(**row)
        rows.append(row)
    for cycle in range(CYCLES):
        row = words.next(SET_CODE / 16 + error / LSB_PS)
        row.update(inputs, load=int(cycle == 0), load_code=round(LOCK_UNITS * 64))
        outputs = datapath.step(**row)
        rows.append(row)
        errors.append(error)
        codes.append(outputs.code)
        error += UNIT_PS * (outputs.units - LOCK_UNITS)
        error = (error + 5000.0) % 10000.0 - 5000.0
    return np.array(errors), np.array(codes), rows


def settling(errors):
    """First cycle from which the error stays within SETTLED_PS."""
    outside = np.flatnonzero(np.abs(errors) >= SETTLED_PS)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def misses(step_ps, errors, codes):
    rail_limit, settle_limit = LIMITS[step_ps]
    found = []
    at_rail = int(np.count_nonzero((codes == 0) | (codes == CODE_MAX)))
    if at_rail > rail_limit:
        found.append(f"{at_rail} cycles at a rail, limit {rail_limit}")
    if settling(errors) > settle_limit:
        found.append(f"settles at cycle {settling(errors)}, limit {settle_limit}")
    return found


class UnfrozenDatapath(Datapath):
    """The mirror with its integrator left running while the code is clamped."""

    @staticmethod
    def integrator_frozen(tracking, code_clamped):
        return False


# MIRROR

@pytest.mark.parametrize("step_ps", sorted(LIMITS))
def test_acquisition_settles_from_a_step(step_ps):
    errors, codes, _ = close_loop(Datapath(), step_ps)
    assert not misses(step_ps, errors, codes)
    assert np.sqrt(np.mean(errors[-64:] ** 2)) < 10.0


@pytest.mark.parametrize("step_ps", [4000, -4000])
def test_limits_catch_an_integrator_that_winds_up(step_ps):
    errors, codes, _ = close_loop(UnfrozenDatapath(), step_ps)
    assert misses(step_ps, errors, codes)


def test_large_steps_reach_the_rails():
    for step_ps, rail in ((4000, 0), (-4000, CODE_MAX)):
        _, codes, _ = close_loop(Datapath(), step_ps)
        assert np.count_nonzero(codes == rail) > 100


# RTL THROUGH A REPLAY
# The RTL gets the mirror loop's inputs and must give the same registers on every edge,
# so it closes the same loop.

def test_rtl_replays_the_acquisition_steps(tmp_path):
    rows = []
    for step_ps in sorted(LIMITS):
        rows.append({"rst_n": 0, **{name: 0 for name in INPUTS}})
        rows += close_loop(Datapath(), step_ps)[2]
    found = mismatches(simulate(tmp_path, rows), mirror(rows))
    assert not found, f"{len(found)} mismatches, first: {found[:5]}"
