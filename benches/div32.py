#!/usr/bin/env python3
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ngspice  # noqa: E402
from model.measure import crossings  # noqa: E402

RATIO = 32
TARGET_GHZ = 3.2
BANDS = 32
UNITS = 64
STEP_S = 6.25e-12          # 50 steps a DCO cycle
SETTLE_S = 4e-9            # oscillator amplitude
RELEASE_S = 8e-9           # the buffer's self-bias settles too
CHECKED = 2                # whole DIV periods checked in each oscillator run
RELEASES = 4               # hold releases spread over one DCO period
HELD_PERIODS = 12          # DCO periods of hold before each release
SEGMENT_PERIODS = 20       # DCO periods from one release to the next

# The stand-in copies the tank's measured swing and common mode. 300 Ohm a side is above the
# tank's own 180 Ohm (Q times the coil's reactance, halved), so the sweep errs on the slow side.
SOURCE_OHM = 300
# The oscillator runs cover the range below 3.5 GHz. Steps widen above 5 GHz, where the sweep
# only shows margin, to keep the fast corner's run short.
SWEEP_GHZ = np.concatenate([np.arange(3.5, 4.99, 0.25), np.arange(5.0, 7.99, 0.5), np.arange(8.0, 12.01, 1.0)])
SWEEP_PERIODS = 3          # whole DIV periods checked at each sweep step

# The oscillator and sweep runs load count 31, whose first DIV edge after a release is the
# earliest. The preset run loads each count in turn, with the stand-in at the target frequency
# and every release at the same phase of it.
TRIM_BITS = 5
COUNT_RELEASED = 31
PRESET_COUNTS = (0, 1, 5, 10, 16, 31)   # the first is the reference, count 0
PRESET_HELD_PERIODS = 12
PRESET_RUN_PERIODS = 44    # count 0's first DIV edge comes about 38 cycles after its release
PRESET_TOLERANCE = 0.25    # cycles
PHASE_TOLERANCE = 0.05     # cycles between the releases' phases of the clock
PRESET_START_PERIODS = 8   # the stand-in settles for 2.5 ns before the first release


# DECKS
def trim_sources(settings, count=COUNT_RELEASED):
    vdd = settings["vdd"]
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if count >> bit & 1 else 0}" for bit in range(TRIM_BITS)) + "\n"


def common(settings):
    """Supplies, the divider under test with its hold driver, and the converter's input as load."""
    vdd = settings["vdd"]
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
    return f"""
* SUPPLIES
vdiv vdd_div 0 {vdd}
vbench vdd_bench 0 {vdd}
ven en 0 {vdd}

* HOLD FROM THE LOGIC
rhold hold_source hold_in 1k
xholddrv hold_in 0 0 vdd_bench vdd_bench hold sky130_fd_sc_hd__buf_1

* BUFFER AND DIVIDER AS IN THE IP
xbuffer vdd_div 0 p n en clk dco_buffer
xdivider vdd_div 0 clk hold {trims} div div32
cw_clk clk 0 5f

* CONVERTER PULSE INPUT
xload div 0 0 0 vdd_bench vdd_bench load_q sky130_fd_sc_hd__dfxtp_1
cw_div div 0 10f
"""


def oscillator_deck(settings, name, coarse, units, hold_pwl, stop_s):
    """The oscillator with its bias and its other load, the phase generator, driving the divider."""
    vdd = settings["vdd"]
    coarse_pins = " ".join(f"c{k}" for k in range(5))
    fine_pins = " ".join(f"f{k}" for k in range(UNITS))
    codes = [f"vc{k} c{k} 0 {vdd if coarse >> k & 1 else 0}" for k in range(5)]
    codes += [f"vf{k} f{k} 0 {vdd if k < units else 0}" for k in range(UNITS)]
    return ngspice.deck_head(f"* div32 bench {name}, band {coarse}, {units} fine units", settings,
                             includes=["dco"]) + common(settings) + f"""
* OSCILLATOR
vdco vdd_dco 0 {vdd}
xbias vdd_dco 0 nb_dco nb_tdc nb_cml bias
cl_tdc nb_tdc 0 0.3p
{chr(10).join(codes)}
xdco vdd_dco 0 en nb_dco {coarse_pins} {fine_pins} p n dco

* PHASE GENERATOR ON THE TANK
vphase vdd_phase 0 {vdd}
xphase vdd_phase 0 p n nb_cml en i_p i_n q_p q_n cml_div2
xck0 vdd_phase 0 i_p i_n en ck0 cml2cmos
xck90 vdd_phase 0 q_p q_n en ck90 cml2cmos
xck180 vdd_phase 0 i_n i_p en ck180 cml2cmos
xck270 vdd_phase 0 q_n q_p en ck270 cml2cmos
cl_ck0 ck0 0 30f
cl_ck90 ck90 0 30f
cl_ck180 ck180 0 30f
cl_ck270 ck270 0 30f

vhold hold_source 0 pwl({hold_pwl})
{trim_sources(settings)}
* A small offset starts the tank near its final swing without amperes in the coil.
.ic v(p)={vdd / 2 + 0.067:.3f} v(n)={vdd / 2 - 0.067:.3f}
.options method=trap
.tran {STEP_S} {stop_s:.4e} 0 {STEP_S}
.control
set num_threads=1
run
meas tran supply_a avg i(vdiv) from={min(RELEASE_S, stop_s - 2e-9):.4e} to={stop_s:.4e}
set wr_singlescale
wrdata {name}.dat v(p) v(n) v(clk) v(hold) v(div)
.endc
.end
"""


def stand_in_deck(settings, name, ghz, amplitude, common_mode, stop_s, hold_pwl=None, trims=None):
    vdd = settings["vdd"]
    hold_pwl = hold_pwl or f"0 {vdd} 1n {vdd} 1.04n 0"
    return ngspice.deck_head(f"* div32 bench {name}", settings) + common(settings) + f"""
* TANK STAND-IN
vtp tank_p 0 sin({common_mode:.4f} {amplitude:.4f} {ghz}g 0 0 0)
vtn tank_n 0 sin({common_mode:.4f} {amplitude:.4f} {ghz}g 0 0 180)
rtp tank_p p {SOURCE_OHM}
rtn tank_n n {SOURCE_OHM}
vhold hold_source 0 pwl({hold_pwl})
{trims or trim_sources(settings)}
.options method=trap
.tran {0.02 / ghz:.4e}n {stop_s:.4e} 0 {0.02 / ghz:.4e}n
.control
set num_threads=1
run
set wr_singlescale
wrdata {name}.dat v(p) v(n) v(clk) v(hold) v(div)
.endc
.end
"""


# MEASUREMENTS
def cycles_per_period(clock_rises, div_rises):
    """Clock cycles in each whole DIV period, as the clock's phase advance from one DIV rising edge to the next.

    The clock's phase is interpolated between its own rising edges, so the figure does not depend on where
    the DIV edge falls within a clock cycle."""
    clock_rises = np.asarray(clock_rises, dtype=float)
    div_rises = np.asarray(div_rises, dtype=float)
    if div_rises.size < 2:
        raise ValueError(f"{div_rises.size} DIV rising edges, need two or more")
    if clock_rises.size < 2 or np.any(np.diff(clock_rises) <= 0):
        raise ValueError("the clock needs two or more ascending rising edges")
    if clock_rises[0] > div_rises[0] or clock_rises[-1] < div_rises[-1]:
        raise ValueError("the clock record does not span the DIV edges")
    phase = np.interp(div_rises, clock_rises, np.arange(clock_rises.size, dtype=float))
    return np.diff(phase)


def divides(cycles, ratio=RATIO, tolerance=0.25):
    """True when every DIV period holds the ratio's number of clock cycles."""
    cycles = np.asarray(cycles, dtype=float)
    return bool(cycles.size > 0 and np.all(np.abs(cycles - ratio) < tolerance))


def worst_ratio(cycles, ratio=RATIO):
    """The DIV period, in clock cycles, furthest from the ratio."""
    cycles = np.asarray(cycles, dtype=float)
    if cycles.size == 0 or not np.all(np.isfinite(cycles)):
        raise ValueError("no DIV periods")
    return float(cycles[np.argmax(np.abs(cycles - ratio))])


def highest_passing(frequencies, passed):
    """The highest frequency of an ascending sweep reached before its first failure, and that failure.

    A pass above the first failure does not count, because the divider must work at every clock below
    the one quoted. Raises when the lowest step fails or when no step fails."""
    frequencies = np.asarray(frequencies, dtype=float)
    passed = np.asarray(passed, dtype=bool)
    if frequencies.size == 0 or frequencies.size != passed.size:
        raise ValueError("sweep frequencies and results differ in length or are empty")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("sweep frequencies must ascend")
    if not passed[0]:
        raise ValueError(f"no division at {frequencies[0]:.3f} GHz, the lowest step")
    failed = np.nonzero(~passed)[0]
    if failed.size == 0:
        raise ValueError(f"still dividing at {frequencies[-1]:.3f} GHz, the top of the sweep")
    return float(frequencies[failed[0] - 1]), float(frequencies[failed[0]])


def release_edges(hold_falls, clock_rises, div_rises, limit_s):
    """For each hold release: clock rising edges up to the first DIV rising edge, the delay to that edge,
    and the DIV edge's offset from the clock edge that launched it."""
    hold_falls = np.asarray(hold_falls, dtype=float)
    clock_rises = np.asarray(clock_rises, dtype=float)
    div_rises = np.asarray(div_rises, dtype=float)
    if hold_falls.size == 0:
        raise ValueError("no hold release")
    counts, delays, offsets = [], [], []
    for release in hold_falls:
        after = div_rises[div_rises > release]
        if after.size == 0 or after[0] > release + limit_s:
            raise ValueError(f"no DIV edge within {limit_s * 1e9:.2f} ns of the release at {release * 1e9:.3f} ns")
        first = after[0]
        launched = clock_rises[(clock_rises > release) & (clock_rises < first)]
        if launched.size == 0:
            raise ValueError(f"DIV rose at {first * 1e9:.3f} ns before any clock edge after the release")
        counts.append(launched.size)
        delays.append(first - release)
        offsets.append(first - launched[-1])
    return np.array(counts), np.array(delays), np.array(offsets)


def preset_leads(releases, clock_rises, div_rises, counts, limit_s):
    """For each release, how many clock cycles its first DIV edge comes before that of count 0.

    Each first edge's place is the clock's phase, interpolated between its rising edges, from the
    release to the first DIV rising edge after it. The releases must sit at one phase of the clock,
    because the retiming decides on the edge by that phase. Returns these places in cycles and the
    leads' differences from the counts loaded."""
    releases = np.asarray(releases, dtype=float)
    clock_rises = np.asarray(clock_rises, dtype=float)
    div_rises = np.asarray(div_rises, dtype=float)
    counts = np.asarray(counts)
    if releases.size == 0 or releases.size != counts.size:
        raise ValueError(f"{releases.size} releases for {counts.size} counts")
    if not np.all(np.isfinite(releases)) or np.count_nonzero(counts == 0) != 1:
        raise ValueError("the releases need finite times and exactly one of count 0")
    if clock_rises.size < 2 or np.any(np.diff(clock_rises) <= 0):
        raise ValueError("the clock needs two or more ascending rising edges")
    firsts = []
    for release in releases:
        after = div_rises[div_rises > release]
        if after.size == 0 or after[0] > release + limit_s:
            raise ValueError(f"no DIV edge within {limit_s * 1e9:.2f} ns of the release at {release * 1e9:.3f} ns")
        firsts.append(after[0])
    firsts = np.array(firsts)
    if clock_rises[0] > releases.min() or clock_rises[-1] < firsts.max():
        raise ValueError("the clock record does not span the releases and their DIV edges")
    index = np.arange(clock_rises.size, dtype=float)
    release_phases = np.interp(releases, clock_rises, index)
    offsets = (release_phases - release_phases[0] + 0.5) % 1.0 - 0.5
    if np.max(np.abs(offsets)) > PHASE_TOLERANCE:
        raise ValueError(f"releases {np.round(offsets, 3).tolist()} cycles apart in clock phase")
    cycles = np.interp(firsts, clock_rises, index) - release_phases
    leads = cycles[counts == 0][0] - cycles
    return cycles, leads - counts


def worst_error(errors):
    """The difference furthest from zero, with its sign."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no preset differences")
    return float(errors[np.argmax(np.abs(errors))])


def frequency_ghz(rises):
    """Mean frequency of a clock from its rising edges, in GHz."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2 or np.any(np.diff(rises) <= 0):
        raise ValueError("need two or more ascending rising edges")
    return (rises.size - 1) / (rises[-1] - rises[0]) / 1e9


def supply_mw(current_a, vdd):
    """Power drawn from a supply whose source reads current_a; a delivering source reads negative."""
    if current_a is None or not np.isfinite(current_a):
        raise ValueError("no supply current")
    return -current_a * vdd * 1e3


def tank_swing(p, n):
    """Differential amplitude, single-ended peak-to-peak swing (the smaller side) and common mode."""
    p = np.asarray(p, dtype=float)
    n = np.asarray(n, dtype=float)
    if p.size < 2 or p.shape != n.shape or not (np.all(np.isfinite(p)) and np.all(np.isfinite(n))):
        raise ValueError("tank waveforms are missing, unequal or not finite")
    diff = p - n
    return (diff.max() - diff.min()) / 2, min(np.ptp(p), np.ptp(n)), float(np.mean((p + n) / 2))


# RUNS
def read(settings, name):
    return ngspice.read_wrdata(settings["dir"] / f"{name}.dat", ["p", "n", "clk", "hold", "div"])


def oscillator_run(settings, coarse, units, checked=CHECKED, releases=0, period_s=1 / 3.2e9):
    """Divider driven by the oscillator: DCO frequency, tank swing, cycles per DIV period, releases.

    With checked = 0 the run ends at the first release and gives the frequency and swing alone."""
    vdd = settings["vdd"]
    name = f"dco_b{coarse}_u{units}"
    checked_s = (checked + 0.7) * RATIO * period_s if checked else 0.0
    points = [f"0 {vdd}", f"{RELEASE_S:.4e} {vdd}", f"{RELEASE_S + 40e-12:.4e} 0"]
    segment_s = (SEGMENT_PERIODS + 1 / RELEASES) * period_s
    for index in range(releases):
        start = RELEASE_S + checked_s + index * segment_s
        points += [f"{start:.4e} 0", f"{start + 40e-12:.4e} {vdd}",
                   f"{start + HELD_PERIODS * period_s:.4e} {vdd}", f"{start + HELD_PERIODS * period_s + 40e-12:.4e} 0"]
    stop_s = RELEASE_S + checked_s + releases * segment_s
    log = ngspice.run(oscillator_deck(settings, name, coarse, units, " ".join(points), stop_s), settings["dir"], name)
    table = read(settings, name)
    keep = table["time"] >= SETTLE_S
    time_s = table["time"][keep]
    tank = crossings(time_s, table["p"][keep] - table["n"][keep], 0.0, "rise")
    if tank.size < 10:
        raise ngspice.SimulationError(f"{name}: the oscillator does not run")
    ghz = frequency_ghz(tank)
    amplitude, single_pp, common_mode = tank_swing(table["p"][keep], table["n"][keep])
    div_rises = crossings(table["time"], table["div"], vdd / 2, "rise")
    window = div_rises[(div_rises > RELEASE_S) & (div_rises < RELEASE_S + checked_s)]
    counts = cycles_per_period(tank, window) if window.size >= 2 else np.array([])
    result = {"name": name, "ghz": ghz, "amplitude": amplitude, "single_pp": single_pp,
              "common_mode": common_mode, "counts": counts,
              "divides": counts.size >= checked and divides(counts) if checked else None,
              "supply_a": ngspice.measures(log).get("supply_a")}
    if releases:
        falls = crossings(table["time"], table["hold"], vdd / 2, "fall")[1:]
        clock_rises = crossings(table["time"], table["clk"], vdd / 2, "rise")
        result["release"] = release_edges(falls, clock_rises, div_rises, HELD_PERIODS * period_s)
    return result


def stand_in_run(settings, ghz, amplitude, common_mode):
    """Divider driven by a sinusoid with the tank's swing: True when every DIV period holds 32 cycles."""
    period_s = 1e-9 / ghz
    end_s = 1e-9 + 2e-9 + (SWEEP_PERIODS + 1) * RATIO * period_s
    stop_s = end_s + 1e-9              # the clock runs on past the last DIV edge judged
    name = f"toggle_{ghz * 1000:.0f}mhz"
    ngspice.run(stand_in_deck(settings, name, ghz, amplitude, common_mode, stop_s), settings["dir"], name)
    table = read(settings, name)
    div_rises = crossings(table["time"], table["div"], settings["vdd"] / 2, "rise")
    div_rises = div_rises[(div_rises > end_s - (SWEEP_PERIODS + 0.5) * RATIO * period_s) & (div_rises < end_s)]
    if div_rises.size < SWEEP_PERIODS:
        return False
    # The stand-in's own cycles: rising zero crossings of p - n.
    cycles = crossings(table["time"], table["p"] - table["n"], 0.0, "rise")
    return divides(cycles_per_period(cycles, div_rises))


def preset_schedule(vdd, counts, period_s):
    """Hold and trim waveforms: each count loaded while held and then released, the releases a whole
    number of periods apart. The trim bits change while the divider runs, before hold rises."""
    segment = PRESET_HELD_PERIODS + PRESET_RUN_PERIODS
    ramp = 40e-12
    releases = [(PRESET_START_PERIODS + index * segment) * period_s for index in range(len(counts))]
    hold = [(0.0, vdd)]
    for index, release in enumerate(releases):
        hold += [(release - ramp, vdd), (release, 0.0)]
        if index + 1 < len(counts):
            rise = release + PRESET_RUN_PERIODS * period_s
            hold += [(rise - ramp, 0.0), (rise, vdd)]
    trims = []
    for bit in range(TRIM_BITS):
        levels = [vdd if count >> bit & 1 else 0.0 for count in counts]
        points = [(0.0, levels[0])]
        for index, release in enumerate(releases[:-1]):
            change = release + (PRESET_RUN_PERIODS - 2) * period_s
            points += [(change - ramp, levels[index]), (change, levels[index + 1])]
        trims.append(f"vtrim{bit} trim{bit} 0 pwl(" + " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")")
    hold_pwl = " ".join(f"{t:.5e} {v:g}" for t, v in hold)
    stop_s = releases[-1] + PRESET_RUN_PERIODS * period_s
    return hold_pwl, "\n".join(trims) + "\n", stop_s


def preset_run(settings, amplitude, common_mode, counts=PRESET_COUNTS, ghz=TARGET_GHZ):
    """Divider driven by a stand-in at ghz, loading each count in turn: cycles from each release to its
    first DIV edge, and each lead over count 0 less its count."""
    vdd = settings["vdd"]
    period_s = 1e-9 / ghz
    hold_pwl, trims, stop_s = preset_schedule(vdd, counts, period_s)
    name = "preset"
    ngspice.run(stand_in_deck(settings, name, ghz, amplitude, common_mode, stop_s, hold_pwl, trims),
                settings["dir"], name)
    table = read(settings, name)
    releases = crossings(table["time"], table["hold"], vdd / 2, "fall")
    clock_rises = crossings(table["time"], table["clk"], vdd / 2, "rise")
    div_rises = crossings(table["time"], table["div"], vdd / 2, "rise")
    cycles, errors = preset_leads(releases, clock_rises, div_rises, counts, PRESET_RUN_PERIODS * period_s)
    return {"cycles": cycles, "errors": errors}


def band_for(top, bottom, target_ghz=TARGET_GHZ):
    """Coarse code nearest the target at half the fine range, interpolated between the range's ends."""
    top_ghz, bottom_ghz = top["ghz"], bottom["ghz"]
    if not bottom_ghz < target_ghz < top_ghz:
        raise ngspice.SimulationError(f"{target_ghz} GHz lies outside {bottom_ghz:.4f} to {top_ghz:.4f} GHz")
    return int(np.clip(round((BANDS - 1) * (top_ghz - target_ghz) / (top_ghz - bottom_ghz)), 0, BANDS - 1))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_record(settings, runs, sweep, preset=None):
    lines = ["run,dco_ghz,tank_amplitude_v,single_pp_v,common_mode_v,cycles_per_div"]
    for run in runs:
        lines.append(f"{run['name']},{run['ghz']:.5f},{run['amplitude']:.4f},{run['single_pp']:.4f},"
                     f"{run['common_mode']:.4f},{' '.join(f'{count:.3f}' for count in run['counts'])}")
    lines += ["", "stand_in_ghz,divides"] + [f"{ghz:.3f},{int(good)}" for ghz, good in sweep]
    if preset:
        lines += ["", "count,release_to_div_cycles,error_cycles"]
        lines += [f"{count},{cycles:.4f},{round(error, 4) + 0.0:.4f}"
                  for count, cycles, error in zip(PRESET_COUNTS, preset["cycles"], preset["errors"])]
    (settings["dir"] / "div32_record.csv").write_text("\n".join(lines) + "\n")


def release_figures(counts, delays, offsets):
    """Longest and shortest release in DCO cycles, the latest first DIV edge, and the edge spread."""
    counts = np.asarray(counts)
    delays = np.asarray(delays, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if counts.size == 0 or delays.size == 0 or offsets.size == 0:
        raise ValueError("no hold release was measured")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(offsets))):
        raise ValueError("a hold release has no DIV edge")
    return {
        "cycles_max": int(counts.max()),
        "cycles_min": int(counts.min()),
        "delay_max_s": float(delays.max()),
        "offset_mean_s": float(np.mean(offsets)),
        "offset_spread_s": float(offsets.max() - offsets.min()),
    }


def main():
    settings = ngspice.corner()
    begin = time.process_time()
    runs, sweep, preset = [], [], None
    try:
        # Both ends of the range, then the band nearest 3.2 GHz with the hold releases.
        top = oscillator_run(settings, 0, 0)
        runs.append(top)
        bottom = oscillator_run(settings, BANDS - 1, UNITS, checked=0)
        runs.append(bottom)
        band = band_for(top, bottom)
        nominal = oscillator_run(settings, band, UNITS // 2, CHECKED, RELEASES, 1e-9 / TARGET_GHZ)
        runs.append(nominal)
        for run in (top, nominal):
            if not run["divides"]:
                raise ngspice.SimulationError(
                    f"{run['name']}: DIV periods of {run['counts'].tolist()} cycles at {run['ghz']:.4f} GHz")

        # Sweep above the oscillator's range with a stand-in of the smallest swing seen.
        amplitude = min(run["single_pp"] for run in runs) / 2
        for ghz in SWEEP_GHZ:
            sweep.append((float(ghz), stand_in_run(settings, ghz, amplitude, nominal["common_mode"])))
            if not sweep[-1][1]:
                break
        toggle_max, toggle_fail = highest_passing([ghz for ghz, _ in sweep], [good for _, good in sweep])

        # Each count loaded during hold, at the target frequency with the same stand-in.
        preset = preset_run(settings, amplitude, nominal["common_mode"])
    finally:
        write_record(settings, runs, sweep, preset)

    preset_error = worst_error(preset["errors"])
    if abs(preset_error) > PRESET_TOLERANCE:
        raise ngspice.SimulationError(
            f"counts {list(PRESET_COUNTS)} put their first DIV edges {preset['errors'].round(3).tolist()} cycles "
            "off their whole-cycle leads over count 0")

    release = release_figures(*nominal["release"])
    print(f"toggle_max_ghz = {toggle_max:.3f}")
    print(f"toggle_fail_ghz = {toggle_fail:.3f}")
    print(f"dco_top_ghz = {top['ghz']:.4f}")
    print(f"dco_bottom_ghz = {bottom['ghz']:.4f}")
    print(f"dco_ghz = {nominal['ghz']:.4f}")
    print(f"band = {band:d}")
    print(f"ratio = {worst_ratio(nominal['counts']):.3f}")
    print(f"ratio_top = {worst_ratio(top['counts']):.3f}")
    print(f"tank_swing_v = {nominal['amplitude']:.4f}")
    print(f"release_cycles = {release['cycles_max']:d}")
    print(f"release_cycles_min = {release['cycles_min']:d}")
    print(f"release_ps = {release['delay_max_s'] * 1e12:.1f}")
    print(f"release_edge_ps = {release['offset_mean_s'] * 1e12:.1f}")
    print(f"release_edge_spread_ps = {release['offset_spread_s'] * 1e12:.2f}")
    print(f"preset_error_cycles = {round(preset_error, 3) + 0.0:.3f}")
    print(f"preset_first_cycles = {preset['cycles'][list(PRESET_COUNTS).index(0)]:.3f}")
    print(f"power_mw = {supply_mw(nominal['supply_a'], settings['vdd']):.3f}")
    print(f"cpu_min = {(time.process_time() - begin + child_cpu()) / 60:.2f}")


if __name__ == "__main__":
    ngspice.background()
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"div32 bench failed: {error}", file=sys.stderr)
        sys.exit(1)
