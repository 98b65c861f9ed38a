import os
import re
import subprocess
from pathlib import Path

import numpy as np


FATAL = ("Error", "error:", "failed", "Timestep too small", "singular matrix", "aborted")

# Benches off CI's longest path run this much nicer than the loop and converter benches, so that
# those two keep their cores whatever else the machine runs beside CI.
BACKGROUND_NICE = 10


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff exports to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run under signoff: " + ", ".join(missing) + " unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    levels = [level for level in ("low", "high") if float(os.environ.get(f"SIGNOFF_{level.upper()}_PASSIVES") or 0)]
    if len(levels) > 1:
        raise SimulationError("low_passives and high_passives are both set")
    if levels:
        header = passives_header(header, Path(os.environ["SIGNOFF_DIR"]), levels[0])
    return {
        "header": header,
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED") or "",
    }


# The kit's passive corners are parameter and model files of their own, which a corner's
# section of sky130.lib.spice includes by name.
PASSIVE_FILES = (
    (re.compile(r"parameters_res_(?:nom|high|low)(?![A-Za-z])"), "parameters_res_{}"),
    (re.compile(r"parameters_cap_(?:nom|high|low)(?![A-Za-z])"), "parameters_cap_{}"),
    (re.compile(r"res_(?:typical|high|low)__cap_(?:typical|high|low)(?![A-Za-z])"), "res_{0}__cap_{0}"),
)


def passives_header(header, workdir, level):
    """A copy of the corner header with the kit's low or high resistors and caps, for the
    crossings of passives against transistors, which no corner of the specification holds."""
    if level not in ("low", "high"):
        raise ValueError(f"no passive corner {level!r}")
    text = Path(header).read_text()
    for pattern, name in PASSIVE_FILES:
        if not pattern.search(text):
            raise SimulationError(f"{header} names no {name.format('*')} corner to replace")
        text = pattern.sub(name.format(level), text)
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"header_{level}_passives.spice"
    path.write_text(text)
    return path


def background():
    """Lower the priority of this bench and of every simulation it starts."""
    os.nice(BACKGROUND_NICE)


def root():
    return Path(__file__).resolve().parent.parent


def deck_head(title, settings, includes=()):
    """Title, corner header, leaf cells and the parent netlists a deck needs."""
    lines = [title, f".include {settings['header']}", f".include {settings['netlist']}"]
    lines += [f".include {root() / 'circuits' / name}.spice" for name in includes]
    return "\n".join(lines) + "\n"


def run(deck, workdir, name, timeout_s=None):
    """Run one ngspice batch job; return the text of its log.

    A deck that ends with errors, a failed measure or a non-zero exit raises."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", "-o", str(log_path), str(deck_path)],
        cwd=workdir, capture_output=True, text=True, timeout=timeout_s)
    log = log_path.read_text(errors="replace") if log_path.exists() else ""
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path}\n{log[-3000:]}{result.stderr[-2000:]}")
    for line in log.splitlines():
        # Warnings such as a failed gmin step, after which ngspice goes on, are not errors.
        if line.lstrip().startswith("Warning"):
            continue
        if any(marker in line for marker in FATAL):
            raise SimulationError(f"{deck_path}: {line.strip()}")
    return log


def measures(log):
    """Values printed by .meas or echo as 'name = number'."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        key = parts[0].strip().lower()
        if not key or " " in key:
            continue
        token = parts[1].split()[0] if parts[1].split() else ""
        try:
            values[key] = float(token)
        except ValueError:
            continue
    return values


def read_wrdata(path, names):
    """Read a file written by 'wrdata' with wr_singlescale set: time, then one column per vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, index + 1]
    return table


def usage(log):
    """Time points, Newton iterations and seconds of a transient from ngspice's 'rusage all'."""
    found = {}
    for key, name in (("points", "Transient timepoints"), ("iterations", "Transient iterations"),
                      ("seconds", "Transient analysis time")):
        match = re.search(rf"^{name}\s*=\s*([0-9.eE+-]+)\s*$", log, re.MULTILINE)
        if not match:
            raise SimulationError(f"no '{name}' in the ngspice log")
        found[key] = float(match.group(1))
    if found["points"] <= 0:
        raise SimulationError("the transient has no time points")
    return found
