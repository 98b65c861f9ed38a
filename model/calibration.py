# PHASES
IDLE, NORM_LOW, NORM_HIGH, NORM_CHECK, SEARCH, SEARCH_EDGE, SEARCH_CHOOSE, GAIN_LOW, GAIN_HIGH = range(9)
(SCALE, DIVIDE, REALIGN_HOLD, REALIGN_WAIT, REALIGN_SCALE, REALIGN_DIVIDE, REALIGN_HOLD_AGAIN, FINISH, DONE,
 FAILED) = range(9, 19)

# DRIFT ENGINE STAGES
COLLECT, FINISH_SCALE, FINISH_SUBTRACT, READY = range(4)

# ARITHMETIC ENGINE STATES
ENGINE_IDLE, FIRST_PASS, SECOND_PASS, LAST_TERMS, ENGINE_DONE = range(5)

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
LANE_STEPS = QUOTIENT_BITS + 1   # the first step takes the overflow bit
OFFSET_STEPS = 6                 # overflow bit and five offset bits
OFFSET_LIMIT = 31
PRODUCT_STEPS = 6                # gear times 1365 = 0b10101010101 by shift and add
GEARS = 4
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


def lane_step(lane, denominator):
    """One restoring step of a divider lane: remainder above the numerator bits still to come,
    quotient bits shifting in from the bottom."""
    low = lane & (1 << LANE_STEPS) - 1
    shifted = (lane >> LANE_STEPS << 1 | low >> QUOTIENT_BITS) & (1 << 37) - 1
    taken = int(shifted >= denominator)
    if taken:
        shifted -= denominator
    return shifted << LANE_STEPS | (low << 1 | taken) & (1 << LANE_STEPS) - 1


def lane_result(lane):
    return 0xFFFF if lane >> QUOTIENT_BITS & 1 else lane & 0xFFFF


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
        self.denominator = 0
        self.engine = ENGINE_IDLE
        self.lanes = [0] * 3
        self.lane_step = 0
        self.products = [0] * GEARS
        self.product_step = 0
        self.pending = 0
        self.quotients = [0] * 6
        self.residue = 0
        self.normalising = 0
        self.coefficient = 0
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
        self.word_error = 0
        self.offset_remainder = 0
        self.offset_bits = 0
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
        self.engine = ENGINE_IDLE
        self.normalising = 0
        self.fail = flag
        self.div_hold = 1

    def clear_products(self):
        self.product_step = 0
        self.products = [0] * GEARS

    def product_step_next(self, gears):
        if self.product_step < GEARS * PRODUCT_STEPS:
            gear = self.product_step // PRODUCT_STEPS
            self.products[gear] = (self.products[gear] << 2) + gears[gear]
            self.product_step += 1

    def take_residue(self, quotient, index):
        self.residue = quotient
        self.coefficient = index
        self.term_index = 0
        self.normalising = 1

    def engine_step(self):
        """Three divider lanes in two passes (preset and the acquisition gears, then the band step
        and the tracking gears), and one normaliser taking the coefficients in turn."""
        engine = self.engine
        results = [lane_result(lane) for lane in self.lanes]
        # The normaliser is idle at a turn, so it goes first and never sees the residue taken there.
        if self.normalising:
            index = self.term_index
            self.residue, self.terms[self.coefficient] = normalise_step(
                self.residue, self.terms[self.coefficient], index)
            if index == 2:
                if self.coefficient == 0:
                    self.take_residue(self.pending, 1)
                elif self.coefficient == 2:
                    self.take_residue(results[2], 3)
                else:
                    self.normalising = 0
                    if self.coefficient == 3:
                        self.engine = ENGINE_DONE
            else:
                self.term_index += 1

        if engine in (FIRST_PASS, SECOND_PASS):
            if self.lane_step == LANE_STEPS:
                self.lane_step = 0
                if engine == FIRST_PASS:
                    self.quotients[0], self.quotients[2], self.quotients[3] = results
                    self.lanes = [self.coarse_step << 14, self.products[2] << 8, self.products[3] << 8]
                    self.terms = [0] * 4
                    self.pending = results[2]
                    self.take_residue(results[1], 0)
                    self.engine = SECOND_PASS
                else:
                    self.quotients[1], self.quotients[4], self.quotients[5] = results
                    if not self.from_gain:
                        self.band_step = min(results[0], BAND_STEP_MAX)
                    self.take_residue(results[1], 2)
                    self.engine = LAST_TERMS
            else:
                self.lanes = [lane_step(lane, self.denominator) for lane in self.lanes]
                self.lane_step += 1

    def step(self, start=0, abort=0, from_gain=0, band_in=0, set_code_in=0, gain_in=0, band_step_in=0,
             count_start=0, count_kept=0, alpha_acquire=0, rho_acquire=0, alpha_track=0, rho_track=0,
             dout=0, dout_valid=0):
        self.load = 0
        if abort:
            self.phase = IDLE
            self.engine = ENGINE_IDLE
            self.normalising = 0
            self.div_hold = 1
            return self.outputs()

        if start:
            self.fail = 0
            self.engine = ENGINE_IDLE
            self.normalising = 0
            self.from_gain = from_gain
            self.band_step = band_step_in
            if from_gain:
                self.band = band_in
                self.set16 = set_code_in
                self.gain16 = gain_in
                self.count = count_kept
                self.enter_gain(CODE_LOW, GAIN_LOW)
                self.clear_products()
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
        # The engine runs ahead of the phase, so that a failing preset stops it.
        turn = self.engine == FIRST_PASS and self.lane_step == LANE_STEPS
        preset_quotient = lane_result(self.lanes[0])
        engine_done = self.engine == ENGINE_DONE
        self.engine_step()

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
            if phase in (GAIN_LOW, GAIN_HIGH):
                self.product_step_next((alpha_acquire, rho_acquire, alpha_track, rho_track))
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
                # The lanes load here and take their first step in SCALE, which checks the denominator.
                self.denominator = self.drift - self.drift16
                self.lanes = [abs(self.drift16) << 11, self.products[0] << 8, self.products[1] << 8]
                self.lane_step = 0
                self.engine = FIRST_PASS
                self.phase = SCALE

        elif phase == SEARCH_CHOOSE:
            step = self.drift_high - self.drift_low
            if step <= 0:
                self.fail_with(FAIL_BANDS)
            else:
                self.coarse_step = step
                self.band = self.found if abs(self.drift_low) <= abs(self.drift_high) else self.found + 1
                self.enter_gain(CODE_LOW, GAIN_LOW)
                self.clear_products()

        elif phase == SCALE:
            if self.denominator <= 0:
                self.fail_with(FAIL_OSCILLATOR)
            else:
                self.phase = DIVIDE

        elif phase == DIVIDE:
            # The first pass's turn gives the preset, and the realignment starts while the second
            # pass and the normaliser run.
            if turn:
                preset = CODE_LOW - preset_quotient if self.drift16 >= 0 else CODE_LOW + preset_quotient
                if not 0 <= preset <= 4095:
                    self.fail_with(FAIL_BANDS)
                else:
                    self.preset = preset
                    self.phase = REALIGN_HOLD
                    self.load = 1
                    self.load_code = preset
                    self.div_hold = 1
                    self.count_edges = 0

        elif phase in (REALIGN_HOLD, REALIGN_HOLD_AGAIN):
            if self.count_edges == HOLD_EDGES - 1:
                self.div_hold = 0
                self.count_edges = 0
                if phase == REALIGN_HOLD:
                    self.phase = REALIGN_WAIT
                else:
                    self.phase = DONE if engine_done else FINISH
            else:
                self.count_edges += 1

        elif phase == REALIGN_WAIT:
            if self.count_edges >= REALIGN_DROP and dout_valid:
                self.word_error = 16 * dout - self.set16
                self.phase = REALIGN_SCALE
            self.count_edges = min(self.count_edges + 1, 63)

        elif phase == REALIGN_SCALE:
            self.offset_sign = int(self.word_error < 0)
            self.offset_remainder = 32 * abs(self.word_error) + (self.gain16 >> 1)
            self.offset_bits = 0
            self.count_edges = 0
            self.phase = REALIGN_DIVIDE

        elif phase == REALIGN_DIVIDE:
            # Restoring division whose first bit tests for 32 or more, so the offset stops at 31.
            # A late DIV edge (DOUT above the set code) needs a larger count, which releases it earlier.
            if self.count_edges == OFFSET_STEPS:
                offset = OFFSET_LIMIT if self.offset_bits >> 5 else self.offset_bits
                self.count = (self.count - offset if self.offset_sign else self.count + offset) % 32
                self.trim = self.count
                self.div_hold = 1
                self.count_edges = 0
                self.phase = REALIGN_HOLD_AGAIN
            else:
                place = self.gain16 << OFFSET_STEPS - 1 - self.count_edges
                taken = int(self.offset_remainder >= place)
                if taken:
                    self.offset_remainder -= place
                self.offset_bits = self.offset_bits << 1 | taken
                self.count_edges += 1

        elif phase == FINISH:
            if engine_done:
                self.phase = DONE

        return self.outputs()

    def enter_gain(self, code, phase):
        self.phase = phase
        self.div_hold = 0
        self.load = 1
        self.load_code = code
        self.restart_drift()
