#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import tdc  # noqa: E402
from model import ngspice  # noqa: E402

# TIN is forced high, so ring 1 runs steadily at fH and ring 2 follows it inside every window.
# A short REF period gives more windows a run: each window and its DCLK2 edge end within
# 3 ns of REF, so the period does not change them.
PERIOD = 4e-9
WINDOWS = 10
WARMUP = 2


def match_figures(gain_error, windows, cpu_min):
    """Printed figures of the run from its stage-2 gain error (fraction, positive when ring 2 is fast)."""
    if not np.isfinite(gain_error):
        raise ValueError("stage-2 gain error is not finite")
    return {
        "stage2_gain_error_pct": abs(gain_error) * 100,
        "stage2_gain_signed_pct": gain_error * 100,
        "windows": windows,
        "cpu_min": cpu_min,
    }


def main():
    settings = tdc.ngspice.corner()
    vdd = settings["vdd"]
    cpu_start = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    tin = np.full(WARMUP + WINDOWS + 1, PERIOD / 2)
    table, _ = tdc.converter_run(settings, "match", tin, period=PERIOD, force="high", breaks=None)

    start = tdc.FIRST_REF + (WARMUP - 0.5) * PERIOD
    opens, closes, _ = tdc.window_edges(table, vdd, start)
    if opens.size < WINDOWS - 1:
        raise ngspice.SimulationError(f"only {opens.size} complete QE1 windows")
    gain_error = tdc.stage2_period_error(table, vdd, opens, closes, tdc.RUN_SETTLE)

    tdc.print_figures(match_figures(gain_error, opens.size, tdc.cpu_minutes(cpu_start)))
    return 0


if __name__ == "__main__":
    ngspice.background()
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as error:
        print(f"tdc_match bench failed: {error}", file=sys.stderr)
        sys.exit(1)
