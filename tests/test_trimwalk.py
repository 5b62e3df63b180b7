import pytest

from divsar import trimcode, trimwalk



def slips(bits=None):
    return set(trimwalk.faults(bits)) | {"swapped"}


@pytest.mark.parametrize("bits", [6, 7])
@pytest.mark.parametrize("reach", [1.5, 2.5, 6, 13.6, 28.4, 58, 120])
def test_every_slip_changes_a_reading(bits, reach):
    tests = trimwalk.plan(reach, bits)
    assert trimwalk.caught(tests, bits) == slips(bits)
    assert all(abs(test.residue) <= reach for test in tests)
    assert {test.expected for test in tests} == {0, 1}


def test_default_width_follows_the_encoder():
    tests = trimwalk.plan(58)
    assert max(abs(test.code) for test in tests) <= trimcode.CODE_MAX
    assert trimwalk.caught(tests) == slips()


def test_a_reading_follows_the_residue():
    assert trimwalk.Test(-3, -2, -3).expected == 1
    assert trimwalk.Test(3, 2, 3).expected == 0
    assert trimwalk.Test(12, 8, 12).residue == 10


def test_lines_decode_with_negative_zero():
    assert trimwalk.lines_to_code([1, 0, 0, 0]) == 0
    assert trimwalk.lines_to_code([1, 0, 1, 1]) == -3
    assert trimwalk.lines_to_code(trimwalk.lines_of(-5, 3)) == -5


def test_a_plan_without_the_top_bit_misses_a_slip():
    tests = [test for test in trimwalk.plan(58, 6) if abs(test.code) < 32]
    assert "line 5 tied low" not in trimwalk.caught(tests, 6)


def test_no_room_beside_zero_fails():
    with pytest.raises(ValueError):
        trimwalk.plan(0.2, 6)


def test_input_crossing_between_the_two_inputs():
    inputs = [-1.0, -0.5, 0.0, 0.5, 1.0, 1.5]
    assert trimwalk.input_crossing(inputs, [0, 0, 0, 1, 1, 1]) == pytest.approx(0.25)
    assert trimwalk.input_crossing(inputs, [0, 0, 0, 0, 0, 1]) == pytest.approx(1.25)


@pytest.mark.parametrize("readings", [[1, 1, 1, 0, 0, 0], [0, 0, 0, 0, 0, 0], [1] * 6, [0, 1, 0, 1, 1, 1], [0, 0, None, 1, 1, 1], [0, 1]])
def test_input_crossing_refuses_other_readings(readings):
    with pytest.raises(ValueError):
        trimwalk.input_crossing([-1.0, -0.5, 0.0, 0.5, 1.0, 1.5], readings)


def test_input_crossing_needs_rising_inputs():
    with pytest.raises(ValueError):
        trimwalk.input_crossing([0.0, 1.0, 0.5], [0, 1, 1])


def test_interpolate_inside_and_beyond():
    xs, ys = [0.0, 0.1, 0.4], [0.0, -0.5e-3, -1.9e-3]
    assert trimwalk.interpolate(xs, ys, 0.0) == pytest.approx(0.0)
    assert trimwalk.interpolate(xs, ys, 0.05) == pytest.approx(-0.25e-3)
    assert trimwalk.interpolate(xs, ys, 0.2) == pytest.approx(-0.5e-3 - 1.4e-3 / 3)
    assert trimwalk.interpolate(xs, ys, 0.4) == pytest.approx(-1.9e-3)
    assert trimwalk.interpolate(xs, ys, 0.7) == pytest.approx(-3.3e-3)
    assert trimwalk.interpolate(xs, ys, -0.1) == pytest.approx(0.5e-3)


def test_interpolate_refuses_points_out_of_order():
    with pytest.raises(ValueError):
        trimwalk.interpolate([0.0, 0.4, 0.1], [0.0, 1.0, 2.0], 0.2)
    with pytest.raises(ValueError):
        trimwalk.interpolate([0.0], [0.0], 0.0)
