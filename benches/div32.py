#!/usr/bin/env python3
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ngspice  # noqa: E402
from model.measure import crossings  # noqa: E402

SWING_VPP = 1.2          # differential tank swing of the stand-in
SOURCE_OHM = 300         # series resistance of each stand-in tank node
RATIO = 32
START_GHZ = 3.0
STEP_GHZ = 0.25
STOP_GHZ = 12.0
DIV_PERIODS = 3          # whole DIV periods checked at each frequency
RELEASES = 8             # hold releases spread over one DCO period
PARALLEL = 2


def deck(settings, name, ghz, hold_pwl, stop_ns):
    period = 1e-9 / ghz
    amplitude = SWING_VPP / 4
    vdd = settings["vdd"]
    return ngspice.deck_head(f"* div32 bench {name}", settings) + f"""
* SUPPLIES
vdut vdd_dut 0 {vdd}
vbench vdd_bench 0 {vdd}

* TANK STAND-IN
vtp tank_p 0 sin({vdd / 2} {amplitude} {ghz}g 0 0 0)
vtn tank_n 0 sin({vdd / 2} {amplitude} {ghz}g 0 0 180)
rtp tank_p p {SOURCE_OHM}
rtn tank_n n {SOURCE_OHM}

* HOLD FROM THE LOGIC
vhold hold_source 0 pwl({hold_pwl})
rhold hold_source hold_in 1k
xholddrv hold_in 0 0 vdd_bench vdd_bench hold sky130_fd_sc_hd__buf_1

* DEVICES UNDER TEST
xbuffer vdd_dut 0 p n clk dco_buffer
xdivider vdd_dut 0 clk hold div div32

* CONVERTER PULSE INPUT
xload div 0 0 0 vdd_bench vdd_bench load_q sky130_fd_sc_hd__dfxtp_1
cw_div div 0 10f

.control
set num_threads=1
set wr_singlescale
tran {period / 50:.4e} {stop_ns}n 0 {period / 50:.4e}
meas tran supply_a avg i(vdut) from={stop_ns - DIV_PERIODS * RATIO * period * 1e9:.4f}n to={stop_ns}n
wrdata {name}.dat v(clk) v(hold) v(div)
.endc
.end
"""


def edges(table, node, vdd, edge="rise"):
    return crossings(table["time"], table[node], vdd / 2, edge)


def toggle_run(settings, ghz):
    """Release hold early, then check that DIV has exactly 32 DCO periods."""
    period_ns = 1 / ghz
    release_ns = 1.0
    stop_ns = release_ns + 2 + (DIV_PERIODS + 1) * RATIO * period_ns
    name = f"toggle_{ghz * 1000:.0f}mhz"
    hold = f"0 {settings['vdd']} {release_ns}n {settings['vdd']} {release_ns + 0.04}n 0"
    log = ngspice.run(deck(settings, name, ghz, hold, stop_ns), settings["dir"], name)
    table = ngspice.read_wrdata(settings["dir"] / f"{name}.dat", ["clk", "hold", "div"])
    rises = edges(table, "div", settings["vdd"])
    rises = rises[rises > stop_ns * 1e-9 - (DIV_PERIODS + 0.5) * RATIO * period_ns * 1e-9]
    if rises.size < DIV_PERIODS:
        return False, None, log
    ratio = np.diff(rises) * ghz * 1e9
    good = bool(np.all(np.abs(ratio - RATIO) < 0.25))
    supply = ngspice.measures(log).get("supply_a")
    return good, supply, log


def release_run(settings, ghz):
    """Release hold at phases spread over one DCO period and time the first DIV edge."""
    vdd = settings["vdd"]
    period_ns = 1 / ghz
    segment_ns = (20 + 1 / RELEASES) * period_ns
    points = [f"0 {vdd}"]
    for index in range(RELEASES):
        start = 2.0 + index * segment_ns
        points += [f"{start}n {vdd}", f"{start + 0.04}n 0",
                   f"{start + 12 * period_ns}n 0", f"{start + 12 * period_ns + 0.04}n {vdd}"]
    stop_ns = 2.0 + RELEASES * segment_ns
    name = "release"
    ngspice.run(deck(settings, name, ghz, " ".join(points), stop_ns), settings["dir"], name)
    table = ngspice.read_wrdata(settings["dir"] / f"{name}.dat", ["clk", "hold", "div"])
    hold_falls = edges(table, "hold", vdd, "fall")
    clock_rises = edges(table, "clk", vdd)
    div_rises = edges(table, "div", vdd)
    if hold_falls.size != RELEASES:
        raise ngspice.SimulationError(f"{hold_falls.size} hold releases seen, {RELEASES} expected")
    counts, delays, offsets = [], [], []
    for release in hold_falls:
        after = div_rises[div_rises > release]
        if after.size == 0 or after[0] > release + 12 * period_ns * 1e-9:
            raise ngspice.SimulationError(f"no DIV edge within 12 DCO periods of the release at {release * 1e9:.3f} ns")
        first = after[0]
        launched = clock_rises[(clock_rises > release) & (clock_rises < first)]
        counts.append(launched.size)
        delays.append(first - release)
        offsets.append(first - launched[-1])
    return np.array(counts), np.array(delays), np.array(offsets)


def main():
    settings = ngspice.corner()
    begin = time.process_time()
    frequencies = np.arange(START_GHZ, STOP_GHZ + 1e-9, STEP_GHZ)
    passed = []
    failed_at = None
    with ThreadPoolExecutor(PARALLEL) as pool:
        for index in range(0, frequencies.size, PARALLEL):
            batch = frequencies[index:index + PARALLEL]
            results = list(pool.map(lambda ghz: toggle_run(settings, ghz), batch))
            for ghz, (good, supply, _) in zip(batch, results):
                if good and failed_at is None:
                    passed.append(ghz)
                elif failed_at is None:
                    failed_at = ghz
            if failed_at is not None:
                break
    if not passed or passed[0] != frequencies[0]:
        raise SystemExit(f"div32 does not divide by {RATIO} at {frequencies[0]:.2f} GHz, the lowest step")
    if failed_at is None:
        raise SystemExit(f"div32 still divides at {frequencies[-1]:.2f} GHz, the top of the sweep")

    nominal = toggle_run(settings, 3.2)
    if not nominal[0] or nominal[1] is None:
        raise SystemExit("div32 does not divide by 32 at 3.2 GHz")
    counts, delays, offsets = release_run(settings, 3.2)

    print(f"toggle_max_ghz = {passed[-1]:.3f}")
    print(f"toggle_fail_ghz = {failed_at:.3f}")
    print(f"release_cycles = {counts.max():d}")
    print(f"release_cycles_min = {counts.min():d}")
    print(f"release_ps = {delays.max() * 1e12:.1f}")
    print(f"release_edge_ps = {np.mean(offsets) * 1e12:.1f}")
    print(f"release_edge_spread_ps = {(offsets.max() - offsets.min()) * 1e12:.2f}")
    print(f"power_mw = {-nominal[1] * settings['vdd'] * 1e3:.3f}")
    print(f"cpu_s = {time.process_time() - begin + child_cpu():.1f}")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"div32 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
