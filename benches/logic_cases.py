import csv
import json
import os
import sys
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import plant as plant_model  # noqa: E402
from model import registers as reg  # noqa: E402
from model import sequencer  # noqa: E402

COLUMNS = ("cycle", "label", "standby", "coarse", "units", "lock", "dco_en", "tdc_en", "force_hi", "force_lo",
           "div_hold", "div_trim", "status", "tin_ps", "error_ps", "frequency_mhz")
OUTPUTS = ("coarse", "fine", "dco_en", "tdc_en", "force_hi", "force_lo", "div_hold", "div_trim", "lock")
COLD_LIMIT = 800              # REF cycles a cold lock may take before the case gives up
RELOCK_LIMIT = 200
FALLBACK_LIMIT = sequencer.RELOCK_LIMIT + COLD_LIMIT   # a relock's time-out and the cold lock after it
HELD_AFTER_LOCK = 48          # cycles recorded after lock is reported
STANDBY_CYCLES = 20
FAILED_AFTER = 16             # cycles recorded after the sequencer reports a failed calibration
STEP_CYCLES = 152             # cycles recorded after a step whose cycles 118 to 150 are judged
WAKE_PHASES = (0.0, 0.25, 0.5, 0.75)
GAIN_ERRORS = (0.17, -0.17)
RESIDUAL_DRIFT_S = (0.25e-12, -0.25e-12)   # a cycle, left by the oscillator-gain preset
FAILED_BIT = 1 << 3           # status: calibration failed
WARMING_HZ = 10e6             # about 24 C of warming in standby, at -0.42 MHz/C
BEYOND_UNITS = 4              # least distance of 3.2 GHz below code 0 of the kept band after the warming
DRIFT_HZ = 14e6               # drift in lock, downwards
DRIFT_RATE_HZ = 7e3           # a REF cycle, 0.7 MHz/us
BEYOND_LIMIT = FALLBACK_LIMIT + COLD_LIMIT   # a relock's time-out, a gain step that fails and a cold lock


class Unknown(Exception):
    pass


def value(handle):
    try:
        return int(handle.value)
    except ValueError:
        raise Unknown(f"{handle._name} is {handle.value}") from None


# REF CYCLES AROUND THE PLANT

class Bench:
    """Drives pll_logic one REF edge at a time and steps the plant between edges.

    Between cycles the simulation stands 5 ns after a REF edge with the clock low: the
    outputs of that edge are read there, the plant gives the words of the conversion
    that edge started, and they are applied for the next edge."""

    def __init__(self, dut):
        self.dut = dut
        self.plant = None
        self.standby = 0
        self.label = ""
        self.rows = []
        self.marks = {}
        self.write = None
        self.start_count = None

    async def begin(self):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.standby.value = 0
        for name in ("d1", "c2", "p2", "t2", "reg_write", "reg_wdata"):
            getattr(dut, name).value = 0
        dut.reg_address.value = reg.STATUS
        await Timer(5, "ns")

    async def reset(self):
        """Reset, and with a start count, standby while the count is written, so the start takes it."""
        self.dut.rst_n.value = 0
        await Timer(5, "ns")
        self.dut.rst_n.value = 1
        await Timer(5, "ns")
        if self.start_count is not None:
            label, self.label, self.standby = self.label, "count", 1
            await self.write_register(reg.DIV_TRIM, self.start_count)
            self.label, self.standby = label, 0

    def mark(self, name):
        self.marks.setdefault(name, len(self.rows))

    async def cycle(self):
        dut = self.dut
        dut.clk.value = 1
        await Timer(5, "ns")
        dut.clk.value = 0
        outputs = {name: value(getattr(dut, name)) for name in OUTPUTS}
        status = value(dut.reg_rdata)
        words = self.plant.step(**{name: outputs[name] for name in OUTPUTS if name != "lock"})
        last = self.plant.last
        error = last["div_s"] - self.plant.period_s / 2
        self.rows.append({
            "cycle": len(self.rows), "label": self.label, "standby": self.standby, "coarse": outputs["coarse"],
            "units": last["units"], "lock": outputs["lock"], "dco_en": outputs["dco_en"],
            "tdc_en": outputs["tdc_en"], "force_hi": outputs["force_hi"], "force_lo": outputs["force_lo"],
            "div_hold": outputs["div_hold"], "div_trim": outputs["div_trim"], "status": status,
            "tin_ps": last["tin_s"] * 1e12, "error_ps": error * 1e12, "frequency_mhz": last["frequency_hz"] / 1e6})
        dut.d1.value, dut.c2.value, dut.p2.value, dut.t2.value = words
        dut.standby.value = self.standby
        if self.write is not None:
            address, data = self.write
            dut.reg_write.value, dut.reg_address.value, dut.reg_wdata.value = 1, address, data
            self.write = None
        else:
            dut.reg_write.value, dut.reg_address.value = 0, reg.STATUS
        await Timer(5, "ns")
        return self.rows[-1]

    async def read(self, address):
        """Combinational read between edges; the port returns to the status register."""
        self.dut.reg_address.value = address
        await Timer(1, "ps")
        data = value(self.dut.reg_rdata)
        self.dut.reg_address.value = reg.STATUS
        await Timer(1, "ps")
        return data

    async def write_register(self, address, data):
        """One write strobe on the next edge, then one more edge for it to take effect."""
        self.write = (address, data)
        await self.cycle()
        await self.cycle()

    async def run(self, limit, until=None, after=0):
        """Up to limit cycles; once until(row) holds, 'after' more."""
        for _ in range(limit):
            row = await self.cycle()
            if until is not None and until(row):
                for _ in range(after):
                    await self.cycle()
                return True
        return False


def locked(row):
    return row["lock"] == 1


def failed(row):
    return bool(row["status"] & FAILED_BIT)


async def note_aim(bench):
    """Set code in force, with the rings' frequencies, for the lock point the logic aims at.

    The kept set is committed at lock, so nothing is noted before lock is reported."""
    if not bench.rows or not bench.rows[-1]["lock"]:
        return
    set_code = await bench.read(reg.KEPT_SET_CODE)
    bench.marks.setdefault("set_codes", []).append(
        [len(bench.rows), set_code, bench.plant.converter.f_low, bench.plant.converter.f_high])


async def cold_lock(bench, limit=COLD_LIMIT, after=HELD_AFTER_LOCK):
    bench.label = "cold"
    await bench.reset()
    bench.mark("start")
    done = await bench.run(limit, locked, after)
    await note_aim(bench)
    return done


async def warm_lock(bench, context):
    """Carries on from the lock that the previous case left, or locks from reset."""
    if context.get("warm"):
        bench.plant = context["plant"]
        bench.mark("start")
        await note_aim(bench)
        return True
    bench.plant = new_plant(context["parameters"], 1)
    return await cold_lock(bench)


def nominal(plant):
    plant.oscillator.offset_hz, plant.oscillator.drift_hz, plant.oscillator.gain = 0.0, 0.0, 1.0
    plant.start_phase = 0.0


async def standby_and_wake(bench, before_wake=None, limit=RELOCK_LIMIT, after=HELD_AFTER_LOCK):
    """Standby, the plant set back to nominal and then changed by before_wake, and a wake."""
    bench.label = "standby"
    bench.standby = 1
    await bench.run(STANDBY_CYCLES)
    nominal(bench.plant)
    if before_wake is not None:
        before_wake()
    bench.label = "wake"
    bench.standby = 0
    index = sum(1 for key in bench.marks if key.startswith("wake_"))
    bench.marks[f"wake_{index}"] = len(bench.rows)
    done = await bench.run(limit, locked, after)
    await note_aim(bench)
    return done


async def until_release(bench, start, limit=COLD_LIMIT, count=1):
    """Runs until div_hold has fallen count times after cycle start; True if it did."""
    for _ in range(limit):
        rows = bench.rows[start:]
        if sum(1 for a, b in zip(rows, rows[1:]) if a["div_hold"] and not b["div_hold"]) >= count:
            return True
        await bench.cycle()
    return False


# CASES

def new_plant(parameters, seed, **changes):
    rng = np.random.default_rng(seed)
    plant = plant_model.build(parameters, rng, start_phase=changes.pop("start_phase", 0.0))
    for name, setting in changes.items():
        setattr(plant.oscillator, name, setting)
    return plant


def wide_bands(parameters, code, ratio=0.8):
    """Bands a coarse step of 'ratio' fine ranges apart, with 3.2 GHz at fine code 'code' of band 16."""
    step = ratio * plant_model.UNITS * parameters["fine_step_hz"]
    top = 3.2e9 + code * parameters["fine_step_hz"]
    return top + step * (16 - np.arange(plant_model.BANDS))


async def case_cold_lock(bench, corner, context):
    await cold_lock(bench)
    kept = await bench.read(reg.KEPT_CODES)
    bench.marks["kept_count"] = kept >> 17 & 31
    if corner == "tt":
        context["tt_count"] = kept >> 17 & 31
        context["cold_steps"] = cold_steps(bench.rows)


async def case_relock_wake_phase(bench, corner, context):
    if not await warm_lock(bench, context):
        raise RuntimeError("no cold lock to relock from")
    for phase in WAKE_PHASES:
        def shift(phase=phase):
            bench.plant.start_phase = phase
        await standby_and_wake(bench, shift)


async def case_wake_drifted(bench, corner, context):
    if not await warm_lock(bench, context):
        raise RuntimeError("no cold lock to relock from")
    for units in (1.0, -1.0):
        def drift(units=units):
            bench.plant.oscillator.offset_hz = units * bench.plant.oscillator.fine_step_hz
        await standby_and_wake(bench, drift)


async def case_gear_shift_relock(bench, corner, context):
    if not await warm_lock(bench, context):
        raise RuntimeError("no cold lock to relock from")
    for gain, drift_s in GEAR_CASES[corner]:
        def perturb(gain=gain, drift_s=drift_s):
            oscillator = bench.plant.oscillator
            oscillator.pivot_units, oscillator.gain = bench.rows[-1]["units"], 1 + gain
            oscillator.offset_hz = drift_s / bench.plant.period_s * 3.2e9
        bench.label = "standby"
        bench.standby = 1
        await bench.run(STANDBY_CYCLES)
        nominal(bench.plant)
        perturb()
        bench.label = "wake"
        bench.standby = 0
        index = sum(1 for key in bench.marks if key.startswith("wake_"))
        bench.marks[f"wake_{index}"] = start = len(bench.rows)
        if not await until_release(bench, start, RELOCK_LIMIT):
            raise RuntimeError("no divider release after the wake")
        bench.plant.shift_phase(200e-12)
        await bench.run(RELOCK_LIMIT, locked, HELD_AFTER_LOCK)
        await note_aim(bench)


async def case_shift_window(bench, corner, context):
    if not await warm_lock(bench, context):
        raise RuntimeError("no cold lock to relock from")
    for _ in range(4):
        await standby_and_wake(bench)


async def case_wake_far_off(bench, corner, context):
    if not await warm_lock(bench, context):
        raise RuntimeError("no cold lock to relock from")

    def far():
        bench.plant.oscillator.offset_hz = 20 * bench.plant.oscillator.fine_step_hz
    await standby_and_wake(bench, far, limit=FALLBACK_LIMIT)


async def case_ring_drift(bench, corner, context):
    if not await warm_lock(bench, context):
        raise RuntimeError("no cold lock")
    # The refresh in lock is a setting that the next wake applies
    await bench.write_register(reg.CONTROL, reg.RESET[reg.CONTROL] | reg.LOCK_REFRESH)
    if not await standby_and_wake(bench):
        raise RuntimeError("no relock with the refresh in lock")
    bench.plant.ring_drift = 4.5e-5
    bench.label = "drift"
    bench.mark("drift")
    await bench.run(400)
    await note_aim(bench)


async def case_freeze_at_band_step(bench, corner, context):
    if not await warm_lock(bench, context):
        raise RuntimeError("no cold lock")
    await bench.run(16)
    bench.marks["band"] = band = bench.rows[-1]["coarse"]
    oscillator = bench.plant.oscillator
    units = np.mean([row["units"] for row in bench.rows[-16:]])
    # Ramp until the band needs one unit more than the fine bank holds, then hold there
    ramp = (plant_model.UNITS + 1 - units) * oscillator.fine_step_hz * oscillator.gain
    oscillator.drift_hz = 20e3
    bench.label = "drift"
    bench.mark("drift")
    stepped = False
    for _ in range(2 * COLD_LIMIT):
        row = await bench.cycle()
        if oscillator.drift_hz and oscillator.offset_hz - bench.marks.get("offset_hz", oscillator.offset_hz) >= ramp:
            oscillator.drift_hz = 0.0
        bench.marks.setdefault("offset_hz", oscillator.offset_hz - oscillator.drift_hz)
        if row["coarse"] != band:
            stepped = True
            break
    oscillator.drift_hz = 0.0
    bench.mark("stepped")
    if stepped:
        await bench.run(200)


async def case_loss_of_lock(bench, corner, context):
    if not await warm_lock(bench, context):
        raise RuntimeError("no cold lock")
    bench.plant.oscillator.offset_hz += 15e6
    bench.label = "step"
    bench.mark("step")
    if await bench.run(RELOCK_LIMIT, lambda row: not row["lock"]):
        bench.mark("lost")
        bench.label = "recovery"
        await bench.run(FALLBACK_LIMIT, locked, HELD_AFTER_LOCK)
    await note_aim(bench)
    bench.marks["flags"] = await bench.read(reg.FLAGS)


async def case_wake_beyond_band(bench, corner, context):
    if not await cold_lock(bench):
        raise RuntimeError("no cold lock")
    oscillator = bench.plant.oscillator
    bench.marks["band_before"] = band = bench.rows[-1]["coarse"]

    # 10 MHz lower, or further where the kept band would still reach 3.2 GHz
    def warm():
        shift = max(WARMING_HZ, (oscillator.zero_error_code(band) + BEYOND_UNITS) * oscillator.fine_step_hz)
        oscillator.offset_hz = -shift
        bench.marks["shift_hz"] = shift
    await standby_and_wake(bench, warm, limit=BEYOND_LIMIT)
    bench.marks["moved"] = bench.marks["wake_0"]
    bench.marks["reach_units"] = oscillator.zero_error_code(bench.rows[-1]["coarse"])


async def case_drift_beyond_band(bench, corner, context):
    if not await cold_lock(bench):
        raise RuntimeError("no cold lock")
    oscillator = bench.plant.oscillator
    bench.marks["band_before"] = bench.rows[-1]["coarse"]
    bench.label = "drift"
    bench.mark("moved")
    oscillator.drift_hz = -DRIFT_RATE_HZ
    await bench.run(round(DRIFT_HZ / DRIFT_RATE_HZ))
    oscillator.drift_hz = 0.0
    bench.label = "recovery"
    bench.mark("drift_end")
    # A lock held through the ramp still carries the tracking gear's ramp error, about 50 ps at ss,
    # which takes about 3 us to settle
    await bench.run(2 * RELOCK_LIMIT)
    await bench.run(BEYOND_LIMIT, locked, HELD_AFTER_LOCK)
    await note_aim(bench)
    bench.marks["reach_units"] = oscillator.zero_error_code(bench.rows[-1]["coarse"])


REFUSED_WRITES = (
    ("preset_band above its field", reg.PRESET_BAND, 1 << 5),
    ("div_trim above its field", reg.DIV_TRIM, 32),
    ("control above its field", reg.CONTROL, 1 << 5),
    ("coefficient term with no enable", reg.PRESET_KP_ACQUIRE, 0b000011),
    ("alpha above its field", reg.ALPHA_ACQUIRE, 1 << 16),
    ("status is read-only", reg.STATUS, 1),
    ("kept codes are read-only", reg.KEPT_CODES, 1),
    ("kept gain is read-only", reg.KEPT_GAIN, 1),
    ("unmapped address", 0x1F, 1),
    ("flags above their field", reg.FLAGS, 1 << 7),
)
READABLE = tuple(range(32))


async def case_register_refusals(bench, corner, context):
    if not await warm_lock(bench, context):
        raise RuntimeError("no cold lock")
    results = []
    for name, address, data in REFUSED_WRITES:
        await bench.write_register(reg.FLAGS, reg.REFUSED)
        before = [await bench.read(index) for index in READABLE]
        outputs = (bench.rows[-1]["coarse"], bench.rows[-1]["lock"])
        await bench.write_register(address, data)
        after = [await bench.read(index) for index in READABLE]
        changed = [index for index in READABLE if index not in (reg.FLAGS, reg.STATUS, reg.KEPT_CODES)
                   and before[index] != after[index]]
        results.append({"write": name, "flagged": bool(after[reg.FLAGS] & reg.REFUSED), "changed": changed,
                        "outputs_kept": outputs == (bench.rows[-1]["coarse"], bench.rows[-1]["lock"])})

    # A write of the start count after lock must leave the learned count alone
    kept = await bench.read(reg.KEPT_CODES)
    await bench.write_register(reg.DIV_TRIM, ((kept >> 17) + 7) & 31)
    await bench.run(4)
    results.append({"write": "div_trim after lock", "flagged": True, "changed": [],
                    "outputs_kept": (await bench.read(reg.KEPT_CODES)) >> 17 == kept >> 17})
    await bench.write_register(reg.DIV_TRIM, reg.RESET[reg.DIV_TRIM] if bench.start_count is None else bench.start_count)
    bench.marks["writes"] = results


async def case_rings_stuck(bench, corner, context):
    # Rings that do not switch band, and rings whose high band is the slower
    for index, ratio in enumerate((1.0, 0.9)):
        bench.plant = new_plant(context["parameters"], 5 + index)
        bench.plant.converter.f_high = ratio * bench.plant.converter.f_low
        bench.label = "cold"
        await bench.reset()
        bench.mark(f"start_{index}")
        await bench.run(COLD_LIMIT, failed, FAILED_AFTER)
        bench.marks[f"flags_{index}"] = await bench.read(reg.FLAGS)
        await bench.write_register(reg.FLAGS, (1 << reg.FLAG_BITS) - 1)


async def case_outside_bands(bench, corner, context):
    for index, offset_hz in enumerate((-250e6, 250e6)):
        bench.plant = new_plant(context["parameters"], 10 + index, offset_hz=offset_hz)
        bench.label = "cold"
        await bench.reset()
        bench.mark(f"start_{index}")
        await bench.run(COLD_LIMIT, failed, FAILED_AFTER)
        bench.marks[f"flags_{index}"] = await bench.read(reg.FLAGS)
        await bench.write_register(reg.FLAGS, (1 << reg.FLAG_BITS) - 1)


async def step_at_second_release(bench, step_s, gain=None, drift_s=None, cycles=None):
    """Cold lock with a phase step where the realignment's second release has put DIV."""
    bench.label = "cold"
    await bench.reset()
    # Releases for the search, the realignment and its second, corrected release
    if not await until_release(bench, len(bench.rows), COLD_LIMIT, 3):
        raise RuntimeError("no second realignment release in the cold lock")
    bench.plant.shift_phase(step_s)
    if gain is not None:
        oscillator = bench.plant.oscillator
        oscillator.pivot_units, oscillator.gain = bench.rows[-1]["units"], 1 + gain
        oscillator.offset_hz += drift_s / bench.plant.period_s * 3.2e9
    bench.label = "step"
    index = sum(1 for key in bench.marks if key.startswith("step_"))
    bench.marks[f"step_{index}"] = len(bench.rows)
    if cycles is None:
        await bench.run(COLD_LIMIT, locked, HELD_AFTER_LOCK)
    else:
        await bench.run(cycles)
    await note_aim(bench)


async def case_band_stays(bench, corner, context):
    for index, code in enumerate((51, 13)):
        bench.plant = new_plant(context["parameters"], 20 + index, bands_hz=wide_bands(context["parameters"], code))
        await step_at_second_release(bench, 300e-12)


async def case_gear_shift_cold(bench, corner, context):
    for index, (gain, drift_s) in enumerate(GEAR_CASES[corner]):
        bench.plant = new_plant(context["parameters"], 40 + index)
        await step_at_second_release(bench, 300e-12, gain, drift_s, STEP_CYCLES)


async def case_search_end(bench, corner, context):
    parameters = context["parameters"]
    residual_codes = 5.3e6 / parameters["fine_step_hz"]
    for index, (sign, tin_s) in enumerate(((1, 0.1e-9), (-1, 9.9e-9))):
        bench.plant = new_plant(parameters, 30 + index, bands_hz=wide_bands(parameters, 32 + sign * residual_codes))
        bench.label = "cold"
        await bench.reset()
        bench.mark(f"start_{index}")
        # The search has ended when the gain measurement first sets 16 fine units
        ended = await bench.run(COLD_LIMIT, lambda row: row["units"] == 16 and row["dco_en"] and not row["div_hold"])
        if not ended:
            raise RuntimeError("the cold lock never set the fine code to 16 after the search")
        bench.plant.shift_phase(tin_s - bench.rows[-1]["tin_ps"] * 1e-12)
        bench.mark(f"search_end_{index}")
        await bench.run(COLD_LIMIT, locked, HELD_AFTER_LOCK)
        await note_aim(bench)


async def case_search_midway(bench, corner, context):
    oscillator = bench.plant.oscillator
    codes = np.array([oscillator.zero_error_code(band) for band in range(plant_model.BANDS)])
    band = int(np.argmin(np.abs(codes - 32)))
    below = band if codes[band] > 32 else band - 1
    # 3.2 GHz at fine code 32 midway between bands 'below' and 'below + 1'
    middle = (oscillator.frequency(below, 32) + oscillator.frequency(below + 1, 32)) / 2
    oscillator.offset_hz = 3.2e9 - middle
    bench.marks["bands"] = [below, below + 1]
    await cold_lock(bench)


async def case_standby_each_step(bench, corner, context):
    steps = context.get("cold_steps")
    if not steps:
        raise RuntimeError("the cold lock gave no step cycles to stop at")
    for index, (name, cycle) in enumerate(steps.items()):
        bench.plant = new_plant(context["parameters"], 60 + index)
        bench.label = "cold"
        await bench.reset()
        bench.mark(f"start_{index}")
        await bench.run(cycle)
        bench.label = "standby"
        bench.standby = 1
        await bench.run(STANDBY_CYCLES)
        bench.standby = 0
        bench.label = "wake"
        bench.marks[f"wake_{index}"] = len(bench.rows)
        await bench.run(COLD_LIMIT, locked, HELD_AFTER_LOCK)
        await note_aim(bench)
    bench.marks["steps"] = list(steps)


# Gain error and residual drift of the gear-shift runs; both signs of each at tt, the two diagonals elsewhere
GEAR_CASES = {"tt": [(g, d) for g in GAIN_ERRORS for d in RESIDUAL_DRIFT_S],
              "ss": list(zip(GAIN_ERRORS, RESIDUAL_DRIFT_S)), "ff": list(zip(GAIN_ERRORS, RESIDUAL_DRIFT_S))}

# In this order, so that each case that needs a lock can take the one the case before left
CASES = {
    "cold_lock": case_cold_lock,
    "relock_wake_phase": case_relock_wake_phase,
    "wake_drifted": case_wake_drifted,
    "gear_shift_relock": case_gear_shift_relock,
    "shift_window": case_shift_window,
    "register_refusals": case_register_refusals,
    "wake_far_off": case_wake_far_off,
    "ring_drift": case_ring_drift,
    "rings_stuck": case_rings_stuck,
    "outside_bands": case_outside_bands,
    "band_stays": case_band_stays,
    "search_end": case_search_end,
    "gear_shift_cold": case_gear_shift_cold,
    "search_midway": case_search_midway,
    "freeze_at_band_step": case_freeze_at_band_step,
    "loss_of_lock": case_loss_of_lock,
    "standby_each_step": case_standby_each_step,
    "wake_beyond_band": case_wake_beyond_band,
    "drift_beyond_band": case_drift_beyond_band,
}
TT_ONLY = ("register_refusals", "standby_each_step", "outside_bands", "loss_of_lock")


def cold_steps(rows):
    """A cycle inside each step of a recorded cold lock, found from the outputs alone."""
    def first(test, start=0):
        return next((index for index in range(start, len(rows)) if test(rows[index])), None)

    low = first(lambda row: row["force_lo"])
    high = first(lambda row: row["force_hi"])
    lock = first(lambda row: row["lock"])
    holds = [index for index in range(1, len(rows)) if rows[index]["div_hold"] and not rows[index - 1]["div_hold"]]
    if None in (low, high, lock) or len(holds) < 2:
        return {}
    search = first(lambda row: not row["force_hi"], high)
    return {"normalise_low": low + 4, "normalise_high": high + 4, "band_search": search + 40,
            "oscillator_gain": holds[-2] - 40, "realignment": holds[-1] + 1,
            "acquisition": holds[-1] + 20, "locked": lock + 10}


# RECORD

def write_trace(folder, corner, name, bench, error):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{corner}_{name}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in bench.rows:
            writer.writerow({key: (f"{row[key]:.3f}" if isinstance(row[key], float) else row[key]) for key in COLUMNS})
    (folder / f"{corner}_{name}.json").write_text(json.dumps({"marks": bench.marks, "error": error}, default=float))


@cocotb.test()
async def logic_cases(dut):
    folder = Path(os.environ["LOGIC_TRACES"])
    corners = os.environ.get("LOGIC_CORNERS", "tt ss ff").split()
    wanted = os.environ.get("LOGIC_CASES", " ".join(CASES)).split()
    context = {}
    await Bench(dut).begin()
    for corner in corners:
        context.update(parameters=plant_model.read_case(Path(os.environ["LOGIC_CASE_FOLDER"]) / f"logic_{corner}.json"),
                       warm=False)
        for name in CASES:
            if name not in wanted or (corner != "tt" and name in TT_ONLY):
                continue
            bench = Bench(dut)
            bench.plant = new_plant(context["parameters"], 1)
            # Every start away from tt begins from the count learned at tt
            bench.start_count = context.get("tt_count") if corner != "tt" else None
            error = None
            try:
                await CASES[name](bench, corner, context)
            except Exception as failure:
                error = f"{type(failure).__name__}: {failure}"
                traceback.print_exc()
            write_trace(folder, corner, name, bench, error)
            context.update(warm=error is None and bool(bench.rows) and bench.rows[-1]["lock"] == 1, plant=bench.plant)
