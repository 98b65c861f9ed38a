import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.dcf import dout, ring_phase, stage2_decode, stage2_total
from model.loop import Converter, ring_register, stage2_words
from model.spectrum import inband_rms, shaping_slope

F_LOW, F_HIGH, T = 0.7e9, 1.4e9, 10e-9
STATES_PER_COUNT = 18
ROOT = Path(__file__).resolve().parent.parent

# RING PHASE

@pytest.mark.parametrize("register, index", [(0b010101010, 0), (0b010101011, 1), (0b010101001, 2),
                                             (0b101010101, 9), (0b101010100, 10), (0b110101010, 17)])
def test_ring_phase_of_known_registers(register, index):
    assert ring_phase(register) == index


def test_ring_phase_walks_all_eighteen_states_in_order():
    registers = [ring_register(index) for index in range(18)]
    assert list(ring_phase(registers)) == list(range(18))
    assert len(set(registers)) == 18


def test_each_state_flips_one_node():
    registers = [ring_register(index) for index in range(19)]
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(registers, registers[1:]))


@pytest.mark.parametrize("bad", [512, -1, [3, 600]])
def test_ring_phase_rejects_words_out_of_range(bad):
    with pytest.raises(ValueError):
        ring_phase(bad)


# STAGE-2 TOTAL

@pytest.mark.parametrize("count, index, total", [(0, 1, 0), (0, 0, 17), (1, 1, 18), (1, 0, 35),
                                                 (7, 17, 142), (7, 0, 143), (0, 17, 16)])
def test_stage2_total_of_known_words(count, index, total):
    assert stage2_total(count, ring_register(index)) == total


def test_stage2_total_advances_one_state_at_a_time_through_the_counter_step():
    totals = [int(stage2_total(*stage2_words(states))) for states in range(300)]
    assert np.all(np.diff(totals) % 144 == 1)


# STAGE-2 DECODE

def toggle_of(c2, p2):
    """Toggle of a consistent word: c2[0] xor toggle is the phase-0 bit."""
    return (np.asarray(c2) ^ np.asarray(p2)) & 1


def test_consistent_words_decode_as_the_counter_says():
    states = np.arange(300)
    c2, p2 = (np.array(column) for column in zip(*(stage2_words(s) for s in states)))
    total, flagged = stage2_decode(c2, p2, toggle_of(c2, p2))
    assert np.array_equal(total, stage2_total(c2, p2))
    assert not np.any(flagged)


@pytest.mark.parametrize("index, slip", [(1, -1), (2, -1), (3, -1), (17, +1), (0, +1)])
def test_counter_slips_next_to_its_edge_are_mended(index, slip):
    # Counter one short just after its edge, one ahead just before; the toggle keeps the true parity
    for count in range(8):
        true_count, register = stage2_words(STATES_PER_COUNT * count + index)
        toggle = toggle_of(true_count, register)
        slipped = (true_count + slip) % 8
        total, flagged = stage2_decode([slipped], [register], [toggle])
        assert total[0] == stage2_total(true_count, register)
        assert not flagged[0]
        assert stage2_total(slipped, register) != total[0]


@pytest.mark.parametrize("index", [4, 5, 8, 9, 13, 16])
def test_mismatch_away_from_the_edge_is_flagged_and_the_counter_kept(index):
    count, register = stage2_words(STATES_PER_COUNT * 5 + index)
    toggle = toggle_of(count, register) ^ 1
    total, flagged = stage2_decode([count], [register], [toggle])
    assert flagged[0]
    assert total[0] == stage2_total(count, register)


@pytest.mark.parametrize("index", [10, 11, 12])
def test_late_toggle_after_the_falling_edge_keeps_the_counter_unflagged(index):
    # The counter steps only on the rising edge, so a stale toggle after node 0 falls leaves it right
    for count in range(8):
        _, register = stage2_words(STATES_PER_COUNT * count + index)
        toggle = toggle_of(count, register) ^ 1
        total, flagged = stage2_decode([count], [register], [toggle])
        assert total[0] == stage2_total(count, register)
        assert not flagged[0]


def test_late_carry_into_the_upper_bits_passes_the_check():
    # Bit 0 has stepped from 7 to 0 but bits 1 and 2 still read 1: the word looks consistent and
    # decodes two periods short, so the counter's clock latch, not the check, must prevent it
    true_count, register = next(words for words in (stage2_words(states) for states in range(300))
                                if words[0] == 0 and ring_phase(words[1]) == 1)
    late = 0b110
    total, flagged = stage2_decode([late], [register], [toggle_of(true_count, register)])
    assert not flagged[0]
    assert (stage2_total(true_count, register) - total[0]) % 144 == 2 * STATES_PER_COUNT


@pytest.mark.parametrize("counted", [False, True])
def test_node0_behind_node1_at_the_counter_edge_reads_as_index_2(counted):
    # Ring 2 stopped with node 0 mid-swing: node 1 has switched, node 0 reads low, and the
    # counter may or may not have taken the edge (the word seen in the loop run was p2 = 168)
    for count in range(8):
        true_count, register = stage2_words(STATES_PER_COUNT * count + 2)
        toggle = toggle_of(true_count, register)
        late = register ^ 1
        read_count = true_count if counted else (true_count - 1) % 8
        total, flagged = stage2_decode([read_count], [late], [toggle])
        assert total[0] == stage2_total(true_count, register)
        assert not flagged[0]
        assert ring_phase(late) == 17


def test_node0_behind_node1_at_the_toggle_edge_reads_as_index_11():
    for count in range(8):
        true_count, register = stage2_words(STATES_PER_COUNT * count + 11)
        late = register ^ 1
        stale_toggle = toggle_of(true_count, register) ^ 1
        total, flagged = stage2_decode([true_count], [late], [stale_toggle])
        assert total[0] == stage2_total(true_count, register)
        assert not flagged[0]
        assert ring_phase(late) == 8


def test_node0_behind_node1_leaves_dout_as_the_ring_ran():
    states = 7 * np.arange(1, 12) + 30
    c2, p2 = (np.array(column) for column in zip(*(stage2_words(s) for s in states)))
    t2 = toggle_of(c2, p2)
    clean = dout(np.arange(states.size) % 32, c2, p2, t2)
    late_c2, late_p2 = c2.copy(), p2.copy()
    at = 5
    late_c2[at], late_p2[at] = stage2_words(STATES_PER_COUNT * 4 + 2)
    late_c2[at] = (late_c2[at] - 1) % 8
    late_p2[at] ^= 1
    moved = states.copy()
    moved[at] = STATES_PER_COUNT * 4 + 2
    c2[at], p2[at] = stage2_words(moved[at])
    t2[at] = toggle_of(c2[at], p2[at])
    expected = dout(np.arange(states.size) % 32, c2, p2, t2)
    got = dout(np.arange(states.size) % 32, late_c2, late_p2, t2)
    assert np.array_equal(got, expected)
    assert not np.array_equal(expected, clean)


def test_other_single_node_disagreements_are_not_mended():
    # Only node 0 can lag its neighbour when the ring stops; a word with node 4 out of order stays as read
    _, register = stage2_words(STATES_PER_COUNT * 2 + 3)
    odd = register ^ (1 << 4)
    total, _ = stage2_decode([2], [odd], [toggle_of(2, odd)])
    assert total[0] == stage2_total(2, odd)


def test_slip_is_mended_in_the_direction_of_the_edge():
    # The same lost parity adds a count at index 1 and drops one at index 0
    count, register_after = stage2_words(STATES_PER_COUNT * 3 + 1)
    _, register_before = stage2_words(STATES_PER_COUNT * 3)
    after, _ = stage2_decode([count], [register_after], [toggle_of(count, register_after) ^ 1])
    before, _ = stage2_decode([count], [register_before], [toggle_of(count, register_before) ^ 1])
    assert after[0] == (stage2_total(count, register_after) + 18) % 144
    assert before[0] == (stage2_total(count, register_before) - 18) % 144


@pytest.mark.parametrize("c2, p2, t2", [([8], [170], [0]), ([-1], [170], [0]), ([1], [512], [0]),
                                        ([1], [170], [2]), ([1, 2], [170, 170], [0])])
def test_decode_rejects_garbled_words(c2, p2, t2):
    with pytest.raises(ValueError):
        stage2_decode(c2, p2, t2)


def test_rtl_decode_matches_the_mirror_on_every_word(tmp_path):
    c2, p2, t2 = (column.ravel() for column in np.meshgrid(np.arange(8), np.arange(512), np.arange(2),
                                                            indexing="ij"))
    stimulus = tmp_path / "words.hex"
    stimulus.write_text("".join(f"{c << 10 | p << 1 | t:04x}\n" for c, p, t in zip(c2, p2, t2)))
    binary = tmp_path / "pll_dcf_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), "-s", "pll_dcf_tb",
                    str(ROOT / "tests" / "cases" / "pll_dcf_tb.sv"), str(ROOT / "rtl" / "pll_dcf.sv"),
                    str(ROOT / "rtl" / "pll_prefix_adder.sv"), str(ROOT / "rtl" / "pll_carry_save.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}"],
                            check=True, capture_output=True, text=True)
    rows = np.array([[int(value) for value in line.split()] for line in result.stdout.splitlines()
                     if line and line[0].isdigit()])
    total, flagged = stage2_decode(c2, p2, t2)
    assert rows.shape == (c2.size, 2)
    assert np.array_equal(rows[:, 0], total)
    assert np.array_equal(rows[:, 1], flagged.astype(int))
    assert 0 < np.count_nonzero(flagged) < c2.size


# DOUT

def words_for(first_steps, second_steps, start=(29, 100)):
    """Raw words whose stage-1 count and stage-2 phase advance by the given steps."""
    count = np.concatenate([[start[0]], start[0] + np.cumsum(first_steps)])
    states = np.concatenate([[start[1]], start[1] + np.cumsum(second_steps)])
    c2, p2 = (np.array(column) for column in zip(*(stage2_words(s) for s in states)))
    return count % 32, c2, p2, toggle_of(c2, p2)


def test_dout_of_steady_words_through_counter_wraps():
    assert list(dout(*words_for([10] * 6, [27] * 6))) == [180] * 5


def test_dout_signs_of_each_difference():
    # One more stage-1 period adds 18; one more stage-2 state subtracts 1 now and adds 1 next
    assert list(dout(*words_for([10, 10, 11, 10, 10], [27, 27, 27, 28, 27]))) == [180, 198, 179, 181]


def test_dout_mends_a_late_counter():
    d1, c2, p2, t2 = words_for([10] * 6, [27] * 6, start=(29, 1))
    late = np.flatnonzero(np.isin(ring_phase(p2), (1, 2)))
    assert late.size
    c2 = c2.copy()
    c2[late[0]] = (c2[late[0]] - 1) % 8
    assert list(dout(d1, c2, p2, t2)) == [180] * 5


def test_dout_needs_three_equal_samples():
    with pytest.raises(ValueError):
        dout([1, 2], [0, 0], [170, 170], [0, 0])
    with pytest.raises(ValueError):
        dout([1, 2, 3], [0, 0], [170, 170, 170], [0, 0, 0])
    with pytest.raises(ValueError):
        dout([1, 2, 3], [0, 0, 0], [170, 170, 170], [0, 0])
    with pytest.raises(ValueError):
        dout([], [], [], [])
    with pytest.raises(ValueError):
        dout([1, 2, 3], [0, 0, 0], [170, 170, 999], [0, 0, 0])
    with pytest.raises(ValueError):
        dout([1, 2, 40], [0, 0, 0], [170, 170, 170], [0, 0, 0])
    with pytest.raises(TypeError):
        dout([1, 2, 3], [0, 0, 0], [170, 170, 170])


# CONVERTER TRANSFER AND SHAPING

def convert(tin, phases=(0.3125, 0.5)):
    converter = Converter(F_LOW, F_HIGH, *phases)
    words = []
    for pulse in tin:
        words.append(converter.convert(pulse))
        converter.run(pulse, T)
    return dout(*np.array(words).T)


def ideal(tin):
    """DOUT(n) in codes for the TIN pulse that ended before REF(n)."""
    return 18 * (F_LOW * T + (F_HIGH - F_LOW) * np.asarray(tin))


@pytest.mark.parametrize("pulse, expected", [(5.0e-9, 189.0), (5.4e-9, 194.04), (4.6e-9, 183.96)])
def test_mean_dout_of_a_constant_pulse(pulse, expected):
    words = convert(np.full(258, pulse))
    assert np.mean(words) == pytest.approx(expected, abs=0.05)
    assert np.ptp(words) <= 4


def sinusoidal_tin(count=1026, cycles=37):
    n = np.arange(count)
    return 5e-9 + 2e-9 * np.sin(2 * np.pi * cycles * n / (count - 2))


def test_dout_follows_a_sinusoidal_pulse_with_second_order_shaped_error():
    tin = sinusoidal_tin()
    error = convert(tin) - ideal(tin[1:-1])
    assert abs(np.mean(error)) < 0.05
    assert np.max(np.abs(error)) <= 2
    assert np.std(error) == pytest.approx(np.sqrt(6 / 12), rel=0.05)
    assert shaping_slope(error, 1 / T, 0.5e6, 5e6) == pytest.approx(40, abs=6)


def test_dropping_stage2_leaves_first_order_shaping():
    tin = sinusoidal_tin(4098, 149)
    converter = Converter(F_LOW, F_HIGH)
    counts = []
    for pulse in tin:
        counts.append(converter.convert(pulse)[0])
        converter.run(pulse, T)
    error = 18 * (np.diff(counts) % 32) - ideal(tin[:-1])
    assert shaping_slope(error, 1 / T, 0.5e6, 5e6) == pytest.approx(20, abs=6)


def test_inband_quantization_of_the_converter_model():
    # Uniform quantization of one code, shaped by (1 - 1/z)^2, below 2 MHz
    tin = sinusoidal_tin()
    error = convert(tin) - ideal(tin[1:-1])
    expected = np.sqrt(2 / 12 * T * (2 * np.pi * T) ** 4 * 2e6 ** 5 / 5)
    assert inband_rms(error, 1 / T, 2e6) == pytest.approx(expected, rel=0.3)
