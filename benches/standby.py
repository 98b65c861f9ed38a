#!/usr/bin/env python3
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ngspice  # noqa: E402

PRESET_COARSE = 16         # middle of the range; the codes only set leakage in standby
PRESET_FINE_UNITS = 32
SUPPLIES = {"vdd_dco": "vsupply_dco", "vdd": "vsupply"}
RAIL_SHARE = 0.1           # an output within 10 % of the supply of a rail counts as defined


# PORTS
def pll_ports(path=ROOT / "circuits" / "pll.spice"):
    """Port names of the pll subcircuit, in order, from its .subckt line and continuations."""
    words = []
    inside = False
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt pll "):
            inside = True
            words += line.split()[2:]
        elif inside and line.startswith("+"):
            words += line[1:].split()
        elif inside:
            break
    if not words:
        raise ngspice.SimulationError(f"no .subckt pll in {path}")
    return words


def logic_levels(vdd, coarse=PRESET_COARSE, units=PRESET_FINE_UNITS):
    """What the logic drives in standby: enables low, divider held, codes at their presets."""
    levels = {"dco_en": 0.0, "tdc_en": 0.0, "force_hi": 0.0, "force_lo": 0.0, "div_hold": vdd, "ref": 0.0}
    levels.update({f"coarse{bit}": vdd if coarse >> bit & 1 else 0.0 for bit in range(5)})
    levels.update({f"fine{unit}": vdd if unit < units else 0.0 for unit in range(64)})
    return levels


# DECK
def deck(settings, ports):
    vdd = settings["vdd"]
    levels = logic_levels(vdd)
    missing = [name for name in list(levels) + list(SUPPLIES) + ["vss"] if name not in ports]
    if missing:
        raise ngspice.SimulationError("pll has no port " + ", ".join(missing))
    outputs = [name for name in ports if name not in levels and name not in SUPPLIES and name != "vss"]
    lines = [ngspice.deck_head("* scud-lock in standby", settings, includes=["dco", "tdc", "pll"])]

    lines.append("* SUPPLIES")
    for node, source in SUPPLIES.items():
        lines.append(f"{source} {node} 0 {vdd}")
    lines.append(f"vlogic vdd_logic 0 {vdd}")

    lines.append("* LOGIC OUTPUTS THROUGH KIT GATES")
    for name, level in levels.items():
        lines.append(f"vset_{name} set_{name} 0 {level}")
        lines.append(f"xdrive_{name} set_{name} 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__buf_1")

    lines.append("* IP AND ITS LOADS")
    lines.append("xpll " + " ".join("0" if name == "vss" else name for name in ports) + " pll")
    for name in outputs:
        lines.append(f"cload_{name} {name} 0 {30e-15 if name.startswith('ck') else 5e-15:.3g}")

    lines += [
        ".control",
        "set num_threads=1",
        "op",
        *(f"print i({source})" for source in SUPPLIES.values()),
        *(f"print v({name})" for name in outputs),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", outputs


# MEASUREMENTS
def standby_currents(values):
    """Current drawn from vdd_dco and from vdd, in A, from the sources' branch currents.

    A source that delivers current has a negative branch current in ngspice."""
    currents = {}
    for node, source in SUPPLIES.items():
        key = f"i({source})"
        if key not in values:
            raise ValueError(f"no branch current {key}")
        currents[node] = -float(values[key])
    return currents


def standby_figures(values):
    """Standby current in uA: the total and each domain."""
    currents = standby_currents(values)
    return {
        "standby_ua": (currents["vdd_dco"] + currents["vdd"]) * 1e6,
        "standby_dco_ua": currents["vdd_dco"] * 1e6,
        "standby_vdd_ua": currents["vdd"] * 1e6,
    }


def undefined_outputs(levels, vdd):
    """Output names whose level is further than RAIL_SHARE of vdd from both rails."""
    if not levels:
        raise ValueError("no output levels")
    margin = RAIL_SHARE * vdd
    return sorted(name for name, level in levels.items() if margin < level < vdd - margin)


def print_values(log):
    """Values printed by 'print' as 'v(node) = number' or 'i(source) = number'."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith(("v(", "i(")):
            values[parts[0].strip().lower()] = float(parts[1])
    return values


def main():
    settings = ngspice.corner()
    begin = time.process_time()
    text, outputs = deck(settings, pll_ports())
    log = ngspice.run(text, settings["dir"], "standby")
    values = print_values(log)
    figures = standby_figures(values)
    missing = [name for name in outputs if f"v({name})" not in values]
    if missing:
        raise ngspice.SimulationError("no level for " + ", ".join(missing))
    floating = undefined_outputs({name: values[f"v({name})"] for name in outputs}, settings["vdd"])
    record = [f"{name},{values[f'v({name})']:.4f}" for name in outputs]
    (settings["dir"] / "standby_outputs.csv").write_text("output,volts\n" + "\n".join(record) + "\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"undefined_outputs = {len(floating)}")
    print(f"cpu_min = {(time.process_time() - begin + usage.ru_utime + usage.ru_stime) / 60:.3f}")
    if floating:
        raise ngspice.SimulationError("outputs between the rails in standby: " + ", ".join(floating))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        sys.exit(1)
