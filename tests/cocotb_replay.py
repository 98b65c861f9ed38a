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


def drive(dut, inputs, driven):
    for name, value in inputs.items():
        handle = getattr(dut, name)
        driven[name] = value & ((1 << len(handle)) - 1)
        handle.value = driven[name]


@cocotb.test()
async def replay(dut):
    """Applies each row's inputs before a REF edge and records the outputs 1 ns after it."""
    case = json.loads(Path(os.environ["REPLAY_CASE"]).read_text())
    names = case["outputs"]
    trace = []
    driven = {}
    drive(dut, case["rows"][0]["inputs"], driven)
    # A shell whose clock is a bit of its input vector takes it there.
    vector, bit = case.get("clock_in", (None, None))

    def clock(level):
        if vector is None:
            dut.clk.value = level
        else:
            drive(dut, {vector: driven[vector] & ~(1 << bit) | level << bit}, driven)

    clock(0)
    for row in case["rows"]:
        drive(dut, row["inputs"], driven)
        if row.get("reset"):
            dut.rst_n.value = 0
            await Timer(1, "ns")
            trace.append(read(dut, names))
            await Timer(1, "ns")
            dut.rst_n.value = 1
            await Timer(8, "ns")
            continue
        await Timer(5, "ns")
        clock(1)
        await Timer(1, "ns")
        trace.append(read(dut, names))
        await Timer(4, "ns")
        clock(0)
    Path(os.environ["REPLAY_TRACE"]).write_text(json.dumps(trace))
