import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic as logic_bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "logic"


def fake_icarus(log):
    """Stands in for iverilog and vvp: the simulation prints the given log."""
    def run(command, **options):
        if command[0] == "iverilog":
            return subprocess.CompletedProcess(command, 0)
        assert command[0] == "vvp"
        return subprocess.CompletedProcess(command, 0, stdout=(CASES / log).read_text(), stderr="")
    return run


# RESET TEST COUNTS

def test_counts_of_each_case(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench.subprocess, "run", fake_icarus("reset_unknowns.log"))
    assert logic_bench.run(tmp_path) == {"async": 0, "defined": 1, "words_x": 4, "coefficients_x": 0}
    assert (tmp_path / "pll_logic_reset.log").read_text() == (CASES / "reset_unknowns.log").read_text()


@pytest.mark.parametrize("log", ["reset_missing_case.log", "reset_garbled.log", "reset_empty.log"])
def test_missing_or_garbled_count_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(logic_bench.subprocess, "run", fake_icarus(log))
    with pytest.raises(RuntimeError):
        logic_bench.run(tmp_path)


# PRINTED FIGURE

@pytest.mark.parametrize("log, total", [("reset_unknowns.log", 5), ("reset_clean.log", 0)])
def test_bench_prints_the_total_of_unknown_bits(tmp_path, monkeypatch, capsys, log, total):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.subprocess, "run", fake_icarus(log))
    logic_bench.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["unknown_outputs"]) == total
