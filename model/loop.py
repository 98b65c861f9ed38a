import numpy as np
from scipy import optimize

from model import dcf, measure
from model import coefficients as coefficient_terms
from model import registers
from model.datapath import RESET_RELEASE
from model.pll import Pll
from model.sequencer import LISTEN_PLAIN as WAKE_LISTEN, RUN_PLAIN
from model.plant import (DIVIDE, STATES, Converter, convert_error, ring_register, stage2_words,  # noqa: F401
                         word_error_terms)


# PHASE-DOMAIN LOOP

def set_code16(f_low, f_high, period_s):
    """Set code 9(NL + NH) in 1/16 converter codes, for the 5 ns lock point."""
    return int(round(16 * 9 * (f_low + f_high) * period_s))


def lock_point(set16, f_low, f_high, period_s):
    """TIN length at which DOUT equals the set code."""
    return (set16 / (16 * STATES) - f_low * period_s) / (f_high - f_low)


def wake_registers(logic):
    """Register reset values that wake the logic straight from its preset set, as the loop bench does.

    logic holds preset_coarse, preset_fine (6.6), set_code (1/16 codes), the coefficient fields
    kp_acquire, ki_acquire, kp_track and ki_track, and optionally use_poles, hold and the divider's count."""
    control = registers.PRESET_START
    if logic.get("use_poles"):
        control |= registers.USE_POLES
    if logic.get("hold"):
        control |= registers.HOLD
    return {
        registers.CONTROL: control,
        registers.PRESET_BAND: int(logic["preset_coarse"]),
        registers.PRESET_FINE: int(logic["preset_fine"]),
        registers.PRESET_SET_CODE: int(logic["set_code"]),
        registers.PRESET_KP_ACQUIRE: int(logic["kp_acquire"]),
        registers.PRESET_KI_ACQUIRE: int(logic["ki_acquire"]),
        registers.PRESET_KP_TRACK: int(logic["kp_track"]),
        registers.PRESET_KI_TRACK: int(logic["ki_track"]),
        registers.DIV_TRIM: int(logic.get("count", 0)),
    }


def woken_logic(logic):
    """The logic's mirror out of reset, in standby with the bias settled, as the loop bench starts it."""
    return Pll(wake_registers(logic), bias_wait=0)


def simulate(f_low, f_high, f_preset, fine_step_hz, logic, initial_error_s, cycles, period_s=10e-9, bands_hz=None,
             ring_phases=(0.3125, 0.5), word_error=None, rng=None, replay=None):
    """Phase-domain run of the closed loop around the logic's mirror, one step per REF cycle.

    logic holds the settings that wake_registers() takes. The DCO runs at bands_hz[coarse]
    at the preset fine code (f_preset in the preset band, and 0.52 of the fine range lower a
    band up when bands_hz is not given) and falls by fine_step_hz for each fine unit on.
    The logic leaves reset and is woken from standby as on the loop bench, and is clocked
    with no words up to cycle 0, the first conversion that it listens to (REF edge WAKE_LISTEN after the wake).
    word_error holds the converter's own error (see convert_error), drawn from rng. replay
    holds recorded words d1, c2, p2 and t2 (four arrays of cycles values, those that cycle
    n's conversion gave), which the logic then reads in place of the model's converter.
    Returns arrays per REF cycle n: 'error_s' (DIV(n) - REF(n) - lock point), 'tin_s',
    'frequency_hz', the converter words and 'dout' of the conversion started by REF(n),
    and the logic's codes in force during cycle n."""
    if cycles < 8:
        raise ValueError("run at least 8 cycles")
    preset_coarse, preset_fine6, set16 = logic["preset_coarse"], logic["preset_fine"], logic["set_code"]
    if bands_hz is None:
        bands_hz = f_preset - 0.52 * 64 * fine_step_hz * (np.arange(32) - preset_coarse)
    bands_hz = np.asarray(bands_hz, dtype=float)
    if bands_hz.shape != (32,) or bands_hz[preset_coarse] != f_preset:
        raise ValueError("need 32 band frequencies with f_preset in the preset band")
    target = lock_point(set16, f_low, f_high, period_s)
    if not 0 < target < period_s:
        raise ValueError("set code puts the lock point outside the reference period")
    converter = Converter(f_low, f_high, *ring_phases)
    mirror = woken_logic(logic)
    for _ in range(RESET_RELEASE + WAKE_LISTEN + 1):
        codes = mirror.step()
    preset_units = preset_fine6 / 64
    error = convert_error(word_error, cycles, rng)
    if replay is not None and (len(replay) != 4 or any(np.size(words) != cycles for words in replay)):
        raise ValueError(f"replay needs four word arrays of {cycles} cycles")

    def dco_frequency(coarse, units):
        return bands_hz[coarse] - fine_step_hz * (units - preset_units)

    # DCO phase in cycles at each REF edge; DIV(n) rises where it reaches 32 n
    dco_phase = np.empty(cycles + 1)
    dco_phase[0] = -f_preset * (target + initial_error_s)
    record = {name: np.zeros(cycles, dtype=np.int64)
              for name in ("coarse", "fine_count", "lock", "tracking", "d1", "c2", "p2", "t2")}
    record.update(frequency_hz=np.empty(cycles), tin_s=np.empty(cycles))
    words = None
    for n in range(cycles):
        if words is not None:
            codes = mirror.step(d1=words[0], c2=words[1], p2=words[2], t2=words[3])
        units = bin(codes["fine"]).count("1")
        record["coarse"][n], record["fine_count"][n], record["lock"][n] = codes["coarse"], units, codes["lock"]
        record["tracking"][n] = mirror.seq["tracking"]
        frequency = dco_frequency(codes["coarse"], units)

        # TIN is set by REF and reset by DIV; the pulse saturates outside the cycle.
        # The converter's own error moves the TIN that its rings see.
        tin = min(max((DIVIDE * n - dco_phase[n]) / frequency, 0.0), period_s)
        seen = min(max(tin + error["white_s"][n], 0.0), period_s)
        converter.phase2 = (converter.phase2 + error["stage2"][n]) % 8
        words = converter.convert(seen)
        converter.run(seen, period_s)
        if replay is not None:
            words = tuple(int(replay[k][n]) for k in range(4))
        dco_phase[n + 1] = dco_phase[n] + frequency * period_s
        record["frequency_hz"][n], record["tin_s"][n] = frequency, tin
        record["d1"][n], record["c2"][n], record["p2"][n], record["t2"][n] = words

    edges = np.arange(cycles + 1) * period_s
    div = np.interp(DIVIDE * np.arange(cycles), dco_phase, edges, left=np.nan, right=np.nan)
    record["error_s"] = div - edges[:-1] - target
    samples = (record[name] for name in ("d1", "c2", "p2", "t2"))
    record["dout"] = np.concatenate([[np.nan, np.nan], dcf.dout(*samples)])
    record["lock_point_s"] = target
    return record


# START FROM HELD RUNS

def held_start(fewer, more, target_hz, aim_s, initial_error_s, period_s, step_cycle_delays):
    """Preset, its frequency and the REF step of a loop run, from two held-code runs.

    fewer and more are (6.6 fine code, DCO frequency) of runs with fewer and more fine
    units on. The preset is the code that puts the DCO at target_hz on the line through
    both runs. step_cycle_delays holds each run's DIV - REF in the cycle where REF steps;
    interpolated to the preset, it gives the step that puts DIV initial_error_s after
    aim_s, wrapped into -0.4 to 0.6 of a period. The divider's release is retimed by
    the DCO, so delays that differ by over half a DCO period had a DCO edge between
    them, and the farther run's delay is moved by whole DCO periods to the nearer one."""
    (code_fewer, f_fewer), (code_more, f_more) = fewer, more
    if not code_more > code_fewer:
        raise ValueError("the second run must hold more fine units")
    values = np.array([f_fewer, f_more, *step_cycle_delays, aim_s, initial_error_s, period_s], dtype=float)
    if len(step_cycle_delays) != 2 or not np.all(np.isfinite(values)):
        raise ValueError("need finite frequencies, two delays, an aim, an error and a period")
    step_hz = (f_fewer - f_more) / ((code_more - code_fewer) / 64)
    if not step_hz > 0:
        raise ValueError("the oscillator does not slow down as fine units are added")
    preset = int(round(code_fewer + 64 * (f_fewer - target_hz) / step_hz))
    share = (preset - code_fewer) / (code_more - code_fewer)
    f_preset = f_fewer + share * (f_more - f_fewer)
    delay_fewer, delay_more = step_cycle_delays
    slips = round((delay_more - delay_fewer) * f_preset)
    if share < 0.5:
        delay_more -= slips / f_preset
    else:
        delay_fewer += slips / f_preset
    delay = delay_fewer + share * (delay_more - delay_fewer)
    ref_step = (delay - aim_s - initial_error_s + 0.4 * period_s) % period_s - 0.4 * period_s
    return {"preset_fine": preset, "f_preset_hz": float(f_preset), "fine_step_hz": float(step_hz),
            "ref_step_s": float(ref_step)}


# GEARS
# The acquisition gear has no pole and an integral gain small enough to leave no tail from the
# step. The loop bench programs the settling set as its tracking gear, without the poles: its
# lower proportional gain keeps the converter's quantization off the fine code's rails, where
# the tracking gear with its poles' overshoot and slower tail kept only about half of the seeded
# runs under 8 ps in the bench's short window. The logic shifts gear when the second pole's
# output has stayed within one code for 16 cycles.
GEARS = {
    "acquisition": {"alpha": 0.17, "rho": 0.17 ** 2 / 256, "iir_k": 8, "latency": 3},
    "settling": {"alpha": 0.10, "rho": 0.10 ** 2 / 12, "iir_k": 8, "latency": 3},
    "tracking": {"alpha": 0.06, "rho": 0.06 ** 2 / 12, "iir_k": 4, "latency": 5},
}
FIRST_UPDATE = RUN_PLAIN + 1 - WAKE_LISTEN   # cycle of the first code update, counted from cycle 0


# COEFFICIENTS

def coefficients(alpha, rho, lsb_s, fine_step_hz, f_out_hz, period_s):
    """Gains kp (fine units per converter code) and ki (the same a cycle) for alpha and rho.

    alpha is the share of the phase error corrected per cycle by the
    proportional path and rho the same for the integral path."""
    if min(lsb_s, fine_step_hz, f_out_hz, period_s) <= 0 or alpha < 0 or rho < 0:
        raise ValueError("gains and block figures must be positive")
    codes_per_alpha = lsb_s * f_out_hz / (period_s * fine_step_hz)
    return alpha * codes_per_alpha, rho * codes_per_alpha


def coefficient_fields(alpha, rho, lsb_s, fine_step_hz, f_out_hz, period_s):
    """The same gains as the logic's coefficient fields of up to three signed powers of two."""
    kp, ki = coefficients(alpha, rho, lsb_s, fine_step_hz, f_out_hz, period_s)
    return coefficient_terms.terms(kp, "kp"), coefficient_terms.terms(ki, "ki")


# LINEAR ANALYSIS

def open_loop(frequency_hz, alpha, rho, iir_k, period_s=10e-9, latency=2):
    """Open-loop gain of the sampled loop at the DIV edges.

    The conversion started by REF(n) measures the pulse that ended at DIV(n-1),
    half a cycle earlier, and its code takes effect at REF(n + latency). A code
    change at a REF edge moves the DIV edge after it by half its effect, because
    DIV sits mid-cycle, and the next one fully."""
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) * period_s)
    pole = iir_k / 8
    smoothing = (pole / (1 - (1 - pole) / z)) ** 2
    controller = alpha + rho / (1 - 1 / z)
    delay = z ** -(latency + 1) * (1 + 1 / z) / 2
    return controller * smoothing * delay / (1 - 1 / z)


def closed_loop(frequency_hz, alpha, rho, iir_k, period_s=10e-9, latency=2):
    gain = open_loop(frequency_hz, alpha, rho, iir_k, period_s, latency)
    return gain / (1 + gain)


def bandwidth(alpha, rho, iir_k, period_s=10e-9, latency=2, points=20001):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB.

    Raises when the loop is unstable or never falls 3 dB below Nyquist."""
    if not stable(alpha, rho, iir_k, latency):
        raise ValueError("closed loop is unstable")
    frequency = np.linspace(0, 0.5 / period_s, points)[1:]
    response = 20 * np.log10(np.abs(closed_loop(frequency, alpha, rho, iir_k, period_s, latency)))
    peak = int(np.argmax(response))
    below = np.nonzero(response[peak:] < -3)[0]
    if below.size == 0:
        raise ValueError("response does not fall 3 dB below Nyquist")
    index = peak + below[0]
    f0, f1, r0, r1 = frequency[index - 1], frequency[index], response[index - 1], response[index]
    return float(f0 + (-3 - r0) * (f1 - f0) / (r1 - r0)), float(max(response[peak], 0.0))


def characteristic(alpha, rho, iir_k, latency=2):
    """Coefficients of 1 + G as a polynomial in 1/z, lowest power first.

    Read highest power of z first, the same list gives the closed-loop poles."""
    pole = iir_k / 8
    if rho:
        controller, integrator = [alpha + rho, -alpha], [1, -1]
    else:
        controller, integrator = [alpha], [1]
    plant = np.convolve(np.convolve([1, -1], integrator), np.convolve([1, -(1 - pole)], [1, -(1 - pole)]))
    feedback = pole ** 2 / 2 * np.convolve(np.convolve([0] * (latency + 1) + [1], [1, 1]), controller)
    size = max(plant.size, feedback.size)
    return np.pad(plant, (0, size - plant.size)) + np.pad(feedback, (0, size - feedback.size))


def stable(alpha, rho, iir_k, latency=2):
    return bool(np.all(np.abs(np.roots(characteristic(alpha, rho, iir_k, latency))) < 1))


def alpha_for_bandwidth(target_hz, rho_ratio, iir_k, period_s=10e-9, latency=2):
    """alpha that gives target_hz of -3 dB bandwidth with rho = alpha^2 / rho_ratio."""
    def miss(alpha):
        return bandwidth(alpha, alpha ** 2 / rho_ratio, iir_k, period_s, latency)[0] - target_hz
    return float(optimize.brentq(miss, 0.005, 0.3, xtol=1e-6))


def linear_response(alpha, rho, iir_k, initial_error_s, cycles, latency=2, first_update=FIRST_UPDATE, shift=None):
    """DIV phase error of the linear loop after a step, per REF cycle.

    The same difference equations as open_loop, started like simulate(): the
    filter first moves at REF(first_update). shift is (cycle, alpha, rho, iir_k),
    the gear that takes over at that cycle."""
    pole = iir_k / 8
    error = np.empty(cycles)
    error[0] = initial_error_s
    y1 = y2 = integral = 0.0
    correction = np.zeros(cycles)
    for m in range(1, cycles):
        if shift is not None and m == shift[0]:
            alpha, rho, pole = shift[1], shift[2], shift[3] / 8
        if m >= first_update:
            measured = error[m - latency - 1]
            y1 += pole * (measured - y1)
            y2 += pole * (y1 - y2)
            integral += rho * y2
            correction[m] = alpha * y2 + integral
        error[m] = error[m - 1] - (correction[m - 1] + correction[m]) / 2
    return error


# SEEDED RUNS

def bench_error(record, set16, lsb_s, count=16, lock_count=24):
    """Error of a run as the loop bench reads it, against the lock point of its last words.

    The conversion started by REF(n) measures the pulse of cycle n - 1. The bench records
    the words up to the last REF edge of its run, which latches the conversion before it,
    so the model's last word is left out as well."""
    delays = record["error_s"] + record["lock_point_s"]
    lock = measure.word_lock_point(delays[:-1], record["dout"][:-1], set16 / 16, lsb_s, lag=1, count=lock_count)
    return delays - lock


def seeded_errors(f_low, f_high, f_preset, fine_step_hz, logic, initial_error_s, cycles, word_error, seeds=100,
                  period_s=10e-9, count=16, lock_count=24):
    """Settled rms error of runs woken like the loop bench from seeded ring start phases.

    logic holds the settings that simulate() takes. Each seed draws both rings' start
    phases and the converter's own error. Returns each run's rms over its last count
    cycles as the bench reads it (see bench_error) and against the model's own lock point."""
    set16 = logic["set_code"]
    lsb = 1 / (STATES * (f_high - f_low))
    read, true = np.empty(seeds), np.empty(seeds)
    for seed in range(seeds):
        rng = np.random.default_rng(seed)
        phases = (rng.uniform(0, dcf.STAGE1_MODULUS), rng.uniform(0, 8))
        record = simulate(f_low, f_high, f_preset, fine_step_hz, logic, initial_error_s, cycles, period_s,
                          ring_phases=phases, word_error=word_error, rng=rng)
        read[seed] = measure.settled_rms(bench_error(record, set16, lsb, count, lock_count), count)
        true[seed] = measure.settled_rms(record["error_s"], count)
    return {"read_s": read, "true_s": true}
