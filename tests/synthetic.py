import re
import time
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest


@pytest.fixture
def signoff_corner(tmp_path, monkeypatch):
    """The settings that signoff exports to a command bench at tt and 1.8 V; returns the bench's folder."""
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* stand-in\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    (tmp_path / "run").mkdir()
    return tmp_path / "run"


def fake_usage(module, monkeypatch, seconds, process_s=(0.0, 0.0), wall_s=None):
    """CPU seconds that a bench reads: its children's and its own by getrusage, and its process clock.

    wall_s gives the readings of the wall clock, which otherwise runs."""
    usage = {who: SimpleNamespace(ru_utime=value * 0.75, ru_stime=value * 0.25) for who, value in seconds.items()}
    monkeypatch.setattr(module, "resource", SimpleNamespace(RUSAGE_SELF=0, RUSAGE_CHILDREN=-1,
                                                            getrusage=lambda who: usage[who]))
    if hasattr(module, "time"):
        process = iter(process_s)
        wall = iter(wall_s) if wall_s else None
        monkeypatch.setattr(module, "time", SimpleNamespace(process_time=lambda: next(process),
                                                            time=(lambda: next(wall)) if wall else time.time))


def printed(text):
    """Figures printed as `name = value`; other lines are left out."""
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def wrdata_name(deck):
    match = re.search(r"^wrdata (\S+)", deck, re.MULTILINE)
    assert match, "the deck writes no table"
    return match.group(1)


def write_table(path, columns):
    """A wrdata table with wr_singlescale: time first, then one column per vector."""
    np.savetxt(Path(path), np.column_stack(columns))
