import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "pll_logic.sdc"
CORNER_LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
NUMBER = r"-?\d+(?:\.\d+)?"


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FileNotFoundError(f"{name} is not installed, so the logic cannot be synthesised and timed")
    return path


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise KeyError(f"${name} is not set")
    return Path(value)


# FLOW SETTINGS

def make_variables(config):
    """Assignments of a flow configuration, with continuation lines joined."""
    text = Path(config).read_text().replace("\\\n", " ")
    variables = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(?:export\s+)?(\w+)\s*(:|\?|\+)?=\s*(.*?)\s*", line)
        if match and not line.lstrip().startswith("#"):
            name, operator, value = match.groups()
            value = " ".join(value.split())
            variables[name] = f"{variables.get(name, '')} {value}".strip() if operator == "+" else value
    return variables


def flow_design(config, project_root=ROOT):
    """Top module, source files and synthesis arguments that the flow configuration gives."""
    variables = make_variables(config)
    for name in ("DESIGN_NAME", "VERILOG_FILES"):
        if not variables.get(name):
            raise ValueError(f"{config} sets no {name}")
    sources = [Path(word.replace("$(PROJECT_ROOT)", str(project_root))) for word in variables["VERILOG_FILES"].split()]
    unresolved = [str(path) for path in sources if "$" in str(path)]
    if unresolved:
        raise ValueError(f"{config} names sources through unknown variables: {', '.join(unresolved)}")
    return {"top": variables["DESIGN_NAME"], "sources": sources,
            "synth_args": variables.get("SYNTH_ARGS", "").split(),
            "adder_map": variables.get("ADDER_MAP_FILE", "")}


def clock_period_text(sdc):
    """The period as the flow hands it to abc: the first -period value of the constraints, as written."""
    for line in Path(sdc).read_text().splitlines():
        match = re.search(r"-period\s+(\S+)", line)
        if match and not line.lstrip().startswith("#"):
            return match.group(1)
    raise ValueError(f"{sdc} defines no clock period")


# SYNTHESIS
# The steps of the stock flow's synthesis on sky130hd: coarse synthesis with the
# Kogge-Stone carry map, flip-flops and abc's speed script against the typical
# Liberty, ties and input buffers.

def yosys_script(sources, top, platform, scripts, netlist, constraints_file, period, synth_args, dont_use):
    typical = platform / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    extra_map = platform.parent / "common" / "lcu_kogge_stone.v"
    args = " ".join(synth_args + ["-extra-map", str(extra_map)])
    excluded = " ".join(f"-dont_use {cell}" for cell in dont_use)
    lines = [
        f"read_liberty -overwrite -setattr liberty_cell -lib {typical}",
        "read_verilog -defer -sv " + " ".join(str(path) for path in sources),
        f"hierarchy -check -top {top}",
        "opt_clean -purge",
        f"synth -flatten -run :fine {args}",
        f"synth -top {top} -run fine: {args}",
        "chformal -remove",
        "delete t:$print",
        "opt -purge",
        f"techmap -map {platform / 'cells_latch_hd.v'}",
        f"dfflibmap -liberty {typical} {excluded}",
        "opt",
        "setundef -zero",
        f"abc -script {scripts / 'abc_speed.script'} -liberty {typical} {excluded} -constr {constraints_file} -D {period}",
        "splitnets",
        "opt_clean -purge",
        "rename -wire t:sky130_fd_sc_hd__df*",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "insbuf -buf sky130_fd_sc_hd__buf_4 A X",
        f"tee -o {netlist.parent / 'synth_stat.txt'} stat -liberty {typical}",
        "check -assert -mapped",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
    ]
    return "\n".join(lines) + "\n"


def dont_use(platform, config=CONFIG):
    """Cells that the platform and the flow configuration keep out of the netlist."""
    cells = []
    for path in (platform / "config.mk", config):
        cells += make_variables(path).get("DONT_USE_CELLS", "").split()
    unresolved = [cell for cell in cells if "$" in cell]
    if unresolved:
        raise ValueError(f"unresolved cell names to avoid: {', '.join(unresolved)}")
    return cells


def cell_count(text):
    """Number of cells in a yosys stat report of the mapped design."""
    counts = re.findall(r"^\s*(\d+)\s+(?:\S+\s+)?cells\s*$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ValueError(f"the synthesis report gives {len(counts)} cell counts, need exactly one")
    return int(counts[0])


def synthesize(sources, top, workdir, synth_args=("-noabc",), constraints=CONSTRAINTS):
    """Mapped netlist of top and its cell count."""
    yosys = tool("yosys")
    flow_home = environment("FLOW_HOME")
    platform = flow_home / "platforms" / "sky130hd"
    workdir = Path(workdir)
    missing = [str(path) for path in sources if not Path(path).is_file()]
    if missing:
        raise FileNotFoundError(f"missing sources: {', '.join(missing)}")
    constraints_file = workdir / "abc.constr"
    constraints_file.write_text("set_driving_cell sky130_fd_sc_hd__buf_1\nset_load 5\n")
    netlist = workdir / "synth.v"
    script = workdir / "synth.ys"
    script.write_text(yosys_script(sources, top, platform, flow_home / "scripts", netlist, constraints_file,
                                   clock_period_text(constraints), list(synth_args), dont_use(platform)))
    result = subprocess.run([yosys, "-q", "-l", str(workdir / "synth.log"), "-s", str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
    if not netlist.is_file():
        raise RuntimeError("yosys wrote no netlist")
    return netlist, cell_count((workdir / "synth_stat.txt").read_text())


# TIMING

def sta_script(netlist, top, liberty, constraints):
    return f"""read_liberty {liberty}
read_verilog {netlist}
link_design {top}
read_sdc {constraints}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
"""


def worst_slacks(text):
    """Setup and hold worst slack in ns from OpenSTA's report, each given exactly once."""
    slack = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        values = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"the timing report gives {len(values)} worst {kind} slacks, need exactly one")
        if not re.fullmatch(NUMBER, values[0]):
            raise ValueError(f"unreadable worst {kind} slack {values[0]!r}")
        slack[name] = float(values[0])
    return slack


def worst_path(text):
    """Start and end of the reported setup path with the least slack."""
    paths = []
    for block in re.split(r"(?=^Startpoint: )", text, flags=re.MULTILINE)[1:]:
        start = re.match(r"Startpoint: (\S+)", block).group(1)
        end = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        kind = re.search(r"^Path Type: (\w+)", block, re.MULTILINE)
        slack = re.search(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)", block, re.MULTILINE)
        if not (end and kind and slack):
            raise ValueError(f"unreadable path from {start} in the timing report")
        if kind.group(1) == "max":
            paths.append((float(slack.group(1)), start, end.group(1)))
    if not paths:
        raise ValueError("the timing report shows no setup path")
    _, start, end = min(paths)
    return start, end


def time_corner(netlist, top, liberty, workdir, constraints=CONSTRAINTS):
    """Worst setup and hold slack in ns at one Liberty, with the worst setup path's ends."""
    sta = tool("sta")
    if not Path(liberty).is_file():
        raise FileNotFoundError(f"no Liberty {liberty}")
    script = Path(workdir) / f"sta_{Path(liberty).stem}.tcl"
    script.write_text(sta_script(netlist, top, liberty, constraints))
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    report = result.stdout + result.stderr
    (Path(workdir) / f"sta_{Path(liberty).stem}.log").write_text(report)
    if result.returncode != 0 or re.search(r"^Error", report, re.MULTILINE):
        raise RuntimeError(f"OpenSTA failed on {liberty}:\n{report[-3000:]}")
    slack = worst_slacks(report)
    slack["path"] = worst_path(report)
    return slack


def corner_liberties():
    folder = environment("PDK_ROOT") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    return {corner: folder / name for corner, name in CORNER_LIBERTY.items()}


def run(sources, top, workdir, synth_args=("-noabc",)):
    netlist, cells = synthesize(sources, top, workdir, synth_args)
    timing = {corner: time_corner(netlist, top, liberty, workdir) for corner, liberty in corner_liberties().items()}
    return {"cells": cells, "timing": timing}


def report(result):
    """The printed figures, and the worst path of a corner that misses."""
    lines = []
    for corner in ("slow", "fast"):
        timing = result["timing"][corner]
        lines.append(f"synth_slack_{corner}_ns = {min(timing['setup'], timing['hold']):.3f}")
    lines.append(f"synth_cells = {result['cells']}")
    notes = []
    for corner in ("slow", "fast"):
        timing = result["timing"][corner]
        notes.append(f"{corner}: setup {timing['setup']:.3f} ns, hold {timing['hold']:.3f} ns")
        if min(timing["setup"], timing["hold"]) < 0:
            start, end = timing["path"]
            notes.append(f"{corner}: worst setup path from {start} to {end}")
    return lines, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Synthesise the logic as the flow does and time it at ss and ff.")
    parser.add_argument("--top", help="top module, in place of the flow configuration's")
    parser.add_argument("--sources", nargs="+", type=Path, help="sources, in place of the flow configuration's")
    arguments = parser.parse_args(argv)
    design = flow_design(CONFIG)
    top = arguments.top or design["top"]
    sources = arguments.sources or design["sources"]
    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"]) / "synth"
        workdir.mkdir(parents=True, exist_ok=True)
        result = run(sources, top, workdir, design["synth_args"])
    else:
        with tempfile.TemporaryDirectory() as folder:
            result = run(sources, top, Path(folder), design["synth_args"])
    lines, notes = report(result)
    for note in notes:
        print(note, file=sys.stderr)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
