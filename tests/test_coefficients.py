import pytest

from model.coefficients import scaled, shifts, terms, value


@pytest.mark.parametrize("number, kind, field", [
    (1, "kp", 0x28),                  # 2^0 is power 8
    (0.75, "kp", 0x28 | 0x36 << 6),   # 0.75 is a tie, so 1 - 1/4
    (3, "kp", 0x2A | 0x38 << 6),      # 4 - 1
    (2 ** -9, "ki", 0x27),
    (-5.3, "kp", 0x3A | 0x38 << 6 | 0x36 << 12),   # -4 - 1 - 1/4
    (0, "kp", 0),
])
def test_known_fields(number, kind, field):
    assert terms(number, kind) == field


def test_a_remainder_at_half_the_smallest_term_rounds_up():
    assert terms(2 ** -9, "kp") == 0x20 | 0x30 << 6 | 0x20 << 12
    assert terms(2 ** -10, "kp") == 0


def test_powers_are_limited_to_the_kind():
    assert terms(383, "kp") == 0x2F | 0x2F << 6 | 0x2F << 12
    assert value(terms(383, "kp"), "kp") == 384
    with pytest.raises(ValueError):
        terms(385, "kp")
    with pytest.raises(ValueError):
        terms(1, "kd")
    with pytest.raises(ValueError):
        terms(float("nan"), "ki")


@pytest.mark.parametrize("field, kind, number", [
    (0x28 | 0x36 << 6, "kp", 0.75), (0x27, "ki", 2 ** -9), (0x2F, "ki", 0.5), (0x20, "ki", 2 ** -16),
    (0x1F | 0x0F << 6, "kp", 0.0), (0x3F << 12, "kp", -128.0),
])
def test_known_values(field, kind, number):
    assert value(field, kind) == number


def test_value_rejects_words_wider_than_a_field():
    with pytest.raises(ValueError):
        value(1 << 18, "kp")
    with pytest.raises(ValueError):
        value(-1, "ki")


@pytest.mark.parametrize("number", [1, 0.75, 1.5, 3.0625, 0.0234375, 17, -0.5])
def test_sums_of_three_powers_come_back_exactly(number):
    assert value(terms(number, "kp"), "kp") == number


def test_scaled_terms_are_integer_shifts():
    field = terms(3, "kp")
    assert shifts(field) == [(False, 10), (True, 8)]
    assert scaled(field, 8) == (1 << 18) - (1 << 16)
