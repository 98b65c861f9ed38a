import json
from pathlib import Path

import numpy as np
import pytest

from model.loop import (FIRST_UPDATE, GEARS, bench_error, coefficient_fields, convert_error, seeded_errors, set_code16,
                        simulate, word_error_terms)
from model.measure import agreement_pct, rms

# Blocks at tt from the loop bench's record at commit 200b289 (schematic): ring frequencies,
# the held runs' fine step, and 3.2 GHz at fine code 44.3 of band 13 and 11.2 of band 14.
F_LOW, F_HIGH, FINE_STEP, T, F_OUT = 0.6586e9, 1.3556e9, 299.32e3, 10e-9, 3.2e9
LSB = 1 / (18 * (F_HIGH - F_LOW))
SET16 = set_code16(F_LOW, F_HIGH, T)
PRESET = 44.3
HALF_BAND = (44.3 - 11.2) / 2
PRESETS = [PRESET, 32 - HALF_BAND, 32 + HALF_BAND]

# The loop bench's start and window: 100 ps, 48 cycles after the first update
INITIAL = 100e-12
CYCLES = FIRST_UPDATE + 48
SEEDS = 100
BOUND = 8e-12
CASE = Path(__file__).resolve().parent / "cases" / "converter_word_error_tt.json"


def settings(units=PRESET, hold=False):
    """The loop bench's logic settings: acquisition gear, then the settling set as the tracking gear."""
    fields = {}
    for name in ("acquisition", "settling"):
        gear = GEARS[name]
        fields[name] = coefficient_fields(gear["alpha"], gear["rho"], LSB, FINE_STEP, F_OUT, T)
    return {"preset_coarse": 13, "preset_fine": int(round(64 * units)), "set_code": SET16,
            "kp_acquire": fields["acquisition"][0], "ki_acquire": fields["acquisition"][1],
            "kp_track": fields["settling"][0], "ki_track": fields["settling"][1], "use_poles": 0, "hold": hold}


def seeded(units, word_error, cycles=CYCLES):
    return seeded_errors(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(units), INITIAL, cycles, word_error, SEEDS)


def word_error():
    return word_error_terms(json.loads(CASE.read_text()))


# SCHEDULE

def test_noise_free_error_over_the_judged_window():
    run = simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(), INITIAL, CYCLES)
    assert rms(run["error_s"][-16:]) <= 3e-12
    assert run["tracking"][-16:].all()


def test_a_window_of_32_cycles_after_the_first_update_is_too_short():
    run = simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(), INITIAL, FIRST_UPDATE + 32)
    assert rms(run["error_s"][-16:]) > 3e-12


@pytest.mark.parametrize("units", PRESETS)
def test_seeded_start_phases_with_the_ideal_converter(units):
    runs = seeded(units, None)
    assert np.count_nonzero(runs["read_s"] < BOUND) >= 99
    assert np.median(runs["true_s"]) <= 3e-12


@pytest.mark.parametrize("units", PRESETS)
def test_seeded_start_phases_with_the_measured_word_error(units):
    runs = seeded(units, word_error())
    assert np.count_nonzero(runs["read_s"] < BOUND) >= 99


def test_the_low_preset_drives_the_fine_code_onto_its_rail():
    units = {}
    for preset in (32 - HALF_BAND, PRESET):
        run = simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(preset), INITIAL, CYCLES, ring_phases=(3.7, 1.2))
        units[preset] = run["fine_count"]
    assert units[32 - HALF_BAND].min() == 0
    assert 0 < units[PRESET].min() and units[PRESET].max() < 64


# REPLAYED MODEL AGAINST ITSELF

def replay_agreement(seed, units=PRESET):
    """Agreement of a model run, read as the bench reads it, with the model fed its words."""
    logic = settings(units)
    rng = np.random.default_rng(seed)
    phases = (rng.uniform(0, 32), rng.uniform(0, 8))
    run = simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, logic, INITIAL, CYCLES, ring_phases=phases,
                   word_error=word_error(), rng=rng)
    measured = bench_error(run, SET16, LSB)
    words = [run[name] for name in ("d1", "c2", "p2", "t2")]
    replayed = simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, logic, measured[0], CYCLES, replay=words)
    free = simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, logic, measured[0], CYCLES)
    return (agreement_pct(replayed["error_s"], measured, measured[0]),
            agreement_pct(free["error_s"], measured, measured[0]))


def test_replayed_model_passes_against_itself():
    results = np.array([replay_agreement(seed) for seed in range(SEEDS)])
    assert np.count_nonzero(results[:, 0] < 20) >= 99
    assert np.median(results[:, 1]) > np.median(results[:, 0])


def test_replay_takes_the_recorded_words():
    run = simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(), INITIAL, CYCLES, ring_phases=(3.7, 1.2))
    words = [run[name] for name in ("d1", "c2", "p2", "t2")]
    replayed = simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(), INITIAL, CYCLES, ring_phases=(20.1, 6.5),
                        replay=words)
    assert list(replayed["fine_count"]) == list(run["fine_count"])
    assert replayed["error_s"] == pytest.approx(run["error_s"], abs=1e-18)
    with pytest.raises(ValueError, match="four word arrays"):
        simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(), INITIAL, CYCLES, replay=[w[:-1] for w in words])


# CONVERTER ERROR TERMS

def test_word_error_terms_of_a_record():
    terms = word_error_terms({"white_error_ps": 2.0, "first_order_lsb": 0.2, "slips": 3, "samples": 300})
    assert set(terms) == {"white_s", "first_order_states", "slip_rate"}
    assert terms["white_s"] * 1e12 == pytest.approx(2.0)
    assert terms["first_order_states"] == pytest.approx(0.2 / np.sqrt(2))
    assert terms["slip_rate"] == pytest.approx(0.01)
    assert word_error_terms({"white_error_ps": 25.0, "first_order_lsb": None, "slips": None}) == {"white_s": 25e-12}
    with pytest.raises(ValueError, match="number of samples"):
        word_error_terms({"white_error_ps": 2.0, "slips": 3})


def open_loop_words(word_error, seed=4, cycles=400):
    run = simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(40, hold=True), 30e-12, cycles, ring_phases=(5.5, 2.25),
                   word_error=word_error, rng=np.random.default_rng(seed))
    return run["dout"][2:]


def test_converter_error_reaches_the_words_with_its_own_shaping():
    # Words differ from the ideal converter's by the error and by a requantization, whose sum
    # stays within a few codes. The word of cycle n reads the pulse of cycle n - 1.
    ideal = open_loop_words(None)
    white = open_loop_words({"white_s": 40e-12}) - ideal
    drawn = convert_error({"white_s": 40e-12}, 400, np.random.default_rng(4))["white_s"] / LSB
    assert np.ptp(np.cumsum(drawn)) > 8
    assert np.max(np.abs(np.cumsum(white) - np.cumsum(drawn[1:-1]))) <= 3

    # a ring-2 phase step is first-order shaped, so its sum stays within a few codes as well
    first = open_loop_words({"first_order_states": 0.5}) - ideal
    assert np.std(first) > 0.7
    assert np.max(np.abs(np.cumsum(first))) <= 3.5


@pytest.mark.parametrize("white_s", [2e-12, 5e-12])
def test_converter_white_error_has_the_recorded_rms(white_s):
    for seed in (1, 2):
        drawn = convert_error({"white_s": white_s}, 20000, np.random.default_rng(seed))
        assert np.sqrt(np.mean(drawn["white_s"] ** 2)) * 1e12 == pytest.approx(white_s * 1e12, rel=0.02)
        assert not np.any(drawn["stage2"])


def test_words_carry_the_white_error_at_its_rms():
    # At 5 LSB of white error the requantization adds about 2 % to the words' own rms.
    ideal = open_loop_words(None, cycles=2000)
    white = open_loop_words({"white_s": 400e-12}, cycles=2000) - ideal
    assert np.sqrt(np.mean(white ** 2)) * LSB * 1e12 == pytest.approx(400, rel=0.05)


@pytest.mark.parametrize("terms", [{"white_s": np.nan}, {"white_s": np.inf}, {"first_order_states": np.nan},
                                   {"white_s": -1e-12}, {"slip_rate": 1.5}])
def test_converter_error_rejects_garbled_terms(terms):
    with pytest.raises(ValueError, match="finite|positive"):
        convert_error(terms, 10, np.random.default_rng(0))


def test_converter_error_needs_a_generator_and_known_terms():
    with pytest.raises(ValueError, match="seeded generator"):
        simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(40, hold=True), 0.0, 10,
                 word_error={"white_s": 1e-12})
    with pytest.raises(ValueError, match="unknown"):
        simulate(F_LOW, F_HIGH, F_OUT, FINE_STEP, settings(40, hold=True), 0.0, 10,
                 word_error={"jitter": 1e-12}, rng=np.random.default_rng(0))
