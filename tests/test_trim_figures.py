import pytest

from divsar import measure, trimcode
from divsar.measure import MeasurementError


def linear(step_mv=1.0, offset_mv=0.0):
    return {code: offset_mv + step_mv * code for code in range(trimcode.CODE_MIN, trimcode.CODE_MAX + 1)}


def test_linear_trim():
    figures = measure.trim_figures(linear(0.5, 3.0), trimcode.carries())
    assert figures["range_mv"] == pytest.approx(0.5 * trimcode.CODE_MAX)
    assert figures["step_mv"] == pytest.approx(0.5)
    assert figures["nonmonotonic_steps"] == 0


def weighted(msb_excess):
    """Thresholds of a binary trim of 1 mV per code whose magnitude MSB is off by msb_excess mV."""
    top = 2 ** (trimcode.MAGNITUDE_BITS - 1)
    return {code: (abs(code) + (msb_excess if abs(code) >= top else 0.0)) * (1 if code >= 0 else -1)
            for code in linear()}


def test_heavy_msb_steps_large_at_its_carry():
    figures = measure.trim_figures(weighted(2.5), trimcode.carries())
    assert figures["step_mv"] == pytest.approx(3.5)
    assert figures["nonmonotonic_steps"] == 0


def test_light_msb_steps_the_wrong_way_on_both_signs():
    figures = measure.trim_figures(weighted(-2.5), trimcode.carries())
    assert figures["step_mv"] == pytest.approx(1.5)
    assert figures["nonmonotonic_steps"] == 2


def test_range_is_the_smaller_direction():
    thresholds = {code: 2.0 * code if code > 0 else 1.0 * code for code in linear()}
    assert measure.trim_figures(thresholds, trimcode.carries())["range_mv"] == pytest.approx(trimcode.CODE_MAX)
    thresholds = {code: 1.0 * code if code > 0 else 2.0 * code for code in linear()}
    assert measure.trim_figures(thresholds, trimcode.carries())["range_mv"] == pytest.approx(trimcode.CODE_MAX)


def test_missing_or_garbled_threshold_fails():
    thresholds = linear()
    del thresholds[1]
    with pytest.raises(MeasurementError):
        measure.trim_figures(thresholds, trimcode.carries())
    thresholds = linear()
    thresholds[0] = float("nan")
    with pytest.raises(MeasurementError):
        measure.trim_figures(thresholds, trimcode.carries())
    with pytest.raises(MeasurementError):
        measure.trim_figures(linear(), [(3, 5)])


def test_carries_cover_every_order_and_the_sign():
    pairs = trimcode.carries()
    uppers = {upper for _, upper in pairs}
    for order in range(trimcode.MAGNITUDE_BITS):
        assert 2 ** order in uppers
    assert (-1, 0) in pairs and (0, 1) in pairs
    assert all(upper == lower + 1 for lower, upper in pairs)
