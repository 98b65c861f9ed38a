#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ngspice  # noqa: E402

RAMP_S = 100e-9
STOP_S = 1.5e-6
SETTLED = 0.02            # within 2 % of the final current
REFERENCES = ("dco", "tdc", "cml")


def deck(settings, name):
    vdd = settings["vdd"]
    device = "msky130_fd_pr__nfet_01v8"
    probes = " ".join(f"@m.xbias.xr{ref}.{device}[id]" for ref in REFERENCES)
    lines = [ngspice.deck_head("bias start-up from a supply ramp", settings)]
    lines += [
        f"vdd vdd 0 pwl(0 0 {RAMP_S} {vdd})",
        "xbias vdd 0 nb_dco nb_tdc nb_cml bias",
        "",
        "* NEXT STAGES",
        "* Gate loads of the consumers' mirrors: the DCO's bias filter capacitor and tail",
        "* gate (taken without the filter resistor, which is the harder load), the ring",
        "* tails, and the CML divider and buffer tails.",
        "cl_dco nb_dco 0 1.2p",
        "cl_tdc nb_tdc 0 0.3p",
        "cl_cml nb_cml 0 0.5p",
        "",
        ".options method=trap",
        f".tran 0.5n {STOP_S} 0 2n",
        ".control",
        "set num_threads=1",
        f"save v(vdd) i(vdd) {probes}",
        "run",
        "set wr_singlescale",
        f"wrdata {name}.txt i(vdd) {probes}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settling_time(time_s, current, fraction=SETTLED):
    """Time after which current stays within fraction of its final value."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current, dtype=float)
    if time_s.size < 2 or time_s.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("bad waveform")
    final = current[-1]
    if final <= 0:
        raise ValueError("the reference carries no current at the end")
    outside = np.nonzero(np.abs(current - final) > fraction * final)[0]
    if outside.size == 0:
        return float(time_s[0])
    settled = float(time_s[outside[-1] + 1])
    # A current that only arrives in the last tenth of the run has not shown that it stays.
    if settled > time_s[0] + 0.9 * (time_s[-1] - time_s[0]):
        raise ValueError("the reference does not settle within the run")
    return settled


def figures(wave, vdd):
    """Start-up of the slowest output and the supply power over the last 200 ns.

    The supply current is read into the source's positive node, so a drawn current is negative."""
    time_s = np.asarray(wave["time"], dtype=float)
    settled = max(settling_time(time_s, wave[ref]) for ref in REFERENCES)
    last = time_s >= time_s[-1] - 200e-9
    if np.count_nonzero(last) < 2:
        raise ValueError("too few points in the last 200 ns")
    if not np.all(np.isfinite(wave["supply"][last])):
        raise ValueError("a supply current sample is not finite")
    supply = np.trapezoid(wave["supply"][last], time_s[last]) / (time_s[last][-1] - time_s[last][0])
    return {"startup_s": settled, "power_w": -supply * vdd}


def main():
    settings = ngspice.corner()
    workdir = settings["dir"]
    name = "bias_ramp"
    ngspice.run(deck(settings, name), workdir, name)
    wave = ngspice.read_wrdata(workdir / f"{name}.txt", ["supply"] + list(REFERENCES))

    found = figures(wave, settings["vdd"])
    print(f"startup_ns = {found['startup_s'] * 1e9:.1f}")
    for ref in REFERENCES:
        print(f"i_{ref}_ua = {wave[ref][-1] * 1e6:.2f}")
    print(f"power_mw = {found['power_w'] * 1e3:.4f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


if __name__ == "__main__":
    ngspice.background()
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
