import subprocess
from pathlib import Path

import numpy as np

from model.datapath import INPUTS, Datapath, Outputs
from model.dcf import ODD_NODES, STAGE2_MODULUS, STATES

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["pll_datapath.sv", "pll_dcf.sv", "pll_prefix_adder.sv", "pll_carry_save.sv"]
FIELDS = [("rst_n", 1), ("d1", 5), ("c2", 3), ("p2", 9), ("t2", 1), ("listen", 1), ("set_code", 14),
          ("use_poles", 1), ("tracking", 1), ("kp_terms", 18), ("ki_terms", 18), ("run", 1), ("integrate", 1),
          ("load", 1), ("load_code", 12), ("modulate", 1)]
SIGNED = {"error", "pole2"}


def pack(row):
    word = 0
    for name, width in FIELDS:
        value = int(row.get(name, 1)) if name == "rst_n" else int(row[name])
        if not 0 <= value < 1 << width:
            raise ValueError(f"{name} = {value} does not fit {width} bits")
        word = word << width | value
    return f"{word:022x}"


def build(folder, rtl=ROOT / "rtl"):
    binary = Path(folder) / "pll_datapath.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), str(ROOT / "tests/cases/pll_datapath_tb.sv")]
                   + [str(Path(rtl) / name) for name in SOURCES], check=True, capture_output=True, text=True)
    return binary


def simulate(folder, rows, rtl=ROOT / "rtl"):
    """Registers of the RTL after each row's edge; a row with rst_n = 0 resets it."""
    folder = Path(folder)
    binary = build(folder, rtl)
    stimulus, results = folder / "stimulus.hex", folder / "results.txt"
    stimulus.write_text("".join(pack(row) + "\n" for row in rows))
    subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+results={results}"],
                   check=True, capture_output=True, text=True)
    names = list(Outputs.__dataclass_fields__)
    trace = []
    for line in results.read_text().splitlines():
        values = line.split()
        if len(values) != len(names) or any(set(value) & set("xXzZ") for value in values):
            raise AssertionError(f"unreadable or unknown result line {line!r}")
        fields = {}
        for name, text in zip(names, values):
            value = int(text, 2 if name.endswith(("valid", "high", "low", "flagged")) else 16)
            if name in SIGNED and value >= 1 << 15:
                value -= 1 << 16
            fields[name] = value
        trace.append(Outputs(**fields))
    if len(trace) != len(rows):
        raise AssertionError(f"{len(trace)} result lines for {len(rows)} cycles")
    return trace


def mirror(rows):
    datapath = Datapath()
    trace = []
    for row in rows:
        if not row.get("rst_n", 1):
            trace.append(datapath.reset())
        else:
            trace.append(datapath.step(**{name: row[name] for name in INPUTS}))
    return trace


def mismatches(rtl, model):
    names = list(Outputs.__dataclass_fields__)
    return [(cycle, name, getattr(got, name), getattr(want, name))
            for cycle, (got, want) in enumerate(zip(rtl, model)) for name in names
            if getattr(got, name) != getattr(want, name)]


# CONVERTER WORDS

def register_for(index):
    """A clean nine-phase register word with ring phase index 0..17."""
    word = (1 << index) - 1 if index <= 9 else 0x1FF ^ ((1 << (index - 9)) - 1)
    return word ^ ODD_NODES


def stage2_words(total):
    count, rest = divmod(total, STATES)
    return count % 8, register_for((rest + 1) % STATES)


class Words:
    """Converter words whose DOUT follows the words asked for, first-order shaped."""

    def __init__(self, rng):
        self.rng = rng
        self.count = int(rng.integers(32))
        self.total = int(rng.integers(STAGE2_MODULUS))
        self.previous = 18
        self.residue = 0.0

    def next(self, target):
        target = target + self.residue
        word = int(np.clip(round(target), 0, 540))
        self.residue = target - word
        first = (word - self.previous + 35) // 18
        second = STATES * first + self.previous - word
        self.previous = second
        self.count = (self.count + first) % 32
        self.total = (self.total + second) % STAGE2_MODULUS
        c2, p2 = stage2_words(self.total)
        return {"d1": self.count, "c2": c2, "p2": p2, "t2": (c2 ^ p2) & 1}
