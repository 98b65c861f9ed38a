import numpy as np
import pytest

from model import sequencer as seq
from replay import replay
from test_pll_logic import SOURCES, Run


def acquisition_rows(seed, cycles=300):
    """A cold lock up to the first update, then random converter words in acquisition.

    The random words drive the fine code to its rails while the integrator integrates, which
    is where the acquisition gear must freeze it."""
    run = Run()
    while not (run.top.seq["state"] == seq.ACQUIRE and run.top.seq["run"]):
        run.step()
    rng = np.random.default_rng(seed)
    clamped = 0
    for _ in range(cycles):
        run.plant.queue = [(int(rng.integers(32)), int(rng.integers(8)), int(rng.integers(512)),
                            int(rng.integers(2)))]
        run.step()
        top = run.top
        if top.seq["state"] == seq.ACQUIRE and top.seq["integrate"] and top.path["code"] in (0, 4095):
            clamped += 1
    return run, clamped


@pytest.mark.parametrize("seed", (1, 2))
def test_rtl_matches_model(tmp_path, seed):
    run, clamped = acquisition_rows(seed)
    assert clamped > 100
    misses = replay(tmp_path, "pll_logic", SOURCES, run.rows)
    assert not misses, f"{len(misses)} mismatches, first {misses[:5]}"
