import numpy as np

STATES = 18            # nine-stage ring, two transitions a node per period
STAGE1_MODULUS = 32    # five-bit stage-1 counter
STAGE2_MODULUS = 8 * STATES   # three-bit stage-2 counter and phase register
ODD_NODES = 0b010101010
ADD_ONE = (1, 2, 3)    # phase indices just after the counter's edge
DROP_ONE = (17, 0)     # phase indices just before it
TOGGLE_ONLY = (10, 11, 12)   # phase indices just after the toggle's edge
NODE0_LATE = (0b000000010, 0b111111101)   # node 1 has switched, node 0 still reads the old level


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
    """Stage-2 total phase in 1/18 periods, modulo 144, trusting the counter.

    The counter steps on the rising edge of node 0, that is between index 0 and 1,
    so index 0 belongs to the count before it."""
    count = np.asarray(count, dtype=np.int64)
    return (STATES * count + (ring_phase(register) - 1) % STATES) % STAGE2_MODULUS


def mended_register(register):
    """The phase register with node 0 read as switched where node 1 already has.

    Ring 2 can stop while node 0 is mid-swing. Node 1 has then crossed its threshold,
    but node 0 sits below the sampler's and the counter's, so the word shows index 17
    or 10 where the ring stands at 2 or 11."""
    register = np.asarray(register, dtype=np.int64)
    return np.where(np.isin(register ^ ODD_NODES, NODE0_LATE), register ^ 1, register)


def stage2_decode(count, register, toggle):
    """Stage-2 total phase (modulo 144) and flag of each sample, checked by the toggle.

    A consistent word has count[0] XOR toggle equal to the phase-0 bit. On a mismatch
    just after the counter's edge (indices 1 to 3) the counter is taken as one short,
    just before it (indices 17 and 0) as one ahead. Just after the falling edge of
    node 0 (indices 10 to 12) only the toggle is late, so the counter is kept. Any
    other mismatch is flagged and the counter kept. A node 0 caught behind node 1 is
    read as switched first, so a counter that missed that edge is mended too."""
    count = np.asarray(count, dtype=np.int64)
    register = np.asarray(register, dtype=np.int64)
    toggle = np.asarray(toggle, dtype=np.int64)
    if count.shape != register.shape or count.shape != toggle.shape:
        raise ValueError("counter, register and toggle differ in length")
    if np.any((count < 0) | (count > 7)):
        raise ValueError("stage-2 count out of range")
    if np.any((toggle < 0) | (toggle > 1)):
        raise ValueError("toggle is not a bit")
    register = mended_register(register)
    index = ring_phase(register)
    mismatch = ((count ^ toggle) & 1) != (register & 1)
    add = mismatch & np.isin(index, ADD_ONE)
    drop = mismatch & np.isin(index, DROP_ONE)
    flagged = mismatch & ~add & ~drop & ~np.isin(index, TOGGLE_ONLY)
    corrected = count + add - drop
    total = (STATES * corrected + (index - 1) % STATES) % STAGE2_MODULUS
    return total, flagged


def dout(d1, c2, p2, t2):
    """Converter words DOUT(n) = 18*D1(n) - D2(n) + D2(n-1) from the raw samples.

    D1 and D2 are the first differences of the stage-1 count and of the decoded
    stage-2 total phase. The first two samples have no DOUT, so the result is two
    shorter."""
    d1 = np.asarray(d1, dtype=np.int64)
    if d1.size < 3 or any(np.asarray(word).size != d1.size for word in (c2, p2, t2)):
        raise ValueError("need three or more samples of equal length")
    if np.any((d1 < 0) | (d1 >= STAGE1_MODULUS)):
        raise ValueError("stage-1 count out of range")
    total, _ = stage2_decode(c2, p2, t2)
    first = np.diff(d1) % STAGE1_MODULUS
    second = np.diff(total) % STAGE2_MODULUS
    return STATES * first[1:] - second[1:] + second[:-1]
