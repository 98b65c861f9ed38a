# PHASES
IDLE, NORM_LOW, NORM_HIGH, NORM_CHECK, SEARCH, SEARCH_EDGE, SEARCH_CHOOSE, GAIN_LOW, GAIN_HIGH = range(9)
SCALE, DIVIDE, NORMALISE, REALIGN_HOLD, REALIGN_WAIT, REALIGN_DIVIDE, REALIGN_HOLD_AGAIN, DONE, FAILED = range(9, 18)

# DRIFT ENGINE STAGES
COLLECT, FINISH_SCALE, FINISH_SUBTRACT, READY = range(4)

NORM_WORDS = 16
NORM_DROP = 5          # edges after a force change before words are summed
SEARCH_WORDS = 32
GAIN_WORDS = 64
DRIFT_DROP = 5         # edges after a band or code change before the drift window
GAIN_MIN = 512         # converter gain limits in 1/16 codes a period
GAIN_MAX = 8191
HOLD_EDGES = 2
REALIGN_DROP = 4       # edges from the release request to the first word with a DIV edge
QUOTIENT_BITS = 16
OFFSET_LIMIT = 31
CODE_MID = 32 << 6
CODE_LOW = 16 << 6
CODE_HIGH = 48 << 6
BAND_STEP_MAX = 4095
# kp in 2^-10 fine units a code and ki in 2^-18, so a term of power p is 2^(p + TERM_SHIFT) in both
COEFFICIENT_SHIFT = 8
TERM_SHIFT = 2

# FAIL FLAGS
FAIL_STUCK, FAIL_GAIN, FAIL_BANDS, FAIL_OSCILLATOR = 1, 2, 4, 8


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def wrap_difference(dout, previous, gain16):
    """Per-cycle DOUT difference in 1/16 codes, wrapped to within half a period."""
    difference = 16 * (dout - previous)
    half = gain16 >> 1
    if difference > half:
        return difference - gain16
    if difference < -half:
        return difference + gain16
    return difference


def nearest_term(residue):
    """Power index of the term nearest the residue, or None for no term; ties go to the larger."""
    magnitude = abs(residue)
    if magnitude < 1 << TERM_SHIFT - 1:
        return None
    if magnitude < 1 << TERM_SHIFT:
        return 0
    top = magnitude.bit_length() - 1
    return top + (magnitude >> (top - 1) & 1) - TERM_SHIFT


def normalise_step(residue, terms, index):
    power = nearest_term(residue)
    if power is None:
        return residue, terms
    negative = int(residue < 0)
    value = 1 << (power + TERM_SHIFT)
    residue = residue + value if negative else residue - value
    return residue, terms | (1 << 5 | negative << 4 | power) << 6 * index


def terms_of(quotient):
    """Three signed power-of-two terms of a quotient in units of a quarter of the smallest term."""
    residue, terms = quotient, 0
    for index in range(3):
        residue, terms = normalise_step(residue, terms, index)
    return terms


class Calibration:
    """Mirror of rtl/pll_calibration.sv: normalisation, band search, oscillator gain, coefficient
    scaling and realignment, one call of step() per REF edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.phase = IDLE
        self.from_gain = 0
        self.count_edges = 0
        self.words = 0
        self.sum_low = 0
        self.sum_high = 0
        self.set16 = 0
        self.gain16 = 0
        self.band = 16
        self.bit = 4
        self.found = 0
        self.have_low = 0
        self.have_high = 0
        self.drift_low = 0
        self.drift_high = 0
        self.coarse_step = 0
        self.drift16 = 0
        self.drift48 = 0
        self.denominator = 0
        self.numerators = [0] * 6
        self.remainders = [0] * 6
        self.quotients = [0] * 6
        self.overflow = [0] * 6
        self.iteration = 0
        self.residues = [0] * 4
        self.terms = [0] * 4
        self.term_index = 0
        self.preset = CODE_MID
        self.band_step = 0
        self.count = 0
        self.trim = 0
        self.div_hold = 1
        self.load = 0
        self.load_code = CODE_MID
        self.offset_sign = 0
        self.offset_remainder = 0
        self.offset = 0
        self.fail = 0
        # drift engine
        self.stage = COLLECT
        self.previous = 0
        self.difference = 0
        self.difference_valid = 0
        self.phase_sum = 0
        self.phase_valid = 0
        self.sum_a = 0
        self.sum_b = 0
        self.taken = 0
        self.drift = 0
        return self.outputs()

    def outputs(self):
        return {
            "busy": int(self.phase not in (IDLE, DONE, FAILED)),
            "done": int(self.phase == DONE),
            "failed": int(self.phase == FAILED),
            "fail": self.fail,
            "force_lo": int(self.phase == NORM_LOW),
            "force_hi": int(self.phase == NORM_HIGH),
            "div_hold": self.div_hold,
            "div_trim": self.trim,
            "band": self.band,
            "load": self.load,
            "load_code": self.load_code,
            "set_code": self.set16,
            "gain": self.gain16,
            "preset": self.preset,
            "band_step": self.band_step,
            "kp_acquire": self.terms[0],
            "ki_acquire": self.terms[1],
            "kp_track": self.terms[2],
            "ki_track": self.terms[3],
            "count": self.count,
        }

    def drift_words(self):
        return SEARCH_WORDS if self.phase in (SEARCH, SEARCH_EDGE) else GAIN_WORDS

    def restart_drift(self):
        self.stage = COLLECT
        self.count_edges = 0
        self.taken = 0
        self.difference_valid = 0
        self.phase_valid = 0
        self.phase_sum = 0
        self.sum_a = 0
        self.sum_b = 0

    def drift_step(self, dout, dout_valid):
        """One edge of the least-squares drift: sum (2k - N + 1) u_k = (N - 1) A - 2 B."""
        words = self.drift_words()
        if self.stage == COLLECT:
            take = self.count_edges >= DRIFT_DROP and dout_valid and self.taken < words
            difference_valid = self.difference_valid
            phase_valid = self.phase_valid
            if phase_valid:
                self.sum_b = signed(self.sum_b + self.sum_a, 32)
                self.sum_a = signed(self.sum_a + self.phase_sum, 26)
            if difference_valid:
                self.phase_sum = signed(self.phase_sum + self.difference, 20)
            self.phase_valid = difference_valid
            if take:
                self.difference = 0 if self.taken == 0 else wrap_difference(dout, self.previous, self.gain16)
                self.previous = dout
                self.taken += 1
            self.difference_valid = int(bool(take))
            if self.taken == words and not difference_valid and not phase_valid and not take:
                self.stage = FINISH_SCALE
            self.count_edges = min(self.count_edges + 1, 63)
        elif self.stage == FINISH_SCALE:
            shift = words.bit_length() - 1
            self.drift = signed((self.sum_a << shift) - self.sum_a, 34)
            self.stage = FINISH_SUBTRACT
        elif self.stage == FINISH_SUBTRACT:
            self.drift = signed(self.drift - (self.sum_b << 1), 34)
            self.stage = READY

    def fail_with(self, flag):
        self.phase = FAILED
        self.fail = flag
        self.div_hold = 1

    def step(self, start=0, abort=0, from_gain=0, band_in=0, set_code_in=0, gain_in=0, band_step_in=0,
             count_start=0, count_kept=0, alpha_acquire=0, rho_acquire=0, alpha_track=0, rho_track=0,
             dout=0, dout_valid=0):
        self.load = 0
        if abort:
            self.phase = IDLE
            self.div_hold = 1
            return self.outputs()

        if start:
            self.fail = 0
            self.from_gain = from_gain
            self.band_step = band_step_in
            if from_gain:
                self.band = band_in
                self.set16 = set_code_in
                self.gain16 = gain_in
                self.count = count_kept
                self.enter_gain(CODE_LOW, GAIN_LOW)
            else:
                self.count = count_start
                self.phase = NORM_LOW
                self.div_hold = 1
                self.count_edges = 0
                self.words = 0
                self.sum_low = 0
                self.sum_high = 0
                self.band = 16
            self.trim = self.count
            return self.outputs()

        phase = self.phase
        if phase in (NORM_LOW, NORM_HIGH):
            take = self.count_edges >= NORM_DROP and dout_valid
            if take:
                if phase == NORM_LOW:
                    self.sum_low += dout
                else:
                    self.sum_high += dout
                self.words += 1
            self.count_edges = min(self.count_edges + 1, 63)
            if take and self.words == NORM_WORDS:
                self.phase = NORM_HIGH if phase == NORM_LOW else NORM_CHECK
                self.count_edges = 0
                self.words = 0

        elif phase == NORM_CHECK:
            gain16 = self.sum_high - self.sum_low
            self.set16 = (self.sum_low + self.sum_high) >> 1
            self.gain16 = gain16 & 0x3FFF
            if gain16 <= 0:
                self.fail_with(FAIL_STUCK)
            elif not GAIN_MIN <= gain16 <= GAIN_MAX:
                self.fail_with(FAIL_GAIN)
            else:
                self.phase = SEARCH
                self.band = 16
                self.bit = 4
                self.found = 0
                self.have_low = 0
                self.have_high = 0
                self.div_hold = 0
                self.load = 1
                self.load_code = CODE_MID
                self.restart_drift()

        elif phase in (SEARCH, SEARCH_EDGE, GAIN_LOW, GAIN_HIGH):
            if self.stage != READY:
                self.drift_step(dout, dout_valid)
            elif phase == SEARCH:
                # A negative drift is a fast oscillator: the band is kept and a higher one tried.
                if self.drift < 0:
                    self.found, self.have_low, self.drift_low = self.band, 1, self.drift
                else:
                    self.have_high, self.drift_high = 1, self.drift
                if self.bit:
                    self.bit -= 1
                    self.band = self.found | 1 << self.bit
                    self.restart_drift()
                elif not self.have_high:
                    self.band = 30
                    self.phase = SEARCH_EDGE
                    self.restart_drift()
                elif not self.have_low:
                    self.band = 0
                    self.phase = SEARCH_EDGE
                    self.restart_drift()
                else:
                    self.phase = SEARCH_CHOOSE
            elif phase == SEARCH_EDGE:
                if self.band == 30:
                    self.drift_high = self.drift_low
                self.drift_low = self.drift
                self.found = self.band
                self.phase = SEARCH_CHOOSE
            elif phase == GAIN_LOW:
                self.drift16 = self.drift
                self.enter_gain(CODE_HIGH, GAIN_HIGH)
            else:
                self.drift48 = self.drift
                self.phase = SCALE
                self.iteration = 0

        elif phase == SEARCH_CHOOSE:
            step = self.drift_high - self.drift_low
            if step <= 0:
                self.fail_with(FAIL_BANDS)
            else:
                self.coarse_step = step
                self.band = self.found if abs(self.drift_low) <= abs(self.drift_high) else self.found + 1
                self.enter_gain(CODE_LOW, GAIN_LOW)

        elif phase == SCALE:
            gears = (alpha_acquire, rho_acquire, alpha_track, rho_track)
            if self.iteration == 0:
                self.denominator = self.drift48 - self.drift16
                self.numerators = [abs(self.drift16) << 11, self.coarse_step << 14] + [
                    gear + (gear << 2) for gear in gears]
                self.iteration = 1
            elif self.denominator <= 0:
                self.fail_with(FAIL_OSCILLATOR)
            else:
                self.numerators = self.numerators[:2] + [
                    (five + (five << 4) + (five << 8)) << COEFFICIENT_SHIFT for five in self.numerators[2:]]
                self.phase = DIVIDE
                self.iteration = 0

        elif phase == DIVIDE:
            if self.iteration == 0:
                self.remainders = [numerator >> QUOTIENT_BITS for numerator in self.numerators]
                self.overflow = [int(remainder >= self.denominator) for remainder in self.remainders]
                self.quotients = [0] * 6
            else:
                bit = QUOTIENT_BITS - self.iteration
                for i in range(6):
                    remainder = self.remainders[i] << 1 | self.numerators[i] >> bit & 1
                    taken = remainder >= self.denominator
                    self.remainders[i] = remainder - self.denominator if taken else remainder
                    self.quotients[i] = self.quotients[i] << 1 | int(taken)
            if self.iteration == QUOTIENT_BITS:
                quotients = [0xFFFF if over else q for q, over in zip(self.quotients, self.overflow)]
                preset = CODE_LOW - quotients[0] if self.drift16 >= 0 else CODE_LOW + quotients[0]
                if not 0 <= preset <= 4095:
                    self.fail_with(FAIL_BANDS)
                else:
                    self.preset = preset
                    if not self.from_gain:
                        self.band_step = min(quotients[1], BAND_STEP_MAX)
                    self.residues = quotients[2:]
                    self.terms = [0] * 4
                    self.term_index = 0
                    self.phase = NORMALISE
            else:
                self.iteration += 1

        elif phase == NORMALISE:
            for i in range(4):
                self.residues[i], self.terms[i] = normalise_step(self.residues[i], self.terms[i], self.term_index)
            if self.term_index == 2:
                self.phase = REALIGN_HOLD
                self.load = 1
                self.load_code = self.preset
                self.div_hold = 1
                self.count_edges = 0
            else:
                self.term_index += 1

        elif phase in (REALIGN_HOLD, REALIGN_HOLD_AGAIN):
            if self.count_edges == HOLD_EDGES - 1:
                self.div_hold = 0
                self.count_edges = 0
                self.phase = REALIGN_WAIT if phase == REALIGN_HOLD else DONE
            else:
                self.count_edges += 1

        elif phase == REALIGN_WAIT:
            if self.count_edges >= REALIGN_DROP and dout_valid:
                error = 16 * dout - self.set16
                self.offset_sign = int(error < 0)
                self.offset_remainder = 32 * abs(error) + (self.gain16 >> 1)
                self.offset = 0
                self.phase = REALIGN_DIVIDE
            self.count_edges = min(self.count_edges + 1, 63)

        elif phase == REALIGN_DIVIDE:
            # A late DIV edge (DOUT above the set code) needs a larger count, which releases it earlier.
            if self.offset_remainder >= self.gain16 and self.offset < OFFSET_LIMIT:
                self.offset_remainder -= self.gain16
                self.offset += 1
            else:
                self.count = (self.count - self.offset if self.offset_sign else self.count + self.offset) % 32
                self.trim = self.count
                self.div_hold = 1
                self.count_edges = 0
                self.phase = REALIGN_HOLD_AGAIN

        return self.outputs()

    def enter_gain(self, code, phase):
        self.phase = phase
        self.div_hold = 0
        self.load = 1
        self.load_code = code
        self.restart_drift()
