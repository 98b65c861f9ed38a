import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer


def read(dut, names):
    row = {}
    for name in names:
        bits = str(getattr(dut, name).value)
        row[name] = int(bits, 2) if set(bits) <= {"0", "1"} else "x"
    return row


def drive(dut, inputs):
    for name, value in inputs.items():
        handle = getattr(dut, name)
        handle.value = value & ((1 << len(handle)) - 1)


@cocotb.test()
async def replay(dut):
    """Applies each row's inputs before a REF edge and records the outputs 1 ns after it."""
    case = json.loads(Path(os.environ["REPLAY_CASE"]).read_text())
    names = case["outputs"]
    trace = []
    dut.clk.value = 0
    drive(dut, case["rows"][0]["inputs"])
    for row in case["rows"]:
        drive(dut, row["inputs"])
        if row.get("reset"):
            dut.rst_n.value = 0
            await Timer(1, "ns")
            trace.append(read(dut, names))
            await Timer(1, "ns")
            dut.rst_n.value = 1
            await Timer(8, "ns")
            continue
        await Timer(5, "ns")
        dut.clk.value = 1
        await Timer(1, "ns")
        trace.append(read(dut, names))
        await Timer(4, "ns")
        dut.clk.value = 0
    Path(os.environ["REPLAY_TRACE"]).write_text(json.dumps(trace))
