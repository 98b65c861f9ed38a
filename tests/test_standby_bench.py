import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import standby as standby_bench  # noqa: E402

VDD = 1.8
NODES = ["xpll.xtdc.xpulse.up", "xpll.xtdc.xqegen.qb_first", "xpll.xdivider.y"]


# COMPARISON OF SOLUTIONS
def test_one_node_apart_is_found():
    plain = {"xpll.xtdc.xpulse.up": 0.0, "xpll.xtdc.xqegen.qb_first": 1.8, "xpll.xdivider.y": 1.79}
    high = dict(plain, **{"xpll.xtdc.xpulse.up": 1.8})
    assert standby_bench.differing_nodes([plain, high, plain], NODES, VDD) == ["xpll.xtdc.xpulse.up"]


def test_nodes_within_a_tenth_of_the_supply_agree():
    plain = {node: 0.9 for node in NODES}
    shifted = {node: 0.9 + 0.17 for node in NODES}
    assert standby_bench.differing_nodes([plain, shifted], NODES, VDD) == []
    assert standby_bench.differing_nodes([plain, dict(shifted, **{NODES[1]: 1.09})], NODES, VDD) == [NODES[1]]


@pytest.mark.parametrize("bad", [{}, {NODES[0]: math.nan}, {NODES[0]: math.inf}])
def test_a_missing_or_garbled_level_fails(bad):
    plain = {node: 0.0 for node in NODES}
    other = dict(plain)
    other.pop(NODES[0])
    other.update(bad)
    with pytest.raises(ValueError):
        standby_bench.differing_nodes([plain, other], NODES, VDD)


def test_a_comparison_needs_two_solutions_and_nodes():
    with pytest.raises(ValueError):
        standby_bench.differing_nodes([{NODES[0]: 0.0}], NODES[:1], VDD)
    with pytest.raises(ValueError):
        standby_bench.differing_nodes([{}, {}], [], VDD)


# NODE LISTS
def test_print_all_gives_the_state_nodes_without_body_nodes():
    log = "\n".join([
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "xpll.xtdc.xpulse.up = 1.8000000000e+00",
        "xpll.xtdc.xpulse.xup.a_1270_413# = 4.5e-09",
        "m.xpll.xtdc.xpulse.xup.x0.msky130_fd_pr__pfet_01v8_hvt#body = 1.8e+00",
        "xpll.xdco.p = 1.8e+00",
        *(f"xpll.{net} = 0.0e+00" for net in standby_bench.STATE_NETS),
        "xpll.xtdc.xqegen.first = garbled",
        "vsupply#branch = -2.6e-04",
        "v(ck0) = 1.8e+00",
    ])
    levels = standby_bench.node_levels(log)
    assert levels["xpll.xtdc.xpulse.up"] == pytest.approx(1.8)
    assert levels["ck0"] == pytest.approx(1.8)
    assert "xpll.xtdc.xqegen.first" not in levels and "vsupply#branch" not in levels
    assert standby_bench.state_nodes(levels) == ["xpll.i_n", "xpll.i_p", "xpll.q_n", "xpll.q_p",
                                                 "xpll.xtdc.xpulse.up", "xpll.xtdc.xpulse.xup.a_1270_413#"]
    with pytest.raises(ValueError):
        standby_bench.state_nodes({"xpll.xdco.p": 1.8})
    without_latch = {name: level for name, level in levels.items() if name != "xpll.q_p"}
    with pytest.raises(ValueError, match="q_p"):
        standby_bench.state_nodes(without_latch)


@pytest.mark.parametrize("note, way", [("Note: Starting dynamic gmin stepping", "gmin stepping"),
                                       ("Warning: Dynamic gmin stepping failed", "gmin stepping"),
                                       ("Note: Starting source stepping", "source stepping")])
def test_the_fallback_after_newton_is_read_from_the_log(note, way):
    log = f"Note: Compatibility modes selected: hs a\n{note}\nxpll.xtdc.xpulse.up = 1.8e+00\n"
    assert standby_bench.fallback(log) == way
    assert standby_bench.fallback(log.replace(note, "")) is None


def test_the_nodeset_deck_starts_every_state_node():
    settings = {"header": Path("header.spice"), "netlist": Path("netlist.spice"), "vdd": VDD}
    text, _ = standby_bench.deck(settings, standby_bench.pll_ports(), {node: VDD for node in NODES})
    for node in NODES:
        assert f".nodeset v({node})=1.8" in text
    assert f".options itl1={standby_bench.NEWTON_ITERATIONS}" in text
    plain, _ = standby_bench.deck(settings, standby_bench.pll_ports())
    assert ".nodeset" not in plain and "print all" in plain


# BENCH OUTPUT
@pytest.fixture
def corner(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
    for name, value in (("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "netlist.spice"),
                        ("DIR", tmp_path), ("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "27"), ("SEED", "")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path


def standby_logs(flipped=None, run="standby_high", level=1.8):
    """Operating-point logs of the plain, all-high and all-low runs of both cases; flipped names a
    node that the run named run solves at level, and level None leaves it out of that run's log."""
    outputs = [name for name in standby_bench.pll_ports()
               if name not in standby_bench.logic_levels(VDD) and name not in standby_bench.SUPPLIES and name != "vss"]
    levels = {"xpll.xtdc.xpulse.up": 0.0, "xpll.xtdc.xqegen.qb_first": 1.8, "xpll.xdivider.y": 1.8,
              "xpll.xphase.clock_cm": 0.0, "xpll.i_p": 1.8, "xpll.i_n": 0.0, "xpll.q_p": 1.8, "xpll.q_n": 0.0}

    def log(name):
        solved = dict(levels)
        if name == run and flipped:
            solved[flipped] = level
            if level is None:
                solved.pop(flipped)
        lines = ["i(vsupply_dco) = -2.622e-04", "i(vsupply) = -4.2e-08"]
        lines += [f"v({output}) = {1.8 if output.startswith('ck') else 0.0:e}" for output in outputs]
        lines += [f"{node} = {level:e}" for node, level in solved.items()]
        return "\n".join(lines) + "\n"
    return log


def test_the_bench_prints_its_figures(corner, monkeypatch, capsys):
    logs = standby_logs()
    decks = {}

    def run(deck, workdir, name):
        decks[name] = deck
        return logs(name)
    monkeypatch.setattr(standby_bench.ngspice, "run", run)
    standby_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["standby_ua"] == "262.242"
    assert printed["standby_vdd_ua"] == "0.042"
    assert printed["undefined_outputs"] == "0"
    assert printed["state_nodes_set"] == "8"
    assert printed["starts_fallen_back"] == "0"
    assert printed["state_nodes_differing"] == "0"
    assert "cpu_min" in printed
    assert sorted(decks) == ["standby", "standby_high", "standby_low", "wake_start", "wake_start_high",
                             "wake_start_low"]
    assert ".nodeset v(xpll.xtdc.xpulse.up)=1.8" in decks["standby_high"]
    assert ".nodeset v(xpll.xtdc.xpulse.up)=0" in decks["standby_low"]
    assert ".nodeset v(xpll.xtdc.xpulse.up)=1.8" in decks["wake_start_high"]
    assert "vset_div_hold set_div_hold 0 1.8" in decks["standby"]
    assert "vset_div_hold set_div_hold 0 0.0" in decks["wake_start"]
    assert "vset_coarse4 set_coarse4 0 0.0" in decks["wake_start"]


@pytest.mark.parametrize("node, run, row", [
    ("xpll.xtdc.xpulse.up", "standby_high", "standby,xpll.xtdc.xpulse.up,0.0000,1.8000,0.0000"),
    ("xpll.xphase.clock_cm", "wake_start_low", "wake_start,xpll.xphase.clock_cm,0.0000,0.0000,1.8000"),
    ("xpll.q_n", "standby_low", "standby,xpll.q_n,0.0000,0.0000,1.8000"),
])
def test_the_bench_prints_and_fails_on_a_second_solution(corner, monkeypatch, capsys, node, run, row):
    logs = standby_logs(flipped=node, run=run)
    monkeypatch.setattr(standby_bench.ngspice, "run", lambda deck, workdir, name: logs(name))
    with pytest.raises(standby_bench.ngspice.SimulationError, match=node):
        standby_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["state_nodes_differing"] == "1"
    assert row in (corner / "standby_differing.csv").read_text()


@pytest.mark.parametrize("fallen", [["wake_start_low"], ["standby_high", "wake_start_low"]])
def test_the_bench_leaves_uniqueness_undecided_where_a_start_fell_back(corner, monkeypatch, capsys, fallen):
    logs = standby_logs()

    def run(deck, workdir, name):
        return ("Note: Starting dynamic gmin stepping\n" if name in fallen else "") + logs(name)
    monkeypatch.setattr(standby_bench.ngspice, "run", run)
    with pytest.raises(standby_bench.ngspice.SimulationError, match=fallen[-1]):
        standby_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["starts_fallen_back"] == str(len(fallen))
    assert "state_nodes_differing" not in printed


# The plain solution is the third one of each case: a node that only it solves apart differs too.
@pytest.mark.parametrize("node, run, level, row", [
    ("xpll.xtdc.xpulse.up", "standby", 1.8, "standby,xpll.xtdc.xpulse.up,1.8000,0.0000,0.0000"),
    ("xpll.xtdc.xqegen.qb_first", "standby", 0.0, "standby,xpll.xtdc.xqegen.qb_first,0.0000,1.8000,1.8000"),
    ("xpll.xphase.clock_cm", "wake_start", 1.8, "wake_start,xpll.xphase.clock_cm,1.8000,0.0000,0.0000"),
    ("xpll.xdivider.y", "wake_start", 0.0, "wake_start,xpll.xdivider.y,0.0000,1.8000,1.8000"),
])
def test_the_bench_fails_on_a_plain_solution_apart_from_both_nodesets(corner, monkeypatch, capsys, node, run, level,
                                                                     row):
    logs = standby_logs(flipped=node, run=run, level=level)
    monkeypatch.setattr(standby_bench.ngspice, "run", lambda deck, workdir, name: logs(name))
    with pytest.raises(standby_bench.ngspice.SimulationError, match=node):
        standby_bench.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["state_nodes_differing"] == "1"
    assert (corner / "standby_differing.csv").read_text().splitlines()[1:] == [row]


def test_the_bench_fails_on_a_wake_start_without_a_state_node(corner, monkeypatch):
    logs = standby_logs(flipped="xpll.xphase.clock_cm", run="wake_start", level=None)
    monkeypatch.setattr(standby_bench.ngspice, "run", lambda deck, workdir, name: logs(name))
    with pytest.raises(ValueError, match="xpll.xphase.clock_cm"):
        standby_bench.main()
