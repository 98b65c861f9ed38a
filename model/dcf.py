import numpy as np

STATES = 18            # nine-stage ring, two transitions a node per period
STAGE1_MODULUS = 32    # five-bit stage-1 counter
STAGE2_MODULUS = 8 * STATES   # three-bit stage-2 counter and phase register
ODD_NODES = 0b010101010


def ring_phase(register):
    """Phase index 0..17 of a sampled nine-phase register p2[8:0].

    Odd nodes are inverted so that the word becomes a thermometer that fills from
    node 0 and then empties from node 0. Index 1 follows the rising edge of node 0."""
    register = np.asarray(register, dtype=np.int64)
    if np.any((register < 0) | (register > 511)):
        raise ValueError("phase register out of range")
    word = register ^ ODD_NODES
    ones = np.array([bin(int(value)).count("1") for value in np.ravel(word)]).reshape(word.shape)
    return np.where(word & 1, ones, (STATES - ones) % STATES)


def stage2_total(count, register):
    """Stage-2 total phase in 1/18 periods, modulo 144.

    The counter steps on the rising edge of node 0, that is between index 0 and 1,
    so index 0 belongs to the count before it."""
    count = np.asarray(count, dtype=np.int64)
    return (STATES * count + (ring_phase(register) - 1) % STATES) % STAGE2_MODULUS


def dout(d1, c2, p2):
    """Converter words DOUT(n) = 18*D1(n) - D2(n) + D2(n-1) from the raw samples.

    D1 and D2 are the first differences of the stage-1 count and of the stage-2
    total phase. The first two samples have no DOUT, so the result is two shorter."""
    d1 = np.asarray(d1, dtype=np.int64)
    if d1.size < 3 or np.asarray(c2).size != d1.size or np.asarray(p2).size != d1.size:
        raise ValueError("need three or more samples of equal length")
    first = np.diff(d1) % STAGE1_MODULUS
    second = np.diff(stage2_total(c2, p2)) % STAGE2_MODULUS
    return STATES * first[1:] - second[1:] + second[:-1]
