import csv
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop as loop_bench  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.ngspice import SimulationError  # noqa: E402

T = loop_bench.PERIOD
VDD = 1.8
SAMPLE = 5e-12
EDGE = 40e-12


# SYNTHETIC RECORD

def pwl(time, points):
    instants, levels = zip(*points)
    return np.interp(time, instants, levels)


def clock(time, rising, high):
    """Clock with EDGE ramps, rising at each of rising and high for high seconds after each."""
    points = [(0.0, 0.0)]
    for edge, width in zip(rising, np.broadcast_to(high, np.shape(rising))):
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, VDD),
                   (edge + width - EDGE / 2, VDD), (edge + width + EDGE / 2, 0.0)]
    return pwl(time, points)


def steps(time, instants, levels, first):
    """Level that moves to levels[k] at instants[k], starting at first."""
    points = [(0.0, first)]
    for instant, level in zip(instants, levels):
        points += [(instant - EDGE / 2, points[-1][1]), (instant + EDGE / 2, level)]
    return pwl(time, points)


DELAYS = np.array([3.0, 3.2, 2.9, 3.35, 3.1, 3.05, 3.15]) * 1e-9
OFFSETS = np.array([30, 40, 40, 40, 40, 90, 40]) * 1e-12    # median 40 ps, mean 45.7 ps
UNITS = np.array([20.2, 21.1, 22.3, 23.0, 24.4, 25.2, 26.1])
D1 = np.array([3, 17, 5, 30, 0, 12, 9])
C2 = np.array([1, 6, 2, 7, 0, 3, 5])
P2 = np.array([100, 260, 7, 511, 42, 300, 128])
T2 = np.array([0, 1, 1, 0, 1, 0, 1])
TANK_HZ = 3.3e9


def record(delays=DELAYS, offsets=OFFSETS):
    """A held run's waveforms: REF from FIRST_REF on, DIV delays[k] after REF edge k,
    TIN from 60 ps after REF for delays[k] + offsets[k], the words changing 3 ns ahead of
    each REF edge and the tank at TANK_HZ."""
    count = delays.size
    ref = loop_bench.FIRST_REF + T * np.arange(count)
    end = ref[-1] + 0.7 * T
    time = np.arange(0.0, end + SAMPLE / 2, SAMPLE)
    change = ref - 3e-9
    table = {
        "time": time,
        "ref": clock(time, ref, T / 2),
        "div": clock(time, ref + delays, 1e-9),
        "tin": clock(time, ref + 60e-12, delays + offsets),
        "units": steps(time, change, UNITS, 0.0),
        "d1": steps(time, change, D1, 0.0),
        "c2": steps(time, change, C2, 0.0),
        "p2": steps(time, change, P2, 0.0),
        "t2": steps(time, change, np.where(T2 == 1, 0.7 * VDD, 0.3 * VDD), 0.0),
        "tank_p": 0.9 + 0.4 * np.sin(2 * np.pi * TANK_HZ * time),
        "tank_n": 0.9 - 0.4 * np.sin(2 * np.pi * TANK_HZ * time),
    }
    return table, ref


# BAND AND FINE CODE FROM THE OSCILLATOR RUNS

@pytest.mark.parametrize("f_band8, neighbour", [(3.52e9, 15), (3.48e9, 13)])
def test_band_estimate_puts_the_target_on_the_fitted_line(f_band8, neighbour):
    found = {(8, 32): f_band8, (24, 32): f_band8 - 16 * 50e6}
    slope, estimate, other = loop_bench.band_estimate(found)
    assert slope == pytest.approx(-50e6)
    assert estimate == 14
    assert other == neighbour


def test_band_estimate_rejects_a_rising_or_garbled_slope():
    with pytest.raises(SimulationError):
        loop_bench.band_estimate({(8, 32): 3.0e9, (24, 32): 3.4e9})
    with pytest.raises(ValueError):
        loop_bench.band_estimate({(8, 32): np.nan, (24, 32): 3.0e9})
    with pytest.raises(KeyError):
        loop_bench.band_estimate({(8, 32): 3.5e9})


@pytest.mark.parametrize("codes", [(14, 15), (15, 14)])
def test_nearest_band_picks_the_band_nearest_the_target(codes):
    assert loop_bench.nearest_band({(14, 32): 3.215e9, (15, 32): 3.19e9}, codes) == 15
    assert loop_bench.nearest_band({(14, 32): 3.19e9, (15, 32): 3.215e9}, codes) == 14


def test_nearest_band_rejects_missing_or_garbled_frequencies():
    with pytest.raises(KeyError):
        loop_bench.nearest_band({(14, 32): 3.2e9}, (14, 15))
    with pytest.raises(SimulationError):
        loop_bench.nearest_band({(14, 32): np.nan, (15, 32): 3.19e9}, (14, 15))


def band(f_mid, step=400e3, coarse=15):
    return {(coarse, 16): f_mid + 16 * step, (coarse, 32): f_mid, (coarse, 48): f_mid - 16 * step}


def test_fine_setting_of_a_known_band():
    fine, step = loop_bench.fine_setting(band(3.204e9), 15)
    assert step == pytest.approx(400e3)
    assert fine == pytest.approx(42.0)
    fine, step = loop_bench.fine_setting(band(3.1944e9, step=300e3), 15)
    assert step == pytest.approx(300e3)
    assert fine == pytest.approx(13.333333, abs=1e-5)


def test_fine_setting_rejects_a_rising_step_a_far_band_or_garbled_runs():
    found = band(3.204e9)
    found[(15, 16)], found[(15, 48)] = found[(15, 48)], found[(15, 16)]
    with pytest.raises(SimulationError):
        loop_bench.fine_setting(found, 15)
    with pytest.raises(SimulationError):
        loop_bench.fine_setting(band(3.22e9), 15)
    with pytest.raises(SimulationError):
        loop_bench.fine_setting(band(np.nan), 15)
    with pytest.raises(KeyError):
        loop_bench.fine_setting(band(3.204e9), 16)


# LOGIC SETTINGS

def test_logic_settings_from_known_blocks():
    blocks = {"fl_hz": 2.0e9, "fh_hz": 2.5e9, "fine_step_hz": 400e3, "coarse": 17, "fine": 31.3}
    logic = loop_bench.logic_settings(blocks)
    # NL = 20 and NH = 25 a reference period, so the LSB is 10 ns / 90: 88.9 fine units at alpha 1
    assert logic["lsb_s"] * 1e12 == pytest.approx(111.111, rel=1e-5)
    assert logic["set_code"] == 16 * 9 * 45
    values = loop_bench.gains(logic)
    assert values["kp_acquire"] == pytest.approx(0.17 * 88.889, rel=0.04)
    assert values["ki_acquire"] == pytest.approx(0.17 ** 2 / 256 * 88.889, rel=0.04)
    assert values["kp_track"] == pytest.approx(0.10 * 88.889, rel=0.04)
    assert values["ki_track"] == pytest.approx(0.10 ** 2 / 12 * 88.889, rel=0.04)
    assert values["kp_acquire"] != values["kp_track"]
    assert logic["use_poles"] == 0 and logic["count"] == loop_bench.DIVIDER_COUNT == 31
    assert logic["preset_coarse"] == 17
    assert logic["preset_fine"] == 2003


def test_logic_settings_reject_swapped_rings_and_missing_figures():
    with pytest.raises(ValueError):
        loop_bench.logic_settings({"fl_hz": 2.5e9, "fh_hz": 2.0e9, "fine_step_hz": 400e3, "coarse": 17,
                                   "fine": 31.3})
    with pytest.raises(KeyError):
        loop_bench.logic_settings({"fl_hz": 2.0e9, "fh_hz": 2.5e9, "coarse": 17, "fine": 31.3})


# CYCLE TABLE

def test_cycle_table_reads_delays_and_words_at_rising_ref_edges():
    table, ref = record()
    cycles = loop_bench.cycle_table(table, VDD, ref.size)
    assert cycles["ref"] == pytest.approx(ref, abs=1e-15)
    assert cycles["delay"] == pytest.approx(DELAYS, abs=1e-15)
    assert cycles["div"] == pytest.approx(ref + DELAYS, abs=1e-15)
    assert list(cycles["units"]) == [20, 21, 22, 23, 24, 25, 26]
    assert list(cycles["d1"]) == list(D1)
    assert list(cycles["c2"]) == list(C2)
    assert list(cycles["p2"]) == list(P2)
    assert list(cycles["t2"]) == list(T2)


def test_cycle_table_keeps_the_first_edges_and_marks_a_missing_div():
    delays = DELAYS.copy()
    delays[2] = 10.5e-9    # DIV of cycle 2 slips past REF edge 3
    table, ref = record(delays)
    cycles = loop_bench.cycle_table(table, VDD, 4)
    assert cycles["ref"] == pytest.approx(ref[:4], abs=1e-15)
    assert cycles["delay"][:2] == pytest.approx(DELAYS[:2], abs=1e-15)
    assert np.isnan(cycles["delay"][2])
    assert cycles["delay"][3] == pytest.approx(0.5e-9, abs=1e-15)


def test_cycle_table_rejects_too_few_edges_and_garbled_records():
    table, ref = record()
    with pytest.raises(SimulationError):
        loop_bench.cycle_table(table, VDD, ref.size + 1)
    garbled = dict(table, div=table["div"].copy())
    garbled["div"][100] = np.nan
    with pytest.raises(ValueError):
        loop_bench.cycle_table(garbled, VDD, ref.size)
    with pytest.raises(KeyError):
        loop_bench.cycle_table({name: values for name, values in table.items() if name != "p2"}, VDD, ref.size)


# PULSE OFFSET AND HELD FIGURES

def test_tin_offset_is_the_median_width_less_the_delay():
    table, ref = record()
    cycles = {"ref": ref, "delay": DELAYS}
    assert loop_bench.tin_offset(table, VDD, cycles) == pytest.approx(40e-12, abs=1e-15)
    table, ref = record(offsets=-OFFSETS)
    assert loop_bench.tin_offset(table, VDD, cycles) == pytest.approx(-40e-12, abs=1e-15)


def test_tin_offset_rejects_a_record_without_pulses():
    table, ref = record()
    flat = dict(table, tin=np.zeros_like(table["time"]))
    with pytest.raises(ValueError):
        loop_bench.tin_offset(flat, VDD, {"ref": ref, "delay": DELAYS})
    with pytest.raises(KeyError):
        loop_bench.tin_offset({name: values for name, values in table.items() if name != "tin"}, VDD,
                              {"ref": ref, "delay": DELAYS})


def test_held_figures_of_a_known_run():
    table, _ = record()
    cycles = loop_bench.cycle_table(table, VDD, loop_bench.HELD_LAST_CYCLE + 1)
    figures = loop_bench.held_figures(table, VDD, cycles)
    assert figures["dco_hz"] == pytest.approx(TANK_HZ, rel=1e-6)
    assert figures["tin_offset_s"] == pytest.approx(40e-12, abs=1e-15)
    # 32 periods at 3.3 GHz are 303 ps short of REF's period, so DIV comes that much earlier
    assert figures["step_delay_s"] == pytest.approx(DELAYS[5] + 32 / 3.3e9 - 10e-9, abs=1e-15)
    assert figures["step_delay_s"] == pytest.approx(2.74697e-9, abs=1e-14)


def test_held_figures_reject_a_dead_tank():
    table, _ = record()
    cycles = loop_bench.cycle_table(table, VDD, loop_bench.HELD_LAST_CYCLE + 1)
    dead = dict(table, tank_p=np.full_like(table["time"], 0.9), tank_n=np.full_like(table["time"], 0.9))
    with pytest.raises(ValueError):
        loop_bench.held_figures(dead, VDD, cycles)


# FINE SIGN, PHASE ERROR AND POWER

def test_held_sign_in_both_orders():
    assert loop_bench.held_sign({"fewer": {"dco_hz": 3.21e9}, "more": {"dco_hz": 3.19e9}}) == 1
    assert loop_bench.held_sign({"fewer": {"dco_hz": 3.19e9}, "more": {"dco_hz": 3.21e9}}) == -1


def test_held_sign_rejects_missing_or_garbled_runs():
    with pytest.raises(KeyError):
        loop_bench.held_sign({"fewer": {"dco_hz": 3.21e9}})
    with pytest.raises(ValueError):
        loop_bench.held_sign({"fewer": {"dco_hz": np.nan}, "more": {"dco_hz": 3.19e9}})


LOCK = 4.0e-9
LSB = 20e-12
SET_CODE = 3008    # 188 converter codes


def words_for(errors, lag=2):
    """Words that read the pulse of cycle k - lag with the lock point at LOCK."""
    words = np.full(errors.size, np.nan)
    words[lag:] = SET_CODE / 16 + errors[:-lag] / LSB
    return words


def test_phase_error_is_div_minus_ref_less_the_lock_point():
    errors = 100e-12 * 0.8 ** np.arange(30) * np.where(np.arange(30) % 3 == 1, -1, 1)
    cycles = {"delay": LOCK + errors}
    lock_point, error = loop_bench.phase_error(cycles, words_for(errors), {"set_code": SET_CODE, "lsb_s": LSB})
    assert lock_point == pytest.approx(LOCK, abs=1e-15)
    assert error == pytest.approx(errors, abs=1e-15)
    assert error[0] == pytest.approx(100e-12, abs=1e-15)


def test_phase_error_rejects_too_few_words():
    errors = np.full(12, 10e-12)
    with pytest.raises(ValueError):
        loop_bench.phase_error({"delay": LOCK + errors}, words_for(errors), {"set_code": SET_CODE, "lsb_s": LSB})
    with pytest.raises(KeyError):
        loop_bench.phase_error({"delay": LOCK + errors}, words_for(errors), {"lsb_s": LSB})


def test_lock_power_averages_the_last_cycles():
    ref = loop_bench.FIRST_REF + T * np.arange(40)
    time = np.arange(0.0, ref[-1] + 2e-9, 0.1e-9)
    late = time > ref[-loop_bench.SETTLED - 2] + 5e-9
    table = {"time": time, "supply_dco": np.where(late, -5e-3, -4e-3), "supply": np.where(late, -2e-3, -1e-3)}
    supply_w, dco_w = loop_bench.lock_power(table, VDD, {"ref": ref})
    assert dco_w == pytest.approx(9.0e-3, rel=1e-9)
    assert supply_w == pytest.approx(12.6e-3, rel=1e-9)


def test_lock_power_rejects_short_or_garbled_records():
    ref = loop_bench.FIRST_REF + T * np.arange(40)
    time = np.arange(0.0, ref[-1] + 2e-9, 0.1e-9)
    table = {"time": time, "supply_dco": np.full_like(time, -5e-3), "supply": np.full_like(time, -2e-3)}
    with pytest.raises(IndexError):
        loop_bench.lock_power(table, VDD, {"ref": ref[:loop_bench.SETTLED]})
    with pytest.raises(ValueError):
        loop_bench.lock_power(dict(table, time=time[time < ref[-2]], supply=table["supply"][time < ref[-2]],
                                   supply_dco=table["supply_dco"][time < ref[-2]]), VDD, {"ref": ref})
    garbled = dict(table, supply=table["supply"].copy())
    garbled["supply"][-5] = np.nan
    with pytest.raises(ValueError):
        loop_bench.lock_power(garbled, VDD, {"ref": ref})


def test_lock_power_raises_on_a_nan_sample_instead_of_giving_nan():
    ref = loop_bench.FIRST_REF + T * np.arange(40)
    time = np.arange(0.0, ref[-1] + 2e-9, 0.1e-9)
    table = {"time": time, "supply_dco": np.full_like(time, -5e-3), "supply": np.full_like(time, -2e-3)}
    for name in ("supply", "supply_dco"):
        garbled = dict(table, **{name: table[name].copy()})
        garbled[name][len(time) // 2] = np.nan
        with pytest.raises(ValueError, match="non-finite"):
            loop_bench.lock_power(garbled, VDD, {"ref": ref})


# STANDARD CELLS

LIBRARY = """* a cell library
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends sky130_fd_sc_hd__buf_4
.subckt sky130_fd_sc_hd__and2_2 A B VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def corner_files(tmp_path, library_lines=1):
    library = tmp_path / "pdk" / "sky130_fd_sc_hd.spice"
    library.parent.mkdir()
    library.write_text(LIBRARY)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n" + f'.include "{library}"\n' * library_lines + ".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt leaf a y vdd vss\nxg a vss vss vdd vdd y sky130_fd_sc_hd__and2_2\n"
                       ".ends leaf\n.subckt sky130_fd_sc_hd__and2_2 A B VGND VNB VPB VPWR X\n.ends\n")
    return {"header": header, "netlist": netlist}


def test_deck_follows_the_pll_ports_and_drives_the_divider_count_from_the_logic(tmp_path):
    subckt = []
    for line in (Path(__file__).resolve().parent.parent / "circuits" / "pll.spice").read_text().splitlines():
        if line.startswith(".subckt pll ") or (subckt and line.startswith("+")):
            subckt += line.lstrip("+").split()[2 if line.startswith(".subckt") else 0:]
        elif subckt:
            break
    assert loop_bench.pll_ports() == subckt
    settings = {"vdd": VDD, **corner_files(tmp_path)}
    deck = loop_bench.deck(settings, loop_bench.ref_edges(0.0, 3), 4 * T)
    assert "xpll " + " ".join(subckt) + " pll" in deck
    # the logic's div_trim drives the divider's count, most significant bit first
    assert "lock_d div_trim4_d div_trim3_d div_trim2_d div_trim1_d div_trim0_d]" in deck
    assert "vdiv_trim" not in deck

def test_trimmed_setup_keeps_only_the_cells_the_decks_use(tmp_path):
    settings = corner_files(tmp_path)
    deck = "xref ref_in 0 0 s s ref sky130_fd_sc_hd__buf_4\n* sky130_fd_sc_hd__inv_2 named in a comment\n"
    trimmed, cells = loop_bench.trimmed_setup(settings, tmp_path / "run", [deck])
    assert cells == ["sky130_fd_sc_hd__buf_4"]
    header = trimmed["header"].read_text()
    assert "sky130_fd_sc_hd.spice" not in header
    assert f".include {tmp_path / 'run' / 'standard_cells.spice'}" in header
    assert header.startswith("* tt\n.include models.spice\n") and header.endswith(".temp 27\n")
    written = (tmp_path / "run" / "standard_cells.spice").read_text()
    assert written.count(".subckt") == 1 and "buf_4" in written
    assert written.rstrip().endswith(".ends sky130_fd_sc_hd__buf_4")
    assert trimmed["netlist"] == settings["netlist"]


def test_trimmed_setup_fails_on_an_undefined_cell_or_a_header_without_the_library(tmp_path):
    settings = corner_files(tmp_path)
    with pytest.raises(SimulationError, match="sky130_fd_sc_hd__nor2_1"):
        loop_bench.trimmed_setup(settings, tmp_path / "run", ["x1 a b 0 0 s s y sky130_fd_sc_hd__nor2_1\n"])
    settings["header"].write_text("* tt\n.include models.spice\n")
    with pytest.raises(SimulationError, match="0 times"):
        loop_bench.trimmed_setup(settings, tmp_path / "run", [""])


def test_library_cells_need_their_ends():
    assert set(loop_bench.library_cells(LIBRARY)) == {"sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_4",
                                                      "sky130_fd_sc_hd__and2_2"}
    with pytest.raises(SimulationError, match="no .ends"):
        loop_bench.library_cells(".subckt sky130_fd_sc_hd__inv_2 A Y\nX0 Y A 0 0 n w=1 l=1\n")


# SEEDED MODEL SHARE

BLOCKS = {"fl_hz": 0.6586e9, "fh_hz": 1.3556e9, "coarse": 13, "fine": 38.215, "fine_step_hz": 297.41e3}


def fake_seeded(monkeypatch, read_ps):
    """seeded_errors that gives runs of the given rms in ps, and keeps what it was asked."""
    asked = []

    def seeded_errors(*args, **options):
        asked.append((args, options))
        read = np.asarray(read_ps, dtype=float) * 1e-12
        return {"read_s": read, "true_s": read / 2}
    monkeypatch.setattr(loop_model, "seeded_errors", seeded_errors)
    return asked


# A run at 8 ps is not under the bound.
SHARES = [([3.0, 7.9, 1.0, 12.0], 0.75), ([9.0, 20.0, 7.99, 30.0, 8.0], 0.2)]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("read_ps, share", SHARES)
def test_model_share_counts_the_runs_under_the_bound(monkeypatch, read_ps, share, reverse):
    read_ps = read_ps[::-1] if reverse else read_ps
    asked = fake_seeded(monkeypatch, read_ps)
    logic = loop_bench.logic_settings(BLOCKS)
    found, runs = loop_bench.model_share(BLOCKS, logic, 3.201e9, 301e3, {"white_s": 2e-12})
    assert found == pytest.approx(share, abs=1e-12)
    assert runs["read_s"] * 1e12 == pytest.approx(read_ps)
    (args, options), = asked
    assert args[:5] == (BLOCKS["fl_hz"], BLOCKS["fh_hz"], 3.201e9, 301e3, logic)
    cycles = loop_bench.LAST_CYCLE + 1 - loop_bench.STEP_CYCLE
    assert args[5:] == (loop_bench.INITIAL_ERROR, cycles, {"white_s": 2e-12}, loop_bench.MODEL_SEEDS)
    assert options["count"] == loop_bench.SETTLED and options["lock_count"] == loop_bench.LOCK_POINT_CYCLES


def test_model_share_of_real_runs_with_and_without_a_large_word_error():
    logic = loop_bench.logic_settings(BLOCKS)
    clean, _ = loop_bench.model_share(BLOCKS, logic, 3.2e9, BLOCKS["fine_step_hz"], None, seeds=4)
    noisy, runs = loop_bench.model_share(BLOCKS, logic, 3.2e9, BLOCKS["fine_step_hz"], {"white_s": 300e-12},
                                         seeds=4)
    assert clean == 1.0
    assert noisy == 0.0 and runs["read_s"].size == 4


def test_word_error_case_rejects_a_missing_or_garbled_record(tmp_path):
    terms = loop_bench.word_error_case()
    assert terms["white_s"] * 1e12 == pytest.approx(json.loads(loop_bench.WORD_ERROR.read_text())["white_error_ps"])
    path = tmp_path / "word_error.json"
    path.write_text(json.dumps({"first_order_lsb": 0.1}))
    with pytest.raises(KeyError):
        loop_bench.word_error_case(path)
    path.write_text('{"white_error_ps": 2.0,')
    with pytest.raises(ValueError):
        loop_bench.word_error_case(path)
    with pytest.raises(FileNotFoundError):
        loop_bench.word_error_case(tmp_path / "no_such_case.json")


# MAIN FROM A SYNTHETIC RECORD

HELD_STEP = 300e3


def held_frequency_at(code):
    """Held runs that put 3.2 GHz at 40 fine units, 300 kHz slower a unit."""
    return 3.2e9 + (40 - code / 64) * HELD_STEP


BUMP_CYCLE = loop_bench.STEP_CYCLE + 2    # judged, but before the lock point's cycles


def loop_record(logic, bump=0.0):
    """A loop run's waveforms from the model at the bench's start, its words as the logic latched them,
    and DIV moved by bump in cycle BUMP_CYCLE alone."""
    length = loop_bench.LAST_CYCLE + 1 - loop_bench.STEP_CYCLE
    run = loop_model.simulate(BLOCKS["fl_hz"], BLOCKS["fh_hz"], 3.2e9, HELD_STEP, dict(logic, preset_fine=40 * 64),
                              loop_bench.INITIAL_ERROR, length, ring_phases=(7.3, 2.9))
    count = loop_bench.LAST_CYCLE + 1
    delays = np.full(count, run["error_s"][0] + run["lock_point_s"])
    delays[loop_bench.STEP_CYCLE:] = run["error_s"] + run["lock_point_s"]
    delays[BUMP_CYCLE] += bump
    latched = {name: np.zeros(count) for name in ("units", "d1", "c2", "p2", "t2")}
    latched["units"][:] = 40
    first = loop_bench.STEP_CYCLE + 1
    for name, source in (("units", "fine_count"), ("d1", "d1"), ("c2", "c2"), ("p2", "p2"), ("t2", "t2")):
        latched[name][first:] = run[source][:count - first]
    ref = loop_bench.FIRST_REF + T * np.arange(count)
    time = np.arange(0.0, ref[-1] + 0.7 * T, SAMPLE)
    change = ref - 3e-9
    table = {
        "time": time,
        "ref": clock(time, ref, T / 2),
        "div": clock(time, ref + delays, 1e-9),
        "supply_dco": np.full(time.size, -2.5e-3),
        "supply": np.full(time.size, -10e-3),
    }
    for name in ("units", "d1", "c2", "p2"):
        table[name] = steps(time, change, latched[name], latched[name][0])
    table["t2"] = steps(time, change, np.where(latched["t2"] == 1, 0.7 * VDD, 0.3 * VDD), 0.3 * VDD)
    return table, run


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def bench_environment(monkeypatch, tmp_path, argv):
    settings = {"header": tmp_path / "h.spice", "netlist": tmp_path / "c.spice", "dir": tmp_path, "name": "tt",
                "vdd": VDD, "temp": 27.0, "seed": ""}
    monkeypatch.setattr(sys, "argv", ["loop.py"] + argv)
    monkeypatch.setattr(loop_bench.ngspice, "corner", lambda: dict(settings))
    monkeypatch.setattr(loop_bench, "measure_blocks", lambda settings, workdir: dict(BLOCKS))
    monkeypatch.setattr(loop_bench, "trimmed_setup", lambda settings, workdir, sources: (settings, ["buf_4", "inv_2"]))


def agreement_from_record(path, model):
    """Largest |model - error| from the step on in a written cycle record, in percent of the first error."""
    rows = list(csv.DictReader(Path(path).read_text().splitlines()))[loop_bench.STEP_CYCLE:]
    error = np.array([float(row["error_ps"]) for row in rows])
    other = np.array([float(row[model]) for row in rows])
    return 100 * np.max(np.abs(other - error)) / abs(error[0])


# A DIV edge moved in one judged cycle moves the measured error there and not the replayed model,
# so agreement_pct reads the move in percent of the initial error.
@pytest.mark.parametrize("bump_ps, read_ps, share", [(0.0,) + SHARES[0], (25.0,) + SHARES[1]])
def test_main_prints_the_loop_figures_from_a_synthetic_record(monkeypatch, tmp_path, capsys, bump_ps, read_ps, share):
    bench_environment(monkeypatch, tmp_path, [])
    asked = fake_seeded(monkeypatch, read_ps)
    held = {name: {"code": code, "dco_hz": held_frequency_at(code), "tin_offset_s": 20e-12, "step_delay_s": 4.9e-9,
                   "cost": {"points": points}}
            for name, code, points in (("fewer", 32 * 64, 9100), ("more", 48 * 64, 9120))}
    monkeypatch.setattr(loop_bench, "held_runs", lambda settings, workdir, logic: held)
    monkeypatch.setattr(loop_bench, "held_run", lambda *args: pytest.fail("no third held run is needed"))
    runs = {}

    def run_deck(settings, workdir, logic, edges, end, held=False):
        assert not held and logic["preset_fine"] == 40 * 64 and logic["preset_coarse"] == 13
        table, runs["model"] = loop_record(logic, bump_ps * 1e-12)
        return table, {"points": 60000.0, "iterations": 210000.0, "seconds": 2400.0}

    monkeypatch.setattr(loop_bench, "run_deck", run_deck)
    assert loop_bench.main() == 0
    figures = printed(capsys.readouterr().out)

    assert figures["standard_cells"] == 2
    assert (figures["held_fewer_points"], figures["held_more_points"]) == (9100, 9120)
    assert figures["preset_coarse_code"] == 13 and figures["preset_fine_code"] == 40.0
    assert figures["preset_dco_ghz"] == pytest.approx(3.2, abs=1e-5)
    assert figures["held_fine_step_khz"] == pytest.approx(300.0)
    assert figures["loop_points"] == 60000 and figures["loop_ms_per_point"] == 40.0
    assert figures["loop_iterations_per_point"] == 3.5
    assert figures["initial_error_ps"] == pytest.approx(100.0, abs=6)

    # The record is the model's own run, so the replayed model follows it, both
    # read against the lock point of the same words.
    model = runs["model"]
    assert figures["lock_point_ns"] == pytest.approx(model["lock_point_s"] * 1e9, abs=0.006)
    lsb = 1 / (18 * (BLOCKS["fh_hz"] - BLOCKS["fl_hz"]))
    expected = loop_model.measure.settled_rms(loop_model.bench_error(model, loop_model.set_code16(
        BLOCKS["fl_hz"], BLOCKS["fh_hz"], T), lsb), 16)
    assert figures["phase_error_ps"] == pytest.approx(expected * 1e12, abs=0.001)
    assert figures["model_phase_error_ps"] == pytest.approx(expected * 1e12, abs=0.001)
    assert figures["agreement_pct"] == pytest.approx(100 * bump_ps / figures["initial_error_ps"], abs=0.05)
    record = tmp_path / "cycles.csv"
    assert figures["agreement_pct"] == pytest.approx(agreement_from_record(record, "model_error_ps"), abs=0.01)
    assert figures["agreement_free_pct"] == pytest.approx(agreement_from_record(record, "model_free_error_ps"),
                                                          abs=0.01)

    # The seeded runs start where the loop run starts.
    assert figures["model_share_under_8ps"] == share
    (args, _), = asked
    assert args[2:4] == (pytest.approx(figures["preset_dco_ghz"] * 1e9, abs=1e4), pytest.approx(HELD_STEP))
    assert args[4]["preset_fine"] == 40 * 64

    # Power: 10 mA and 2.5 mA at 1.8 V; the logic runs in Icarus, so no whole-IP figure
    assert figures["supply_dco_mw"] == pytest.approx(4.5)
    assert figures["supply_mw"] == pytest.approx(22.5)
    assert "power_mw" not in figures
    assert "cpu_min" in figures
    assert (tmp_path / "cycles.csv").read_text().splitlines()[0].endswith("error_ps,model_error_ps,model_free_error_ps")


def test_main_stops_on_a_swapped_fine_sign(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, [])
    held = {name: {"code": code, "dco_hz": 3.2e9 + sign * 1e6, "cost": {"points": 9000.0}}
            for name, code, sign in (("fewer", 32 * 64, -1), ("more", 48 * 64, 1))}
    monkeypatch.setattr(loop_bench, "held_runs", lambda settings, workdir, logic: held)
    monkeypatch.setattr(loop_bench, "run_deck", lambda *args, **kwargs: pytest.fail("no loop run after a wrong sign"))
    assert loop_bench.main() == 1
    out = capsys.readouterr()
    assert printed(out.out)["fine_sign"] == -1
    assert "cannot lock" in out.err


@pytest.mark.parametrize("read_ps, share", SHARES)
def test_main_model_only_prints_the_model_figures(monkeypatch, tmp_path, capsys, read_ps, share):
    bench_environment(monkeypatch, tmp_path, ["--model-only"])
    asked = fake_seeded(monkeypatch, read_ps)
    monkeypatch.setattr(loop_bench, "held_runs", lambda *args: pytest.fail("no simulation with --model-only"))
    assert loop_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    assert figures["fl_ghz"] == 0.6586 and figures["fh_ghz"] == 1.3556
    assert figures["coarse_code"] == 13 and figures["fine_code"] == 38.215
    fields = loop_model.coefficient_fields(0.17, 0.17 ** 2 / 256, figures["lsb_ps"] * 1e-12, 297.41e3, 3.2e9, T)
    assert figures["kp"] == pytest.approx(loop_bench.coefficient_terms.value(fields[0], "kp"), abs=1e-4)
    assert figures["ki"] == pytest.approx(loop_bench.coefficient_terms.value(fields[1], "ki"), abs=1e-6)
    assert figures["kp"] == pytest.approx(0.17 * 85.8, rel=0.04)
    assert loop_bench.FIRST_UPDATE - loop_bench.STEP_CYCLE < figures["settling_cycle"] < 40
    assert 0 < figures["acquisition_error_ps"] < 3
    assert figures["model_share_under_8ps"] == share
    (args, _), = asked
    assert args[2:4] == (3.2e9, BLOCKS["fine_step_hz"])
    assert args[7] == loop_bench.word_error_case()


def test_held_run_ends_after_its_last_cycle_and_wakes_after_the_reset_release(monkeypatch, tmp_path):
    asked = {}

    def run_deck(settings, workdir, logic, edges, end, held=False):
        asked.update(edges=edges, end=end, held=held)
        raise SimulationError("stop after the deck's timing")
    monkeypatch.setattr(loop_bench, "run_deck", run_deck)
    with pytest.raises(SimulationError, match="stop"):
        loop_bench.held_run({"vdd": VDD}, tmp_path, {"preset_fine": 2048}, "fewer", 2048)
    assert asked["held"]
    wake = loop_bench.FIRST_REF
    assert list(asked["edges"][:loop_bench.RELEASE_EDGES + 1]) == pytest.approx(
        [wake - T * k for k in range(loop_bench.RELEASE_EDGES, -1, -1)])
    assert asked["end"] == pytest.approx(wake + loop_bench.HELD_LAST_CYCLE * T + 0.7 * T)
