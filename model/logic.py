from dataclasses import dataclass

from .dcf import STAGE1_MODULUS, STAGE2_MODULUS, STATES, ring_phase


@dataclass
class Outputs:
    coarse: int
    fine: int        # 64-bit thermometer word, unit k in bit k
    dco_en: int
    tdc_en: int
    force_hi: int
    force_lo: int
    div_hold: int
    lock: int

    @property
    def units(self):
        return bin(self.fine).count("1")


def thermometer(count):
    return (1 << count) - 1


class LoopLogic:
    """Bit-exact mirror of rtl/pll_logic.sv, one call of step() per REF rising edge.

    The coefficients are plain attributes (set_code in 1/16 codes, kp, ki, iir_k) and
    may be changed between steps. A conversion sampled while standby is high is
    dropped, the codes hold from the next edge, and three new samples are needed
    after standby or reset before the filter moves again."""

    def __init__(self, set_code, kp, ki, iir_k, preset_coarse=16, preset_fine=32 << 6):
        self.set_code = set_code
        self.kp = kp
        self.ki = ki
        self.iir_k = iir_k
        self.reset(preset_coarse, preset_fine)

    def reset(self, preset_coarse, preset_fine):
        """Asynchronous reset with the preset band and 6.6 fine code."""
        if not 0 <= preset_coarse < 32 or not 0 <= preset_fine < 4096:
            raise ValueError("preset out of range")

        # converter history
        self.count_last = 0
        self.phase_last = 0
        self.second_last = 0
        self.depth = 0

        # smoothing poles, one stage ahead of the integrator
        self.pole1 = 0
        self.pole2 = 0
        self.update = 0

        # integrator, codes and modulator
        self.integ = preset_fine << 6
        self.code_held = preset_fine
        self.residue = 0
        self.fine = thermometer(preset_fine >> 6)
        self.coarse = preset_coarse

        self.quiet = 0
        self.lock = 0
        self.standby_held = 0
        return self.outputs()

    def outputs(self):
        return Outputs(self.coarse, self.fine, 1 - self.standby_held, 1 - self.standby_held,
                       0, 0, self.standby_held, self.lock)

    def dout(self, d1, c2, p2):
        """Converter word from this sample and the history, with the new history."""
        total_phase = (STATES * c2 + (int(ring_phase(p2)) - 1) % STATES) % STAGE2_MODULUS
        first = (d1 - self.count_last) % STAGE1_MODULUS
        second = (total_phase - self.phase_last) % STAGE2_MODULUS
        return STATES * first - second + self.second_last, total_phase, second

    def step(self, d1, c2, p2, standby=0):
        """Clock one REF edge with these converter words; return the outputs after it."""
        if not (0 <= d1 < 32 and 0 <= c2 < 8 and 0 <= p2 < 512):
            raise ValueError("converter word out of range")
        standby = int(bool(standby))

        # stage B: integrator, clamp, lock and modulator from the registered poles
        code = self.code_held
        integ = self.integ
        quiet, lock = self.quiet, self.lock
        if self.update:
            prop = (self.pole2 * self.kp) >> 3
            step = (self.pole2 * self.ki) >> 7
            integ_next = self.integ - step
            total = integ_next - prop
            unclamped = total >> 6
            code = min(max(unclamped, 0), 4095)
            if code == unclamped:
                integ = integ_next
            if abs(self.pole2) < 128:
                if quiet == 63:
                    lock = 1
                quiet = min(quiet + 1, 64)
            else:
                quiet = 0
        residue, fine = self.residue, self.fine
        if not self.standby_held:
            carry, residue = divmod(self.residue + (code & 63), 64)
            fine = thermometer((code >> 6) + carry)

        # stage A: converter filter and poles
        valid = not standby and self.depth == 2
        update = int(valid)
        pole1, pole2 = self.pole1, self.pole2
        word, total_phase, second = self.dout(d1, c2, p2)
        if valid:
            error = 16 * word - self.set_code
            pole1 = self.pole1 + ((((error << 3) - self.pole1) * self.iir_k) >> 3)
            pole2 = self.pole2 + (((pole1 - self.pole2) * self.iir_k) >> 3)
        if standby:
            self.depth = 0
        else:
            self.count_last, self.phase_last, self.second_last = d1, total_phase, second
            self.depth = min(self.depth + 1, 2)

        self.pole1, self.pole2, self.update = pole1, pole2, update
        self.integ, self.code_held, self.quiet, self.lock = integ, code, quiet, lock
        self.residue, self.fine = residue, fine
        self.standby_held = standby
        return self.outputs()
