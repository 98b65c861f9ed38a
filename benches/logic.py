import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["pll_logic.sv", "pll_registers.sv", "pll_sequencer.sv", "pll_calibration.sv", "pll_lock_detect.sv",
           "pll_datapath.sv", "pll_dcf.sv", "pll_prefix_adder.sv", "pll_carry_save.sv"]
CASES = ("async", "defined", "words_x", "asleep_words_x", "write_data_x")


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


def main():
    if os.environ.get("SIGNOFF_DIR"):
        workdir = Path(os.environ["SIGNOFF_DIR"])
        workdir.mkdir(parents=True, exist_ok=True)
        counts = reset_test(workdir)
    else:
        with tempfile.TemporaryDirectory() as folder:
            counts = reset_test(Path(folder))
    for name, count in counts.items():
        print(f"{name}: {count} unknown output bits", file=sys.stderr)
    print(f"unknown_outputs = {sum(counts.values())}")


if __name__ == "__main__":
    main()
