import csv
import importlib.util
import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import logic_figures, plant  # noqa: E402

SOURCES = ["pll_logic.sv", "pll_registers.sv", "pll_sequencer.sv", "pll_calibration.sv", "pll_lock_detect.sv",
           "pll_datapath.sv", "pll_dcf.sv", "pll_prefix_adder.sv", "pll_carry_save.sv"]
CASES = ("async", "defined", "words_x", "asleep_words_x", "write_data_x")
CORNERS = ("tt", "ss", "ff")
CASE_FOLDER = ROOT / "tests" / "cases"
TT_ONLY = ("register_refusals", "standby_each_step", "outside_bands", "loss_of_lock")
LOOP_CASES = tuple(logic_figures.JUDGES)
TOP = "pll_logic"
NOT_IN_TOP = ("pll_logic_cosim.sv",)


# RESET TEST

def reset_test(workdir):
    build = workdir / "pll_logic_reset.vvp"
    command = ["iverilog", "-g2012", "-o", str(build), str(ROOT / "benches/pll_logic_reset_tb.sv")]
    command += [str(ROOT / "rtl" / name) for name in SOURCES]
    subprocess.run(command, check=True, cwd=workdir)
    result = subprocess.run(["vvp", "-n", str(build)], check=True, cwd=workdir,
                            capture_output=True, text=True)
    (workdir / "pll_logic_reset.log").write_text(result.stdout + result.stderr)
    counts = dict(re.findall(r"^case (\w+) unknown (\d+)$", result.stdout, re.MULTILINE))
    missing = [name for name in CASES if name not in counts]
    if missing:
        raise RuntimeError("reset testbench gave no count for " + ", ".join(missing))
    return {name: int(counts[name]) for name in CASES}


# LOOP CASES

def cases_at(corner):
    return [name for name in LOOP_CASES if corner == "tt" or name not in TT_ONLY]


def rtl_sources():
    return sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name not in NOT_IN_TOP)


def simulate(workdir, sources=None, corners=CORNERS, cases=LOOP_CASES):
    """Runs the cases in Icarus through cocotb; each leaves its per-cycle record under traces/."""
    from cocotb_tools.runner import get_runner
    traces = workdir / "traces"
    traces.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=list(sources or rtl_sources()), hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    runner.test(hdl_toplevel=TOP, test_module="logic_cases", build_dir=workdir / "sim_build",
                test_dir=ROOT / "benches", results_xml=str(workdir / "logic_cases.xml"),
                extra_env={"LOGIC_TRACES": str(traces), "LOGIC_CASE_FOLDER": str(CASE_FOLDER),
                           "LOGIC_CORNERS": " ".join(corners), "LOGIC_CASES": " ".join(cases)})
    return traces


def judge_all(traces, corners=CORNERS):
    """One row of figures a case and corner, with the reasons each failed."""
    rows = []
    for corner in corners:
        try:
            parameters = plant.read_case(CASE_FOLDER / f"logic_{corner}.json")
            lsb_ps = 1e12 / (18 * (parameters["f_high_hz"] - parameters["f_low_hz"]))
        except (OSError, ValueError) as error:
            rows += [{"corner": corner, "case": name, "passed": 0, "figures": {}, "reasons": [str(error)]}
                     for name in cases_at(corner)]
            continue
        for name in cases_at(corner):
            figures, reasons = logic_figures.judge(traces, corner, name, lsb_ps)
            rows.append({"corner": corner, "case": name, "passed": int(not reasons), "figures": figures,
                         "reasons": reasons})
    return rows


def write_record(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "case", "passed", "figures", "reasons"])
        for row in rows:
            figures = " ".join(f"{key}={format_figure(value)}" for key, value in row["figures"].items())
            writer.writerow([row["corner"], row["case"], row["passed"], figures, "; ".join(row["reasons"])])


def format_figure(value):
    if isinstance(value, float):
        return f"{value:.4g}"
    if isinstance(value, list):
        return "/".join(format_figure(item) for item in value)
    return str(value)


# SYNTHESIS

def synthesis(workdir):
    """Printed lines and notes of the synthesis bench's own run: slack at the slow and fast Liberty."""
    path = ROOT / "benches" / "synth.py"
    if not path.is_file():
        raise RuntimeError("no synthesis bench (benches/synth.py)")
    spec = importlib.util.spec_from_file_location("synth", path)
    synth = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(synth)
    design = synth.flow_design(synth.CONFIG)
    folder = workdir / "synth"
    folder.mkdir(parents=True, exist_ok=True)
    return synth.report(synth.run(design["sources"], design["top"], folder, design["synth_args"]))


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# MAIN

def bench(workdir):
    failures = 0
    try:
        counts = reset_test(workdir)
        for name, count in counts.items():
            print(f"{name}: {count} unknown output bits", file=sys.stderr)
        print(f"unknown_outputs = {sum(counts.values())}")
    except (OSError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"reset test: {error}", file=sys.stderr)

    try:
        traces = simulate(workdir)
    except Exception as error:
        print(f"logic cases: the simulation failed ({error})", file=sys.stderr)
        traces = workdir / "traces"
    rows = judge_all(traces)
    write_record(workdir / "logic_cases.csv", rows)
    for row in rows:
        if not row["passed"]:
            failures += 1
            print(f"case {row['case']} at {row['corner']} failed: {'; '.join(row['reasons'])}", file=sys.stderr)

    try:
        lines, notes = synthesis(workdir)
        for note in notes:
            print(note, file=sys.stderr)
        print("\n".join(lines))
    except Exception as error:
        failures += 1
        print(f"synthesis slack: {error}", file=sys.stderr)

    print(f"cases = {len(rows)}")
    print(f"failures = {failures}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    return failures


def main():
    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
        workdir.mkdir(parents=True, exist_ok=True)
        failures = bench(workdir)
    else:
        with tempfile.TemporaryDirectory() as folder:
            failures = bench(Path(folder))
    # Failed checks are the bench's figure, which the sign-off judges; the bench itself ran.
    print(f"{failures} failed checks", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
