import math
from fractions import Fraction

TERMS = 3
POWERS = 16
TERM_BITS = 6
ENABLE = 1 << 5
NEGATIVE = 1 << 4
FIELD_LIMIT = 1 << (TERMS * TERM_BITS)

# Exponent of power 0: kp in fine units per converter code, ki in fine units per code and cycle
LOWEST = {"kp": -8, "ki": -16}


def lowest_exponent(kind):
    if kind not in LOWEST:
        raise ValueError(f"coefficient kind {kind!r} is neither 'kp' nor 'ki'")
    return LOWEST[kind]


def nearest_exponent(magnitude):
    """Exponent of the power of two nearest to a positive magnitude, ties to the larger."""
    exponent = magnitude.numerator.bit_length() - magnitude.denominator.bit_length()
    if Fraction(2) ** exponent > magnitude:
        exponent -= 1
    if magnitude >= 3 * Fraction(2) ** (exponent - 1):
        exponent += 1
    return exponent


def terms(value, kind):
    """Coefficient field of up to three signed powers of two for value, chosen greedily.

    Each term is the power of two nearest to what is left (ties to the larger),
    limited to the kind's sixteen powers. A remainder below half the smallest power
    ends the field, and unused terms are zero."""
    low = lowest_exponent(kind)
    high = low + POWERS - 1
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError("coefficient must be finite")
    remaining = Fraction(value)
    if abs(remaining) > TERMS * Fraction(2) ** high:
        raise ValueError(f"{kind} {value} is beyond three terms of 2^{high}")
    field = 0
    for index in range(TERMS):
        magnitude = abs(remaining)
        if magnitude < Fraction(2) ** (low - 1):
            break
        exponent = min(max(nearest_exponent(magnitude), low), high)
        negative = remaining < 0
        field |= (ENABLE | (NEGATIVE if negative else 0) | (exponent - low)) << (TERM_BITS * index)
        remaining += Fraction(2) ** exponent if negative else -Fraction(2) ** exponent
    return field


def shifts(field):
    """(negative, power) of each enabled term of a field; disabled terms count as zero."""
    if not 0 <= field < FIELD_LIMIT:
        raise ValueError(f"coefficient field {field} is not an 18-bit word")
    chosen = []
    for index in range(TERMS):
        term = field >> (TERM_BITS * index) & ((1 << TERM_BITS) - 1)
        if term & ENABLE:
            chosen.append((bool(term & NEGATIVE), term & (POWERS - 1)))
    return chosen


def value(field, kind):
    """The coefficient that a field stands for, in fine units per converter code (and cycle for ki)."""
    low = lowest_exponent(kind)
    total = Fraction(0)
    for negative, power in shifts(field):
        total += -Fraction(2) ** (power + low) if negative else Fraction(2) ** (power + low)
    return float(total)


def scaled(field, shift=0):
    """Integer sum of the field's terms, each +-2^(power + shift)."""
    return sum(-(1 << (power + shift)) if negative else 1 << (power + shift) for negative, power in shifts(field))
