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
    assert logic_bench.reset_test(tmp_path) == {"async": 0, "defined": 1, "words_x": 4, "asleep_words_x": 0,
                                                "write_data_x": 2}
    assert (tmp_path / "pll_logic_reset.log").read_text() == (CASES / "reset_unknowns.log").read_text()


@pytest.mark.parametrize("log", ["reset_missing_case.log", "reset_garbled.log", "reset_empty.log"])
def test_missing_or_garbled_count_fails(tmp_path, monkeypatch, log):
    monkeypatch.setattr(logic_bench.subprocess, "run", fake_icarus(log))
    with pytest.raises(RuntimeError):
        logic_bench.reset_test(tmp_path)


# PRINTED FIGURE

@pytest.mark.parametrize("log, counts", [("reset_unknowns.log", (0, 1, 4, 0, 2)), ("reset_clean.log", (0, 0, 0, 0, 0))])
def test_bench_prints_the_total_of_unknown_bits(tmp_path, monkeypatch, capsys, log, counts):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.subprocess, "run", fake_icarus(log))
    logic_bench.main()
    output = capsys.readouterr()
    assert output.out == f"unknown_outputs = {sum(counts)}\n"
    cases = ("async", "defined", "words_x", "asleep_words_x", "write_data_x")
    assert output.err.splitlines() == [f"{name}: {count} unknown output bits" for name, count in zip(cases, counts)]
    assert (tmp_path / "pll_logic_reset.log").is_file()


def test_bench_without_a_signoff_folder_works_in_a_temporary_one(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folders = []

    def run(command, cwd, **options):
        folders.append(Path(cwd))
        return fake_icarus("reset_unknowns.log")(command, **options)

    monkeypatch.setattr(logic_bench.subprocess, "run", run)
    logic_bench.main()
    assert capsys.readouterr().out == "unknown_outputs = 7\n"
    assert len(set(folders)) == 1 and not folders[0].exists()


# THE RTL ITSELF

def test_reset_bench_finds_no_unknown_output(tmp_path):
    counts = logic_bench.reset_test(tmp_path)
    assert counts == {name: 0 for name in logic_bench.CASES}
