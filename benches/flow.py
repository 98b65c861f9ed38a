import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("sky130hd/pll_logic/base")


def route_violations(work):
    metrics = json.loads((work / "logs" / DESIGN / "5_2_route.json").read_text())
    return int(metrics["detailedroute__route__drc_errors"])


def corner_slack(work, corner):
    text = (work / "reports" / DESIGN / f"corner_{corner}.rpt").read_text()
    values = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        match = re.search(rf"^{name} = (-?[0-9.]+)$", text, re.MULTILINE)
        if not match:
            raise RuntimeError(f"corner_{corner}.rpt has no {name}")
        values[name] = float(match.group(1))
    return values


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], check=True,
                   stdout=sys.stderr, stderr=sys.stderr)

    violations = route_violations(work)
    slack = {corner: corner_slack(work, corner) for corner in ("slow", "fast")}
    for corner, values in slack.items():
        print(f"{corner}: setup {values['setup_slack_ns']:.3f} ns, hold {values['hold_slack_ns']:.3f} ns",
              file=sys.stderr)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow CPU time {(used.ru_utime + used.ru_stime) / 60:.1f} min", file=sys.stderr)

    print(f"route_violations = {violations}")
    for corner, values in slack.items():
        print(f"slack_{corner}_ns = {min(values.values()):.3f}")


if __name__ == "__main__":
    main()
