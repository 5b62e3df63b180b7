import pytest

from divsar import trimcode


def test_sign_and_magnitude_lines():
    assert trimcode.bits(0) == [0] + [0] * trimcode.MAGNITUDE_BITS
    assert trimcode.bits(1) == [0] + [0] * (trimcode.MAGNITUDE_BITS - 1) + [1]
    assert trimcode.bits(-1) == [1] + [0] * (trimcode.MAGNITUDE_BITS - 1) + [1]
    assert trimcode.bits(trimcode.CODE_MAX) == [0] + [1] * trimcode.MAGNITUDE_BITS
    assert trimcode.bits(-2) != trimcode.bits(2)


def test_magnitude_msb_comes_first():
    top = 2 ** (trimcode.MAGNITUDE_BITS - 1)
    assert trimcode.bits(top)[1] == 1
    assert sum(trimcode.bits(top)) == 1


def test_code_outside_the_range_fails():
    with pytest.raises(ValueError):
        trimcode.bits(trimcode.CODE_MAX + 1)
    with pytest.raises(ValueError):
        trimcode.bits(trimcode.CODE_MIN - 1)


def test_pins_follow_the_bits():
    names = trimcode.pins("trim7")
    assert len(names) == trimcode.LINES
    assert names[0] == f"trim7_{trimcode.LINES - 1}" and names[-1] == "trim7_0"
