from dataclasses import dataclass

from .dcf import STAGE1_MODULUS, STAGE2_MODULUS, STATES, stage2_decode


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


# REF edges after the wake edge
WAKE_TDC = 1
WAKE_DIV = 4
WAKE_LISTEN = 6
FIRST_UPDATE = WAKE_LISTEN + 4
AWAKE_BITS = 7


def thermometer(count):
    return (1 << count) - 1


class LoopLogic:
    """Bit-exact mirror of rtl/pll_logic.sv, one call of step() per REF rising edge.

    The coefficients are plain attributes (set_code in 1/16 codes, kp, ki, iir_k from
    0 to 8, where 8 passes the input through the poles) and may be changed between
    steps. Out of reset the logic sleeps with its presets loaded. The first edge that
    samples standby low is the wake edge: dco_en rises there, tdc_en WAKE_TDC edges
    later and div_hold falls WAKE_DIV edges later. Converter words are dropped through
    edge WAKE_LISTEN, three accepted samples fill the converter history, and the first
    code update lands on edge FIRST_UPDATE after the wake."""

    def __init__(self, set_code, kp, ki, iir_k, preset_coarse=16, preset_fine=32 << 6):
        self.set_code = set_code
        self.kp = kp
        self.ki = ki
        self.iir_k = iir_k
        self.reset(preset_coarse, preset_fine)

    def reset(self, preset_coarse, preset_fine, awake=False):
        """Asynchronous reset with the preset band and 6.6 fine code.

        awake starts the logic as it stands WAKE_LISTEN + 1 edges after a wake,
        listening to the converter with the codes at their presets and a clear
        modulator residue."""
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
        self.awake = (1 << AWAKE_BITS) - 1 if awake else 0
        return self.outputs()

    def bit(self, index):
        return self.awake >> index & 1

    def outputs(self):
        return Outputs(self.coarse, self.fine, self.bit(0), self.bit(WAKE_TDC), 0, 0,
                       1 - self.bit(WAKE_DIV), self.lock)

    def dout(self, d1, c2, p2, t2):
        """Converter word from this sample and the history, with the new history."""
        total_phase = int(stage2_decode(c2, p2, t2)[0])
        first = (d1 - self.count_last) % STAGE1_MODULUS
        second = (total_phase - self.phase_last) % STAGE2_MODULUS
        return STATES * first - second + self.second_last, total_phase, second

    def step(self, d1, c2, p2, t2=0, standby=0):
        """Clock one REF edge with these converter words; return the outputs after it."""
        if not (0 <= d1 < 32 and 0 <= c2 < 8 and 0 <= p2 < 512 and t2 in (0, 1)):
            raise ValueError("converter word out of range")
        if standby not in (0, 1, False, True):
            raise ValueError("standby must be 0 or 1")
        if not 0 <= self.iir_k <= 8:
            raise ValueError(f"pole coefficient {self.iir_k} outside 0 to 8")
        standby = int(standby)
        dropped = not self.bit(WAKE_LISTEN)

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
        if self.bit(0):
            carry, residue = divmod(self.residue + (code & 63), 64)
            fine = thermometer((code >> 6) + carry)

        # stage A: converter filter and poles
        valid = not dropped and self.depth == 2
        update = int(valid)
        pole1, pole2 = self.pole1, self.pole2
        word, total_phase, second = self.dout(d1, c2, p2, t2)
        if valid:
            error = 16 * word - self.set_code
            pole1 = self.pole1 + ((((error << 3) - self.pole1) * self.iir_k) >> 3)
            pole2 = self.pole2 + (((pole1 - self.pole2) * self.iir_k) >> 3)
        if dropped:
            self.depth = 0
        else:
            self.count_last, self.phase_last, self.second_last = d1, total_phase, second
            self.depth = min(self.depth + 1, 2)

        self.pole1, self.pole2, self.update = pole1, pole2, update
        self.integ, self.code_held, self.quiet, self.lock = integ, code, quiet, lock
        self.residue, self.fine = residue, fine
        self.awake = 0 if standby else (self.awake << 1 | 1) & ((1 << AWAKE_BITS) - 1)
        return self.outputs()
