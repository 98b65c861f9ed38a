import json
from pathlib import Path

import numpy as np

from model import dcf

ROOT = Path(__file__).resolve().parent.parent
STATES = dcf.STATES
DIVIDE = 32
PERIOD_S = 10e-9
BANDS = 32
UNITS = 64


# CONVERTER WORDS

def ring_register(index):
    """Nine-phase register p2[8:0] that dcf.ring_phase decodes as index 0..17."""
    index = int(index) % STATES
    if index <= 9:
        word = (1 << index) - 1
    else:
        word = 0x1FF & ~((1 << (index - 9)) - 1)
    return word ^ dcf.ODD_NODES


def stage2_words(states):
    """Counter c2 and register p2 after the ring has advanced by 'states' (1/18 periods).

    The counter steps on the rising edge of node 0, between index 0 and 1."""
    states = int(states)
    count = (states + STATES - 1) // STATES
    return count % 8, ring_register(states % STATES)


class Converter:
    """Switched ring and gated switched ring of the 1-1 MASH converter.

    Phases are in ring periods. Ring 1 runs without a break. Ring 2 runs only
    inside the QE window and holds its phase in between."""

    def __init__(self, f_low, f_high, phase1=0.3125, phase2=0.5):
        if not 0 < f_low < f_high:
            raise ValueError("need 0 < fL < fH")
        self.f_low = float(f_low)
        self.f_high = float(f_high)
        self.phase1 = float(phase1)
        self.phase2 = float(phase2)

    def advance(self, start_s, stop_s, tin_s):
        """Ring phase gained from start_s to stop_s after REF, with TIN high until tin_s."""
        high = max(0.0, min(stop_s, tin_s) - start_s)
        return self.f_high * high + self.f_low * (stop_s - start_s - high)

    def time_to_advance(self, phase, tin_s):
        """Time after REF at which a ring gains 'phase' periods."""
        if phase <= self.f_high * tin_s:
            return phase / self.f_high
        return tin_s + (phase - self.f_high * tin_s) / self.f_low

    def convert(self, tin_s):
        """Words d1, c2, p2 and t2 of the conversion started by this REF edge."""
        first_edge = np.floor(self.phase1) + 1
        d1 = int(first_edge) % dcf.STAGE1_MODULUS

        # QE window ends on the second phase-0 edge after REF
        window_s = self.time_to_advance(first_edge + 1 - self.phase1, tin_s)
        self.phase2 = (self.phase2 + self.advance(0.0, window_s, tin_s)) % 8
        c2, p2 = stage2_words(np.floor(STATES * self.phase2))
        return d1, c2, p2, (c2 ^ p2) & 1

    def run(self, tin_s, period_s):
        # Wrapping at the counter moduli keeps the words and the precision of long runs
        self.phase1 = (self.phase1 + self.advance(0.0, period_s, tin_s)) % dcf.STAGE1_MODULUS


def convert_error(word_error, cycles, rng):
    """Per-cycle converter error: white error referred to TIN and ring-2 phase steps.

    word_error holds white_s (rms, s), first_order_states (rms of a white ring-2
    phase step, in 1/18 ring periods, which the words see first-order shaped) and
    slip_rate (share of cycles whose ring 2 slips one state either way)."""
    word_error = dict(word_error or {})
    unknown = set(word_error) - {"white_s", "first_order_states", "slip_rate"}
    if unknown:
        raise ValueError(f"unknown converter error terms {sorted(unknown)}")
    white = float(word_error.get("white_s", 0.0))
    first_order = float(word_error.get("first_order_states", 0.0))
    slip_rate = float(word_error.get("slip_rate", 0.0))
    if not np.all(np.isfinite([white, first_order, slip_rate])):
        raise ValueError("converter error terms must be finite")
    if min(white, first_order, slip_rate) < 0 or slip_rate > 1:
        raise ValueError("converter error terms must be positive, and a slip rate at most 1")
    if (white or first_order or slip_rate) and rng is None:
        raise ValueError("a converter error needs a seeded generator")
    error = {"white_s": np.zeros(cycles), "stage2": np.zeros(cycles)}
    if white:
        error["white_s"] = rng.normal(0.0, white, cycles)
    if first_order:
        error["stage2"] += rng.normal(0.0, first_order / STATES, cycles)
    if slip_rate:
        slips = rng.random(cycles) < slip_rate
        error["stage2"] += np.where(slips, rng.choice([-1.0, 1.0], cycles), 0.0) / STATES
    return error


def forced_counts(f_low, f_high, period_s=PERIOD_S):
    """Mean DOUT with TIN forced low (NL) and forced high (NH), in codes."""
    return STATES * f_low * period_s, STATES * f_high * period_s


# OSCILLATOR

def band_frequencies(fmax_hz, fmin_hz, step_ratio, bands=BANDS, units=UNITS):
    """Frequency of each band with no fine unit on, from the range and the coarse step ratio.

    The tank's 1/f^2 is taken as linear in the switched capacitance: band 0 with no
    unit on gives fmax, the last band with every unit on gives fmin, and one coarse
    step is step_ratio of the fine range."""
    if not 0 < fmin_hz < fmax_hz or not step_ratio > 0:
        raise ValueError("need 0 < fmin < fmax and a positive step ratio")
    base = fmax_hz ** -2
    unit = (fmin_hz ** -2 - base) / ((bands - 1) * step_ratio * units + units)
    coarse = step_ratio * units * unit
    return (base + coarse * np.arange(bands)) ** -0.5


class Oscillator:
    """Bands, fine units of equal step, a frequency offset and its drift per REF cycle.

    gain scales the fine step about pivot_units, leaving the frequency at the pivot."""

    def __init__(self, bands_hz, fine_step_hz, start_delay_s, offset_hz=0.0, drift_hz=0.0):
        bands_hz = np.asarray(bands_hz, dtype=float)
        if bands_hz.shape != (BANDS,) or not np.all(np.diff(bands_hz) < 0):
            raise ValueError("need 32 band frequencies, falling with the band")
        if not fine_step_hz > 0 or start_delay_s < 0:
            raise ValueError("need a positive fine step and a start-up delay of zero or more")
        self.bands_hz = bands_hz
        self.fine_step_hz = float(fine_step_hz)
        self.start_delay_s = float(start_delay_s)
        self.offset_hz = float(offset_hz)
        self.drift_hz = float(drift_hz)
        self.gain = 1.0
        self.pivot_units = 0.0

    def frequency(self, coarse, units):
        units = self.pivot_units + self.gain * (units - self.pivot_units)
        return self.bands_hz[coarse] - self.fine_step_hz * units + self.offset_hz

    def zero_error_code(self, coarse, target_hz=DIVIDE / PERIOD_S):
        """Fine units at which the band runs at target_hz."""
        return self.pivot_units + (self.frequency(coarse, self.pivot_units) - target_hz) / (self.fine_step_hz * self.gain)


# DIVIDER

class Divider:
    """div32 with hold and a preset count.

    The release is retimed to the next DCO rising edge, and the first DIV edge comes
    (32 - count) DCO cycles after that edge. Phases are counted in DCO cycles, a
    rising edge at each whole number."""

    def __init__(self, release_delay_s, output_delay_s):
        self.release_delay_s = float(release_delay_s)
        self.output_delay_s = float(output_delay_s)
        self.count = 0
        self.next_edge = None

    def hold(self, count):
        if not 0 <= count < DIVIDE:
            raise ValueError("preset count out of range")
        self.count = int(count)
        self.next_edge = None

    def release(self, phase):
        """Start dividing; phase is the DCO's at the moment the release reaches the divider."""
        self.next_edge = np.floor(phase) + 1 + DIVIDE - self.count

    def edges(self, phase_from, phase_to):
        """DCO phases of the DIV edges launched in [phase_from, phase_to), and the next one kept."""
        found = []
        while self.next_edge is not None and self.next_edge < phase_to:
            if self.next_edge >= phase_from:
                found.append(self.next_edge)
            self.next_edge += DIVIDE
        return found


# PLANT

class Plant:
    """Converter, oscillator and divider around the logic, one step per REF cycle.

    Each step takes the logic's outputs in force during the cycle (those after its REF
    edge) and gives the converter words of the conversion started by that edge. TIN is
    set by REF and cleared by the first DIV edge after it, so it wraps when DIV moves
    across a REF edge, and stays high through a cycle without a DIV edge."""

    def __init__(self, converter, oscillator, divider, word_error=None, rng=None, ring_drift=0.0,
                 period_s=PERIOD_S, start_phase=0.0):
        self.converter = converter
        self.oscillator = oscillator
        self.divider = divider
        self.word_error = dict(word_error or {})
        self.rng = rng
        convert_error(self.word_error, 1, rng)
        self.ring_drift = float(ring_drift)
        self.period_s = float(period_s)
        self.start_phase = float(start_phase)
        self.cycle = 0
        self.phase = self.start_phase
        self.running = False
        self.start_s = None
        self.held = True
        self.div_edges = []
        self.last = {}

    def now(self):
        return self.cycle * self.period_s

    def shift_phase(self, seconds):
        """Move the oscillator's phase so that every later DIV edge comes 'seconds' later."""
        frequency = self.last.get("frequency_hz") or DIVIDE / self.period_s
        self.phase -= frequency * seconds

    def _error(self):
        return {name: values[0] for name, values in convert_error(self.word_error, 1, self.rng).items()}

    def step(self, coarse, fine, dco_en, tdc_en, force_hi, force_lo, div_hold, div_trim):
        if force_hi and force_lo:
            raise ValueError("force_hi and force_lo both high")
        ref = self.now()
        units = bin(int(fine)).count("1")
        frequency = self.oscillator.frequency(int(coarse), units)

        # Oscillator start and stop
        if dco_en and not self.running:
            self.running = True
            self.start_s = ref + self.oscillator.start_delay_s
        if not dco_en:
            self.running = False
            self.start_s = None
            self.phase = self.start_phase

        # Divider held while div_hold is high or the oscillator is off
        hold = bool(div_hold) or not self.running
        if hold:
            self.divider.hold(int(div_trim))
            self.div_edges = []
        elif self.held:
            self.divider.release(self._phase_at(ref + self.divider.release_delay_s, frequency))
        self.held = hold

        # DCO phase over the cycle and the DIV edges it launches
        start = self._phase_at(ref, frequency)
        stop = self._phase_at(ref + self.period_s, frequency)
        for edge in self.divider.edges(start, stop):
            self.div_edges.append(self._time_at(edge, frequency) + self.divider.output_delay_s)
        self.div_edges = [time for time in self.div_edges if time >= ref]
        self.phase = stop

        # TIN and the conversion started by this REF edge
        first = min(self.div_edges, default=None)
        tin = self.period_s if first is None else min(first - ref, self.period_s)
        if force_hi:
            tin = self.period_s
        elif force_lo:
            tin = 0.0
        words = (0, 0, 0, 0)
        if tdc_en:
            error = self._error()
            seen = min(max(tin + error["white_s"], 0.0), self.period_s)
            self.converter.phase2 = (self.converter.phase2 + error["stage2"]) % 8
            words = self.converter.convert(seen)
            self.converter.run(seen, self.period_s)
        else:
            # Rings stopped and their counters cleared
            self.converter.phase1 %= 1
            self.converter.phase2 %= 1
        self.converter.f_low *= 1 + self.ring_drift
        self.converter.f_high *= 1 + self.ring_drift
        self.oscillator.offset_hz += self.oscillator.drift_hz

        self.last = {"cycle": self.cycle, "frequency_hz": frequency if self.running else 0.0, "units": units,
                     "tin_s": tin, "div_s": np.nan if first is None or first >= ref + self.period_s else first - ref,
                     "d1": words[0], "c2": words[1], "p2": words[2], "t2": words[3]}
        self.cycle += 1
        return words

    def _phase_at(self, time_s, frequency):
        """Oscillator phase at time_s within the current cycle (held before its start)."""
        if not self.running or time_s <= self.start_s:
            return self.phase
        begin = max(self.now(), self.start_s)
        return self.phase + frequency * (time_s - begin)

    def _time_at(self, phase, frequency):
        begin = max(self.now(), self.start_s)
        return begin + (phase - self.phase) / frequency


# PARAMETER SETS

def read_case(path):
    """Plant parameters of one corner, in SI units, from its case file."""
    path = Path(path)
    case = json.loads(path.read_text())
    try:
        converter, oscillator, divider = case["converter"], case["oscillator"], case["divider"]
        word_error = json.loads((ROOT / case["word_error"]["record"]).read_text())
        parameters = {
            "corner": str(case["corner"]),
            "f_low_hz": float(converter["fl_ghz"]) * 1e9,
            "f_high_hz": float(converter["fh_ghz"]) * 1e9,
            "bands_hz": band_frequencies(float(oscillator["fmax_ghz"]) * 1e9, float(oscillator["fmin_ghz"]) * 1e9,
                                         float(oscillator["coarse_step_ratio"])),
            "fine_step_hz": float(oscillator["fine_step_khz"]) * 1e3,
            "start_delay_s": float(oscillator["wake_ns"]) * 1e-9,
            "release_delay_s": float(divider["release_ns"]) * 1e-9,
            "output_delay_s": float(divider["output_ps"]) * 1e-12,
            "word_error": word_error_terms(word_error),
        }
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path}: incomplete plant parameters ({error})") from None
    values = [value for value in parameters.values() if isinstance(value, float)]
    if not all(np.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"{path}: every plant parameter must be positive")
    return parameters


def word_error_terms(case):
    """Converter error terms from a word-error record of the converter bench."""
    terms = {"white_s": float(case["white_error_ps"]) * 1e-12}
    if case.get("first_order_lsb") is not None:
        terms["first_order_states"] = float(case["first_order_lsb"]) / np.sqrt(2)
    if case.get("slips"):
        if not case.get("samples"):
            raise ValueError("a slip count needs the number of samples it was counted over")
        terms["slip_rate"] = float(case["slips"]) / float(case["samples"])
    return terms


def build(parameters, rng, start_phase=0.0, ring_phases=(0.3125, 0.5), word_error=True):
    """Plant of one parameter set, its converter error drawn from rng."""
    return Plant(Converter(parameters["f_low_hz"], parameters["f_high_hz"], *ring_phases),
                 Oscillator(parameters["bands_hz"], parameters["fine_step_hz"], parameters["start_delay_s"]),
                 Divider(parameters["release_delay_s"], parameters["output_delay_s"]),
                 parameters["word_error"] if word_error else None, rng, start_phase=start_phase)
