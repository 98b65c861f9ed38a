import csv
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic as logic_bench  # noqa: E402
import logic_cases  # noqa: E402
from test_logic_figures import settling, write_trace  # noqa: E402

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


# PRINTED FIGURES

def synthetic_bench(monkeypatch, tmp_path, reset_log="reset_unknowns.log", traces=None, slacks=None):
    """main() around a recorded reset log, traces written by the test and a given synthesis result."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench.subprocess, "run", fake_icarus(reset_log))

    def simulate(workdir, **options):
        if traces is None:
            raise RuntimeError("Icarus stopped")
        traces(workdir / "traces")
        return workdir / "traces"

    def synth(workdir):
        if slacks is None:
            raise RuntimeError("no synthesis bench (benches/synth.py)")
        return [f"synth_slack_{corner}_ns = {slack:.3f}" for corner, slack in slacks.items()], ["slow: a note"]

    monkeypatch.setattr(logic_bench, "simulate", simulate)
    monkeypatch.setattr(logic_bench, "synthesis", synth)


def figures_of(text):
    return dict(line.split(" = ") for line in text.splitlines())


CASE_COUNT = 20 + 16 + 16


def test_bench_counts_each_case_that_fails_and_prints_every_figure(tmp_path, monkeypatch, capsys):
    def traces(folder):
        write_trace(folder, "tt", "cold_lock", settling(), {"start": 0, "kept_count": 7})
    synthetic_bench(monkeypatch, tmp_path, traces=traces, slacks={"slow": 0.5, "fast": 1.25})
    assert logic_bench.main() == 0
    output = capsys.readouterr()
    found = figures_of(output.out)
    assert list(found) == ["unknown_outputs", "synth_slack_slow_ns", "synth_slack_fast_ns", "cases", "failures",
                           "cpu_min"]
    assert found["unknown_outputs"] == "7" and found["synth_slack_slow_ns"] == "0.500"
    assert found["synth_slack_fast_ns"] == "1.250"
    assert found["cases"] == str(CASE_COUNT) and found["failures"] == str(CASE_COUNT - 1)
    assert float(found["cpu_min"]) >= 0
    failed = [line for line in output.err.splitlines() if line.startswith("case ")]
    assert len(failed) == CASE_COUNT - 1 and not any("cold_lock at tt" in line for line in failed)
    with open(tmp_path / "logic_cases.csv", newline="") as handle:
        record = list(csv.DictReader(handle))
    assert len(record) == CASE_COUNT
    cold = [row for row in record if row["corner"] == "tt" and row["case"] == "cold_lock"][0]
    assert cold["passed"] == "1" and "settle_us=3" in cold["figures"] and "kept_count=7" in cold["figures"]


def test_a_simulation_that_stops_fails_every_case_and_still_writes_the_record(tmp_path, monkeypatch, capsys):
    synthetic_bench(monkeypatch, tmp_path, slacks={"slow": 0.5, "fast": 1.25})
    assert logic_bench.main() == 0
    output = capsys.readouterr()
    assert figures_of(output.out)["failures"] == str(CASE_COUNT)
    assert "the simulation failed (Icarus stopped)" in output.err
    assert (tmp_path / "logic_cases.csv").read_text().count("can't judge") == CASE_COUNT


def test_missing_synthesis_and_a_garbled_reset_log_fail(tmp_path, monkeypatch, capsys):
    def traces(folder):
        write_trace(folder, "tt", "cold_lock", settling(), {"start": 0})
    synthetic_bench(monkeypatch, tmp_path, reset_log="reset_garbled.log", traces=traces)
    assert logic_bench.main() == 0
    output = capsys.readouterr()
    found = figures_of(output.out)
    assert "unknown_outputs" not in found and "synth_slack_slow_ns" not in found
    assert found["failures"] == str(CASE_COUNT - 1 + 1)
    assert "reset test: reset testbench gave no count" in output.err
    assert "synthesis slack: no synthesis bench" in output.err


def test_a_garbled_trace_fails_its_case(tmp_path, monkeypatch, capsys):
    def traces(folder):
        write_trace(folder, "tt", "cold_lock", settling(), {"start": 0})
        (folder / "tt_cold_lock.csv").write_text("cycle,label\n0,cold\n")
    synthetic_bench(monkeypatch, tmp_path, traces=traces, slacks={"slow": 0.5, "fast": 1.25})
    logic_bench.main()
    output = capsys.readouterr()
    assert figures_of(output.out)["failures"] == str(CASE_COUNT)
    assert "case cold_lock at tt failed: can't judge: the record of cold_lock at tt is empty or lacks columns" in output.err


def test_bench_without_a_signoff_folder_works_in_a_temporary_one(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folders = []

    def run(command, cwd, **options):
        folders.append(Path(cwd))
        return fake_icarus("reset_unknowns.log")(command, **options)

    monkeypatch.setattr(logic_bench.subprocess, "run", run)
    monkeypatch.setattr(logic_bench, "simulate", lambda workdir, **options: workdir / "traces")
    monkeypatch.setattr(logic_bench, "synthesis", lambda workdir: (["synth_slack_slow_ns = 0.100"], []))
    logic_bench.main()
    assert figures_of(capsys.readouterr().out)["unknown_outputs"] == "7"
    assert len(set(folders)) == 1 and not folders[0].exists()


# HARNESS ON A STAND-IN TOP

def test_harness_closes_the_stand_in_around_the_plant(tmp_path):
    # The stand-in holds band 13 and 38 units, releases DIV at edge 4 and reports lock from edge 101
    traces = logic_bench.simulate(tmp_path, sources=[CASES / "pll_logic_standin.sv"], corners=["tt"],
                                  cases=["cold_lock"])
    with open(traces / "tt_cold_lock.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 102 + logic_cases.HELD_AFTER_LOCK
    assert {(row["coarse"], row["units"]) for row in rows} == {("13", "38")}
    assert [row["div_hold"] for row in rows[:6]] == ["1"] * 4 + ["0"] * 2
    assert rows[4]["error_ps"] == "nan" and rows[5]["error_ps"] != "nan"
    parameters = logic_bench.plant.read_case(logic_bench.CASE_FOLDER / "logic_tt.json")
    frequency = parameters["bands_hz"][13] - 38 * parameters["fine_step_hz"]
    error = [float(row["error_ps"]) for row in rows[5:]]
    drift = -1e12 * 10e-9 * (frequency - 3.2e9) / frequency
    assert all(abs(later - earlier - drift) < 0.002 for earlier, later in zip(error, error[1:]))
    assert float(rows[5]["frequency_mhz"]) == pytest.approx(frequency / 1e6, abs=0.001)
