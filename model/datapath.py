from dataclasses import dataclass

import numpy as np

from . import coefficients
from .dcf import STAGE1_MODULUS, STAGE2_MODULUS, STATES, stage2_decode

CODE_MAX = 4095              # 6.6 fine code
UNITS = 64
INTEG_SHIFT = 14             # integrator bits below the 6.6 code (2^-20 fine units)
INTEG_MAX = CODE_MAX << INTEG_SHIFT
KP_SHIFT = 8                 # kp term 2^(power-8) fine units per code is 2^(power+8) integrator units per 1/16 code
RESET_CODE = 32 << 6
ERROR_BITS = 16
RESET_RELEASE = 2            # edges after rst_n rises that the datapath stays in reset

INPUTS = {"d1": 32, "c2": 8, "p2": 512, "t2": 2, "listen": 2, "set_code": 1 << 14, "use_poles": 2,
          "tracking": 2, "kp_terms": coefficients.FIELD_LIMIT, "ki_terms": coefficients.FIELD_LIMIT,
          "run": 2, "integrate": 2, "load": 2, "load_code": CODE_MAX + 1, "modulate": 2}


def _decode_table():
    c2, p2, t2 = (column.ravel() for column in np.meshgrid(np.arange(8), np.arange(512), np.arange(2),
                                                            indexing="ij"))
    total, flagged = stage2_decode(c2, p2, t2)
    return {(int(c), int(p), int(t)): (int(s), bool(f)) for c, p, t, s, f in zip(c2, p2, t2, total, flagged)}


DECODE = _decode_table()


def thermometer(units):
    return (1 << units) - 1


def half_even(value):
    """value / 2 rounded to the nearest integer, ties to the even one."""
    return (value + (value & 1 & (value >> 1))) >> 1


def clamp(value, low, high):
    return min(max(value, low), high)


@dataclass
class Outputs:
    dout: int
    dout_valid: int
    error: int
    error_valid: int
    pole2: int
    pole2_valid: int
    code: int
    integ_code: int
    integ_rail_high: int
    integ_rail_low: int
    flagged: int
    fine: int          # 64-bit thermometer, unit k in bit k

    @property
    def units(self):
        return bin(self.fine).count("1")


class Datapath:
    """Bit-exact mirror of rtl/pll_datapath.sv, one step() per REF rising edge.

    step() takes the inputs as they stand before the edge and returns the registers after it.
    reset() stands for rst_n low, and the first RESET_RELEASE steps after it keep the reset state."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.releasing = RESET_RELEASE

        # capture
        self.captured = (0, 0, 0, 0)
        self.listened = 0

        # converter history and word
        self.count_last = 0
        self.total_last = 0
        self.second_last = 0
        self.depth = 0
        self.dout = 0
        self.error = 0
        self.valid = 0
        self.flagged = 0

        # poles
        self.pole1 = self.pole2 = 0
        self.pole1_valid = self.pole2_valid = 0

        # coefficient selects, registered an edge before the update
        self.selected = {"use_poles": 0, "kp_terms": 0, "ki_terms": 0}

        # integrator, code and modulator
        self.integ = RESET_CODE << INTEG_SHIFT
        self.rail_high = self.rail_low = 0
        self.code = RESET_CODE
        self.residue = 0
        self.fine = thermometer(RESET_CODE >> 6)
        return self.outputs()

    def outputs(self):
        return Outputs(self.dout, self.valid, self.error, self.valid, self.pole2, self.pole2_valid, self.code,
                       self.integ >> INTEG_SHIFT, self.rail_high, self.rail_low, self.flagged, self.fine)

    def step(self, **inputs):
        missing = set(INPUTS) - set(inputs)
        unknown = set(inputs) - set(INPUTS)
        if missing or unknown:
            raise ValueError(f"missing inputs {sorted(missing)}, unknown inputs {sorted(unknown)}")
        for name, limit in INPUTS.items():
            if not 0 <= int(inputs[name]) < limit or int(inputs[name]) != inputs[name]:
                raise ValueError(f"{name} = {inputs[name]} outside 0 to {limit - 1}")
        given = {name: int(value) for name, value in inputs.items()}
        if self.releasing:
            self.releasing -= 1
            return self.outputs()
        pi = self._pi(**{**given, **self.selected})
        poles = self._poles(given["load"])
        converter = self._converter(given["set_code"])

        self.captured = (given["d1"], given["c2"], given["p2"], given["t2"])
        self.listened = given["listen"]
        self.selected = {name: given[name] for name in self.selected}
        for state in (pi, poles, converter):
            for name, value in state.items():
                setattr(self, name, value)
        return self.outputs()

    # CONVERTER
    def _converter(self, set_code):
        if not self.listened:
            return {"depth": 0, "valid": 0, "flagged": 0}
        d1, c2, p2, t2 = self.captured
        total, suspect = DECODE[c2, p2, t2]
        first = (d1 - self.count_last) % STAGE1_MODULUS
        second = (total - self.total_last) % STAGE2_MODULUS
        word = STATES * first - second + self.second_last
        state = {"count_last": d1, "total_last": total, "second_last": second,
                 "depth": min(self.depth + 1, 2), "valid": int(self.depth == 2), "flagged": int(suspect)}
        if self.depth == 2:
            error = 16 * word - set_code
            assert -(1 << (ERROR_BITS - 1)) <= error < 1 << (ERROR_BITS - 1)
            state.update(dout=word % 1024, error=error)
        return state

    # POLES
    def _poles(self, load):
        if load:
            return {"pole1": 0, "pole2": 0, "pole1_valid": 0, "pole2_valid": 0}
        state = {"pole1_valid": self.valid, "pole2_valid": self.pole1_valid}
        if self.valid:
            state["pole1"] = half_even(self.pole1 + self.error)
        if self.pole1_valid:
            state["pole2"] = half_even(self.pole2 + self.pole1)
        return state

    # PI, CLAMPS, DELTA-SIGMA AND THERMOMETER
    # use_poles and the coefficient fields are those registered on the edge before.
    @staticmethod
    def integrator_frozen(tracking, code_clamped):
        """In acquisition the integrator holds while an update clamps the code at a rail."""
        return not tracking and code_clamped

    def _pi(self, use_poles, tracking, kp_terms, ki_terms, run, integrate, load, load_code, modulate, **words):
        x = self.pole2 if use_poles else self.error
        update = run and (self.pole2_valid if use_poles else self.valid)

        # code_next = integ - kp x and integ_next = integ - ki x, in 2^-20 fine units
        proportional = self.integ - coefficients.scaled(kp_terms, KP_SHIFT) * x
        integral = self.integ - coefficients.scaled(ki_terms) * x
        for total in (proportional >> KP_SHIFT, integral):
            assert -(1 << 31) <= total < 1 << 31, "a PI sum overflows its 32 bits"
        unclamped = proportional >> INTEG_SHIFT
        code_next = clamp(unclamped, 0, CODE_MAX)
        code_clamped = code_next != unclamped

        state = {}
        if load:
            state.update(integ=load_code << INTEG_SHIFT, rail_high=int(load_code == CODE_MAX),
                         rail_low=int(load_code == 0))
        elif update and integrate and not self.integrator_frozen(tracking, code_clamped):
            state.update(integ=clamp(integral, 0, INTEG_MAX), rail_high=int(integral >= INTEG_MAX),
                         rail_low=int(integral <= 0))

        # The carry comes from the fraction in force before this edge.
        code = load_code if load else code_next if update else self.code
        accumulated = self.residue + (self.code & 63)
        carry = 0 if load else accumulated >> 6
        state["code"] = code
        if load:
            state["residue"] = 0
        elif modulate:
            state["residue"] = accumulated & 63
        if modulate:
            state["fine"] = thermometer((code >> 6) + carry)
        return state
