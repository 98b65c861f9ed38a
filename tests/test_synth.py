import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import synth  # noqa: E402

CASES = Path(__file__).parent / "cases" / "synth"


def text(name):
    return (CASES / name).read_text()


# REPORT PARSERS

def test_cell_count_of_a_mapped_design():
    assert synth.cell_count(text("stat_mapped.txt")) == 8663


@pytest.mark.parametrize("name", ["stat_no_count.txt", "stat_two_counts.txt"])
def test_missing_or_doubled_cell_count_fails(name):
    with pytest.raises(ValueError):
        synth.cell_count(text(name))


def test_worst_slacks_and_the_worst_setup_path():
    assert synth.worst_slacks(text("sta_met.log")) == {"setup": 1.2345, "hold": 0.076}
    assert synth.worst_path(text("sta_met.log")) == ("a", "b")
    # The reset's recovery path comes first, but the data path misses by more
    assert synth.worst_path(text("sta_violated.log")) == ("datapath.kp_terms[2]", "datapath.integ[1]")


@pytest.mark.parametrize("name", ["sta_no_hold.log", "sta_garbled.log"])
def test_missing_or_unparsed_slack_fails(name):
    with pytest.raises(ValueError):
        synth.worst_slacks(text(name))


def test_report_without_a_path_fails():
    with pytest.raises(ValueError):
        synth.worst_path(text("sta_no_path.log"))


# TOOLS AND SETTINGS

def test_a_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(synth.shutil, "which", lambda name: None)
    with pytest.raises(FileNotFoundError):
        synth.tool("yosys")


def test_flow_design_reads_the_configuration(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export DESIGN_NAME = pll_logic\nexport VERILOG_FILES = $(PROJECT_ROOT)/rtl/a.sv \\\n"
                      "    $(PROJECT_ROOT)/rtl/b.sv\nexport SYNTH_ARGS = -noabc\n"
                      "export DONT_USE_CELLS += cell_a \\\n    cell_b\n")
    design = synth.flow_design(config, Path("/project"))
    assert design["top"] == "pll_logic"
    assert design["sources"] == [Path("/project/rtl/a.sv"), Path("/project/rtl/b.sv")]
    assert design["synth_args"] == ["-noabc"]
    assert synth.make_variables(config)["DONT_USE_CELLS"] == "cell_a cell_b"


def test_flow_design_without_sources_fails(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export DESIGN_NAME = pll_logic\n")
    with pytest.raises(ValueError):
        synth.flow_design(config)


def test_clock_period_as_written():
    assert synth.clock_period_text(synth.CONSTRAINTS) == "10.0"


# PRINTED FIGURES

def result(setup_slow, hold_fast):
    return {"cells": 8663, "timing": {
        "slow": {"setup": setup_slow, "hold": 0.147, "path": ("a", "b")},
        "fast": {"setup": 3.724, "hold": hold_fast, "path": ("c", "d")}}}


def test_main_prints_the_worse_of_setup_and_hold(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(synth, "run", lambda sources, top, workdir, synth_args: result(-2.379, 0.076))
    synth.main(["--top", "pll_datapath_top", "--sources", "x.sv"])
    output = capsys.readouterr()
    assert output.out.splitlines() == ["synth_slack_slow_ns = -2.379", "synth_slack_fast_ns = 0.076",
                                       "synth_cells = 8663"]
    assert "slow: worst setup path from a to b" in output.err
    assert "from c to d" not in output.err
