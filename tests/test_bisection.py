import pytest

from divsar import bisection, trimcode
from divsar.comparator_search import trim_levels


# trim lines of code zero
def test_negative_zero_holds_the_sign_line_high():
    vdd = 1.2
    assert trim_levels(-0.0, vdd) == [vdd] + [0.0] * trimcode.MAGNITUDE_BITS
    assert trim_levels(0.0, vdd) == [0.0] * trimcode.LINES
    assert trim_levels(0, vdd) == [0.0] * trimcode.LINES


def test_negative_zero_and_a_negative_code_share_the_sign_line():
    vdd = 1.0
    assert trim_levels(-0.0, vdd)[0] == trim_levels(-5, vdd)[0] == vdd
    assert trim_levels(0.0, vdd)[0] == trim_levels(5, vdd)[0] == 0.0


def test_trim_levels_refuse_a_code_outside_the_range():
    with pytest.raises(ValueError):
        trim_levels(trimcode.CODE_MAX + 1, 1.2)


# bracket of a bisection
def test_bracket_of_an_ideal_bisection():
    threshold = 3.3e-3
    low, high = -0.05, 0.05
    inputs, decisions = [], []
    volts, step = 0.0, 0.025
    for _ in range(bisection.cycles_for(high - low, 0.2e-3)):
        above = volts > threshold
        inputs.append(volts)
        decisions.append(above)
        volts += -step if above else step
        step /= 2
    lower, upper = bisection.bracket(inputs, decisions, low, high)
    assert lower < threshold < upper
    assert upper - lower <= 0.2e-3


def test_bracket_skips_undecided_inputs_and_keeps_the_sides_apart():
    lower, upper = bisection.bracket([1.0, 3.0, 2.0, 2.5], [False, True, None, True], 0.0, 4.0)
    assert (lower, upper) == (1.0, 2.5)
    lower, upper = bisection.bracket([3.0, 1.0, 2.5, 2.0], [True, False, True, None], 0.0, 4.0)
    assert (lower, upper) == (1.0, 2.5)


def test_bracket_without_a_decision_of_one_side_reaches_the_window_edge():
    assert bisection.bracket([1.0, 2.0], [False, False], 0.0, 4.0) == (2.0, 4.0)
    assert bisection.bracket([1.0, 2.0], [True, True], 0.0, 4.0) == (0.0, 1.0)


def test_cycles_halve_the_window_to_the_resolution():
    assert bisection.cycles_for(0.1, 0.2e-3) == 9
    assert bisection.cycles_for(0.1, 0.1e-3) == 10
    assert bisection.cycles_for(0.4e-3, 0.2e-3) == 1
