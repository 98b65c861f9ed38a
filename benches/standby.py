#!/usr/bin/env python3
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import ngspice  # noqa: E402

PRESET_COARSE = 16         # middle of the range; the codes only set leakage in standby
PRESET_FINE_UNITS = 32
SUPPLIES = {"vdd_dco": "vsupply_dco", "vdd": "vsupply"}
RAIL_SHARE = 0.1           # an output within 10 % of the supply of a rail counts as defined
SPREAD_SHARE = 0.1         # a state node whose solutions lie further apart than this share of the supply differs
CASES = {"standby": {}, "wake_start": {"coarse": 0, "units": 0, "held": False}}
STATE_BLOCKS = ("xtdc", "xdivider", "xphase", "xbuffer", "xck0", "xck90", "xck180", "xck270")
STATE_NETS = ("i_p", "i_n", "q_p", "q_n")   # the CML latches' outputs, nets of pll itself
NEWTON_ITERATIONS = 400    # the all-low start needs over 100, the default
FALLBACKS = ("gmin stepping", "source stepping")
WORKERS = 2                # the two nodeset solutions side by side, one thread each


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


def logic_levels(vdd, coarse=PRESET_COARSE, units=PRESET_FINE_UNITS, held=True):
    """What the logic drives in standby: enables low, divider held at count 0, codes at their presets.

    With held false every logic output is low, as the co-simulated logic leaves them through the
    operating point from which the loop benches wake the IP."""
    levels = {"dco_en": 0.0, "tdc_en": 0.0, "force_hi": 0.0, "force_lo": 0.0, "div_hold": vdd if held else 0.0,
              "ref": 0.0}
    levels.update({f"coarse{bit}": vdd if coarse >> bit & 1 else 0.0 for bit in range(5)})
    levels.update({f"fine{unit}": vdd if unit < units else 0.0 for unit in range(64)})
    # Count 0 on the divider's trim bits until the logic's div_trim drives them.
    levels.update({f"div_trim{bit}": 0.0 for bit in range(5)})
    return levels


# DECK
def deck(settings, ports, nodeset=None, case="standby"):
    """The IP in standby, solved at its operating point; nodeset maps node names to starting levels."""
    vdd = settings["vdd"]
    levels = logic_levels(vdd, **CASES[case])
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

    if nodeset:
        lines.append("* STARTING LEVELS OF THE STATE NODES")
        lines += [f".nodeset v({node})={level:g}" for node, level in sorted(nodeset.items())]

    # Newton must converge from the starting levels themselves: past its iteration limit ngspice
    # falls back to gmin or source stepping, which drops every nodeset.
    lines.append(f".options itl1={NEWTON_ITERATIONS}")

    lines += [
        ".control",
        "set num_threads=1",
        "op",
        *(f"print i({source})" for source in SUPPLIES.values()),
        *(f"print v({name})" for name in outputs),
        "print all",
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


def node_levels(log):
    """Every node voltage that 'print all' gives after an operating point, by node name."""
    levels = {}
    for line in log.splitlines():
        parts = line.split(" = ")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        if not name or " " in name or name.startswith("i(") or "#branch" in name:
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        try:
            levels[name] = float(parts[1])
        except ValueError:
            continue
    return levels


def state_nodes(levels, blocks=STATE_BLOCKS, nets=STATE_NETS):
    """Nodes inside the blocks that hold flip-flops, latches and dynamic nodes, and the latch
    outputs that are nets of pll itself.

    The kit transistors' own body nodes are left out, since a nodeset cannot reach them."""
    prefixes = tuple(f"xpll.{block}." for block in blocks)
    nodes = [name for name in levels
             if name.startswith(prefixes) and not name.endswith(("#body", "#dbody", "#sbody"))]
    if not nodes:
        raise ValueError("no state node in " + ", ".join(blocks))
    missing = [net for net in nets if f"xpll.{net}" not in levels]
    if missing:
        raise ValueError("no level for the latch outputs " + ", ".join(missing))
    return sorted(nodes + [f"xpll.{net}" for net in nets])


def fallback(log):
    """The stepping that the solver fell back to after Newton, or None."""
    lower = log.lower()
    return next((name for name in FALLBACKS if name in lower), None)


def differing_nodes(solutions, nodes, vdd):
    """State nodes whose levels over the given solutions spread by more than SPREAD_SHARE of vdd.

    A node missing from a solution, or a level that is not a finite number, raises."""
    if len(solutions) < 2:
        raise ValueError("fewer than two solutions to compare")
    if not nodes:
        raise ValueError("no state nodes to compare")
    differing = []
    for node in nodes:
        levels = []
        for index, solution in enumerate(solutions):
            if node not in solution:
                raise ValueError(f"solution {index} has no level for {node}")
            level = float(solution[node])
            if not math.isfinite(level):
                raise ValueError(f"solution {index} gives {node} a level of {level}")
            levels.append(level)
        if max(levels) - min(levels) > SPREAD_SHARE * vdd:
            differing.append(node)
    return differing


def print_values(log):
    """Values printed by 'print' as 'v(node) = number' or 'i(source) = number'."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().startswith(("v(", "i(")):
            values[parts[0].strip().lower()] = float(parts[1])
    return values


def start_name(case, level):
    return f"{case}_high" if level > 0 else f"{case}_low"


def solve_from(settings, ports, nodes, level, case="standby"):
    """Node levels of the operating point solved with every state node started at level, and the
    stepping that the solver fell back to, if any."""
    name = start_name(case, level)
    text, _ = deck(settings, ports, {node: level for node in nodes}, case)
    log = ngspice.run(text, settings["dir"], name)
    return node_levels(log), fallback(log)


def plain_levels(settings, ports, case):
    text, _ = deck(settings, ports, case=case)
    return node_levels(ngspice.run(text, settings["dir"], case))


def main():
    settings = ngspice.corner()
    vdd = settings["vdd"]
    begin = time.process_time()
    ports = pll_ports()
    text, outputs = deck(settings, ports)
    log = ngspice.run(text, settings["dir"], "standby")
    values = print_values(log)
    figures = standby_figures(values)
    missing = [name for name in outputs if f"v({name})" not in values]
    if missing:
        raise ngspice.SimulationError("no level for " + ", ".join(missing))
    floating = undefined_outputs({name: values[f"v({name})"] for name in outputs}, vdd)
    record = [f"{name},{values[f'v({name})']:.4f}" for name in outputs]
    (settings["dir"] / "standby_outputs.csv").write_text("output,volts\n" + "\n".join(record) + "\n")

    # UNIQUENESS
    # Each case's plain solution is compared with both nodeset solutions as well. The wake start
    # is the operating point that the loop benches solve before the logic drives anything.
    plains = {"standby": node_levels(log), "wake_start": plain_levels(settings, ports, "wake_start")}
    nodes = state_nodes(plains["standby"])
    starts = [(case, level) for case in CASES for level in (vdd, 0.0)]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda start: solve_from(settings, ports, nodes, start[1], start[0]), starts))
    solved = [levels for levels, _ in results]
    # gmin and source stepping drop every nodeset, so such a solution says nothing of its start
    fallen = [f"{start_name(case, level)} ({way})" for (case, level), (_, way) in zip(starts, results) if way]
    rows, differing = [], set()
    for case in CASES:
        high, low = (levels for (name, _), levels in zip(starts, solved) if name == case)
        found = differing_nodes([plains[case], high, low], nodes, vdd)
        rows += [f"{case},{node},{plains[case][node]:.4f},{high[node]:.4f},{low[node]:.4f}" for node in found]
        differing.update(found)
    differing = sorted(differing)
    (settings["dir"] / "standby_differing.csv").write_text("case,node,plain,high,low\n" + "\n".join(rows) + "\n")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"undefined_outputs = {len(floating)}")
    print(f"state_nodes_set = {len(nodes)}")
    print(f"starts_fallen_back = {len(fallen)}")
    if not fallen:
        print(f"state_nodes_differing = {len(differing)}")
    print(f"cpu_min = {(time.process_time() - begin + usage.ru_utime + usage.ru_stime) / 60:.3f}")
    if floating:
        raise ngspice.SimulationError("outputs between the rails in standby: " + ", ".join(floating))
    if fallen:
        raise ngspice.SimulationError("uniqueness undecided: Newton did not converge from the starting levels of "
                                      + ", ".join(fallen))
    if differing:
        raise ngspice.SimulationError("standby operating point not unique at " + ", ".join(differing[:10]))


if __name__ == "__main__":
    ngspice.background()
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        sys.exit(1)
