import json
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow as flow_bench  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"
KIT_LIB = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
SLOW = Path("/pdk") / KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST = Path("/pdk") / KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"


# ROUTING VIOLATIONS

def test_route_violations_read_the_final_count():
    assert flow_bench.route_violations(CASES / "route_clean.json") == 0
    assert flow_bench.route_violations(CASES / "route_violations.json") == 3


@pytest.mark.parametrize("name, error", [("route_garbled.json", ValueError),
                                         ("route_no_count.json", ValueError),
                                         ("route_fraction.json", ValueError),
                                         ("no_such_route.json", FileNotFoundError)])
def test_route_violations_reject_a_missing_or_garbled_file(name, error):
    with pytest.raises(error):
        flow_bench.route_violations(CASES / name)


@pytest.mark.parametrize("value", ["0", -1, True, None, [0], float("nan"), float("inf")])
def test_route_violations_reject_a_count_that_is_not_a_count(tmp_path, value):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": value}))
    with pytest.raises(ValueError):
        flow_bench.route_violations(path)


# CORNER SLACK

def test_corner_slack_reads_setup_and_hold():
    assert flow_bench.corner_slack(CASES / "corner_slow.rpt", SLOW) == {"setup_slack_ns": pytest.approx(-0.412),
                                                                        "hold_slack_ns": pytest.approx(0.087)}
    assert flow_bench.corner_slack(CASES / "corner_fast.rpt", FAST) == {"setup_slack_ns": pytest.approx(1.25),
                                                                        "hold_slack_ns": pytest.approx(-0.031)}


@pytest.mark.parametrize("name, liberty, worst", [("corner_slow.rpt", SLOW, -0.412),
                                                  ("corner_fast.rpt", FAST, -0.031),
                                                  ("corner_met.rpt", SLOW, 0.14)])
def test_worst_slack_of_a_report(name, liberty, worst):
    assert flow_bench.worst_slack(flow_bench.corner_slack(CASES / name, liberty)) == pytest.approx(worst)


@pytest.mark.parametrize("setup, hold, worst", [(-0.3, 0.2, -0.3), (0.2, -0.3, -0.3),
                                                (-0.3, -1.2, -1.2), (-1.2, -0.3, -1.2),
                                                (0.5, 0.25, 0.25), (0.25, 0.5, 0.25)])
def test_worst_slack_is_the_most_negative_in_either_order(setup, hold, worst):
    assert flow_bench.worst_slack({"setup_slack_ns": setup, "hold_slack_ns": hold}) == worst
    assert flow_bench.worst_slack({"hold_slack_ns": hold, "setup_slack_ns": setup}) == worst


def test_worst_slack_needs_a_value():
    with pytest.raises(ValueError):
        flow_bench.worst_slack({})


@pytest.mark.parametrize("name, error", [("corner_no_hold.rpt", ValueError),
                                         ("corner_garbled.rpt", ValueError),
                                         ("corner_stray_line.rpt", ValueError),
                                         ("corner_twice.rpt", ValueError),
                                         ("corner_unconstrained.rpt", ValueError),
                                         ("corner_empty.rpt", ValueError),
                                         ("no_such_corner.rpt", FileNotFoundError)])
def test_corner_slack_rejects_a_missing_or_garbled_report(name, error):
    with pytest.raises(error):
        flow_bench.corner_slack(CASES / name, SLOW)


def test_corner_slack_rejects_a_report_of_the_other_corner():
    with pytest.raises(ValueError, match="timed with"):
        flow_bench.corner_slack(CASES / "corner_slow.rpt", FAST)
    with pytest.raises(ValueError, match="timed with"):
        flow_bench.corner_slack(CASES / "corner_fast.rpt", SLOW)


# CORNER TIMING SCRIPT
def timing_runs(folder, constraints, design="timing_pair", parasitics=True):
    """Runs of flow/corner_timing.tcl on a linked test design, and the report that it was to write.

    The design is linked without placement and read with a stand-in parasitics file."""
    assert shutil.which("openroad"), "openroad is not installed, so the corner timing script cannot run"
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    liberty = Path(os.environ["PDK_ROOT"]) / SLOW.relative_to("/pdk")
    results = folder / f"{design}_{constraints}"
    results.mkdir()
    if parasitics:
        shutil.copy(CASES / f"{design}.spef", results / "6_final.spef")
    report = results / "corner.rpt"
    environment = dict(os.environ, CORNER_LIBERTY=str(liberty), RESULTS=str(results), DESIGN=design,
                       NETLIST=str(CASES / f"{design}.v"), CONSTRAINTS=str(CASES / f"{constraints}.sdc"),
                       REPORT=str(report))
    runs = [subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=results, env=environment,
                           capture_output=True, text=True, timeout=300)
            for script in (CASES / "timing_link.tcl", flow_bench.ROOT / "flow" / "corner_timing.tcl")]
    return runs, report, liberty


def corner_timing(folder, constraints, design="timing_pair"):
    """Setup and hold slack that flow/corner_timing.tcl writes for a test design under the given constraints."""
    runs, report, liberty = timing_runs(folder, constraints, design)
    for run in runs:
        assert run.returncode == 0 and "[ERROR" not in run.stdout, run.stdout + run.stderr
    return flow_bench.corner_slack(report, liberty)


def test_corner_timing_reports_the_worst_path_of_each_check(tmp_path):
    both = corner_timing(tmp_path, "timing_pair")
    far = corner_timing(tmp_path, "timing_far")
    near = corner_timing(tmp_path, "timing_near")

    # Four buffers part the two paths by far more than the report's rounding.
    assert far["setup_slack_ns"] < near["setup_slack_ns"] - 0.2
    assert near["hold_slack_ns"] < far["hold_slack_ns"] - 0.2
    assert both["setup_slack_ns"] == pytest.approx(far["setup_slack_ns"], abs=2e-4)
    assert both["hold_slack_ns"] == pytest.approx(near["hold_slack_ns"], abs=2e-4)


def test_corner_timing_propagates_the_clock_through_its_buffers(tmp_path):
    # timing_skew clocks both capturing flip-flops through four clock buffers, so their clock comes
    # later by the same delay in the setup and the hold check. Ideal clocks time both designs alike.
    pair = corner_timing(tmp_path, "timing_pair")
    skew = corner_timing(tmp_path, "timing_pair", design="timing_skew")
    gained = skew["setup_slack_ns"] - pair["setup_slack_ns"]
    lost = pair["hold_slack_ns"] - skew["hold_slack_ns"]
    assert gained > 0.3 and lost > 0.3
    assert gained == pytest.approx(lost, abs=0.02)


def test_corner_timing_fails_without_parasitics(tmp_path):
    runs, report, _ = timing_runs(tmp_path, "timing_pair", design="timing_skew", parasitics=False)
    assert runs[0].returncode == 0
    assert runs[1].returncode != 0 or "[ERROR" in runs[1].stdout
    assert not report.exists()


# LIBERTY OF THE PDK

def fake_pdk(root):
    for path in (SLOW, FAST):
        target = root / path.relative_to("/pdk")
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("library (stand_in) { }\n")


def test_configuration_names_the_slow_and_fast_liberty_of_the_pdk():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    lib = Path(os.environ["PDK_ROOT"]) / KIT_LIB
    files = flow_bench.liberty_files(flow_bench.CONFIG, os.environ["PDK_ROOT"])
    assert files == {"slow": lib / "sky130_fd_sc_hd__ss_100C_1v60.lib",
                     "fast": lib / "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
    assert all(path.is_file() for path in files.values())


def test_liberty_missing_from_the_pdk_fails_clearly(tmp_path):
    with pytest.raises(FileNotFoundError, match="slow Liberty"):
        flow_bench.liberty_files(flow_bench.CONFIG, tmp_path)


@pytest.mark.parametrize("name", ["config_two_slow.mk", "config_no_fast.mk"])
def test_configuration_without_one_liberty_a_corner_fails(tmp_path, name):
    fake_pdk(tmp_path)
    assert flow_bench.liberty_files(flow_bench.CONFIG, tmp_path)["fast"].is_file()
    with pytest.raises(ValueError, match="LIB_FILES|exactly one"):
        flow_bench.liberty_files(CASES / name, tmp_path)


# WHOLE BENCH

def fake_flow(reports, returncode=0):
    """Stands in for run.sh: writes the given route metrics and corner reports into the work tree."""
    def run(command, env, **options):
        work = Path(command[-1])
        logs = work / "logs" / flow_bench.DESIGN
        logs.mkdir(parents=True)
        (logs / "5_2_route.json").write_text((CASES / reports["route"]).read_text())
        for corner in flow_bench.CORNERS:
            text = (CASES / reports[corner]).read_text().replace("/pdk", env["PDK_ROOT"])
            folder = work / "reports" / flow_bench.DESIGN
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"corner_{corner}.rpt").write_text(text)
        return subprocess.CompletedProcess(command, returncode)
    return run


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


@pytest.fixture
def bench(tmp_path, monkeypatch):
    fake_pdk(tmp_path / "pdk")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return monkeypatch


def fake_clock(bench, own_s, children_s):
    """The bench's own CPU seconds between its first and last reading, and its children's."""
    readings = iter([100.0, 100.0 + own_s])
    bench.setattr(flow_bench, "time", SimpleNamespace(process_time=lambda: next(readings)))
    usage = SimpleNamespace(ru_utime=children_s * 0.75, ru_stime=children_s * 0.25)
    bench.setattr(flow_bench, "resource", SimpleNamespace(RUSAGE_CHILDREN=-1, getrusage=lambda who: usage))


def test_bench_prints_each_corner_worst_slack(bench, capsys):
    bench.setattr(flow_bench.subprocess, "run", fake_flow(
        {"route": "route_violations.json", "slow": "corner_slow.rpt", "fast": "corner_fast.rpt"}))
    fake_clock(bench, 6.0, 144.0)
    flow_bench.main()
    figures = printed(capsys.readouterr().out)
    assert figures == {"route_violations": "3", "slack_slow_ns": "-0.412", "slack_fast_ns": "-0.031",
                       "cpu_min": "2.50"}


def test_bench_prints_a_met_corner_by_its_smaller_slack(bench, capsys):
    bench.setattr(flow_bench.subprocess, "run", fake_flow(
        {"route": "route_clean.json", "slow": "corner_met.rpt", "fast": "corner_fast.rpt"}))
    flow_bench.main()
    figures = printed(capsys.readouterr().out)
    assert figures["route_violations"] == "0"
    assert figures["slack_slow_ns"] == "0.140"
    assert figures["slack_fast_ns"] == "-0.031"


def test_bench_fails_on_swapped_corner_reports(bench):
    bench.setattr(flow_bench.subprocess, "run", fake_flow(
        {"route": "route_clean.json", "slow": "corner_fast.rpt", "fast": "corner_slow.rpt"}))
    with pytest.raises(ValueError, match="timed with"):
        flow_bench.main()


def test_bench_fails_when_the_flow_fails(bench, capsys):
    bench.setattr(flow_bench.subprocess, "run", fake_flow(
        {"route": "route_clean.json", "slow": "corner_met.rpt", "fast": "corner_fast.rpt"}, returncode=2))
    with pytest.raises(SystemExit) as stop:
        flow_bench.main()
    assert stop.value.code not in (0, None)
    assert set(printed(capsys.readouterr().out)) == {"cpu_min"}
