import json
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent


class Rows:
    """Stimulus rows and the mirror's expected outputs, built cycle by cycle."""

    def __init__(self, outputs):
        self.outputs = list(outputs)
        self.rows = []
        self.expected = []

    def reset(self, inputs, expected):
        self.rows.append({"reset": True, "inputs": dict(inputs)})
        self.expected.append({name: expected[name] for name in self.outputs})

    def edge(self, inputs, expected):
        self.rows.append({"inputs": dict(inputs)})
        self.expected.append({name: expected[name] for name in self.outputs})


def unsigned(value, width):
    return value & ((1 << width) - 1)


def replay(workdir, top, sources, rows, parameters=None, widths=None, clock_in=None):
    """Runs the rows through the RTL top in Icarus and returns the mismatches against the mirror.

    clock_in names an input vector and the bit of it that carries the clock, for a shell without
    a clock port; its rows then never reset through rst_n."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    case = workdir / "case.json"
    trace = workdir / "trace.json"
    case.write_text(json.dumps({"outputs": rows.outputs, "rows": rows.rows, "clock_in": clock_in or (None, None)}))
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / source for source in sources], hdl_toplevel=top,
                 build_dir=workdir / "build", build_args=["-g2012"], timescale=("1ns", "1ps"),
                 parameters=parameters or {}, always=True)
    runner.test(hdl_toplevel=top, test_module="cocotb_replay", build_dir=workdir / "build",
                test_dir=Path(__file__).parent, extra_env={"REPLAY_CASE": str(case), "REPLAY_TRACE": str(trace)})
    got = json.loads(trace.read_text())
    if len(got) != len(rows.expected):
        raise AssertionError(f"{len(got)} traced cycles for {len(rows.expected)} rows")
    widths = widths or {}
    misses = []
    for cycle, (have, want) in enumerate(zip(got, rows.expected)):
        for name in rows.outputs:
            expected = want[name] if name not in widths else unsigned(want[name], widths[name])
            if have[name] != expected:
                misses.append((cycle, name, have[name], expected))
    return misses
