import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ngspice  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("sky130hd/pll_logic/base")
CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
REPORT_FIELDS = ("liberty",) + SLACKS


def liberty_files(config, pdk_root):
    """The one Liberty that the flow configuration names for each corner, checked to exist."""
    text = Path(config).read_text().replace("\\\n", " ")
    files = {}
    for corner in CORNERS:
        assignments = re.findall(rf"^(?:export\s+)?{corner.upper()}_LIB_FILES\s*:?=\s*(.*?)\s*$", text,
                                 re.MULTILINE)
        if len(assignments) != 1:
            raise ValueError(f"{config} sets {corner.upper()}_LIB_FILES {len(assignments)} times, need once")
        names = assignments[0].replace("$(PDK_ROOT)", str(pdk_root)).split()
        if len(names) != 1 or "$" in names[0]:
            raise ValueError(f"{config} must name exactly one {corner} Liberty under $(PDK_ROOT), "
                             f"not {assignments[0]!r}")
        path = Path(names[0])
        if not path.is_file():
            raise FileNotFoundError(f"the {corner} Liberty {path} is not in the PDK under {pdk_root}")
        files[corner] = path
    return files


def route_violations(path):
    """DRC errors left by detailed routing, from the stage's metrics file."""
    metrics = json.loads(Path(path).read_text())
    if not isinstance(metrics, dict):
        raise ValueError(f"{path} holds no metrics table")
    value = metrics.get("detailedroute__route__drc_errors")
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
            or value != int(value) or value < 0):
        raise ValueError(f"{path} gives no count of routing violations: {value!r}")
    return int(value)


def read_corner_report(path):
    """Fields of a corner report, one `name = value` a line and every field exactly once."""
    fields = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if not match or match.group(1) not in REPORT_FIELDS:
            raise ValueError(f"{path}, line {number}: unreadable {line!r}")
        if match.group(1) in fields:
            raise ValueError(f"{path}, line {number}: {match.group(1)} given twice")
        fields[match.group(1)] = match.group(2)
    missing = [name for name in REPORT_FIELDS if name not in fields]
    if missing:
        raise ValueError(f"{path} has no {', '.join(missing)}")
    return fields


def corner_slack(path, liberty):
    """Setup and hold slack in ns of a corner report, which must come from that corner's Liberty."""
    fields = read_corner_report(path)
    if Path(fields["liberty"]) != Path(liberty):
        raise ValueError(f"{path} was timed with {fields['liberty']}, not {liberty}")
    slack = {}
    for name in SLACKS:
        try:
            value = float(fields[name])
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {fields[name]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: {name} is {value}, so no path was timed")
        slack[name] = value
    return slack


def worst_slack(slack):
    """Most negative of the slack values."""
    if not slack:
        raise ValueError("no slack to judge")
    return min(slack.values())


def cpu_minutes(start):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (time.process_time() - start + usage.ru_utime + usage.ru_stime) / 60


def main():
    start = time.process_time()
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    if not os.environ.get("PDK_ROOT"):
        raise SystemExit("PDK_ROOT is not set")
    liberty = liberty_files(CONFIG, os.environ["PDK_ROOT"])

    # FLOW AND CORNER TIMING
    environment = dict(os.environ, SLOW_LIBERTY=str(liberty["slow"]), FAST_LIBERTY=str(liberty["fast"]))
    flow = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], env=environment,
                          stdout=sys.stderr, stderr=sys.stderr)
    if flow.returncode != 0:
        print(f"cpu_min = {cpu_minutes(start):.2f}")
        raise SystemExit(f"the flow script failed with status {flow.returncode}; its logs are in {work}")

    # FIGURES
    violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")
    slack = {corner: corner_slack(work / "reports" / DESIGN / f"corner_{corner}.rpt", liberty[corner])
             for corner in CORNERS}
    for corner, values in slack.items():
        print(f"{corner}: setup {values['setup_slack_ns']:.3f} ns, hold {values['hold_slack_ns']:.3f} ns",
              file=sys.stderr)

    print(f"route_violations = {violations}")
    for corner, values in slack.items():
        print(f"slack_{corner}_ns = {worst_slack(values):.3f}")
    print(f"cpu_min = {cpu_minutes(start):.2f}")


if __name__ == "__main__":
    ngspice.background()
    main()
