import pathlib
from types import SimpleNamespace

import pytest

from divsar import model, model_blocks
from divsar.comparator_search import SimulationError


def block_figures(unit_charge=2.5e-15):
    """Block-run figures of a 50 fF unit, a 6.4 pF DAC side and a 25 fF switch, as ngspice signs them."""
    figures = {"unit_charge": unit_charge, "side_charge": 6.4e-13, "switch_charge": -2.3e-15, "zero_charge": -0.25e-15}
    figures.update({f"held{n}": 0.6 + level for n, level in enumerate(model_blocks.SWITCH_LEVELS)})
    figures.update({f"delay{units}": 0.4e-9 for units in model_blocks.DELAY_UNITS})
    figures.update({f"dip{n}": 0.8 - 1e-3 for n in range(len(model_blocks.DIP_TIMES_NS))})
    figures.update({"kick_before0": 0.05, "kick_after0": 0.04998, "kick_outp0": 1.2,
                    "kick_before1": -0.05, "kick_after1": -0.04997, "kick_outp1": 0.0})
    return figures


def parameters(blocks):
    corner = SimpleNamespace(vdd=1.2, vref=0.8, vcm=0.6, folder=pathlib.Path("."))
    thresholds = {c: {-127: -0.1, 0: 0.0, 127: 0.1} for c in range(model.COMPARATORS)}
    noise = {"input_noise_mv": 0.6, "input_cgg_ff": 7.0, "input_cgg_reset_ff": 3.3}
    return model_blocks.core_parameters(corner, thresholds, 0.8, 0.04, noise, blocks, 1)


def test_dac_capacitances_are_positive_and_the_gain_below_one():
    found = parameters(block_figures())
    assert found.unit_f == pytest.approx(50e-15)
    assert found.parasitic_f == pytest.approx(9 * 3.3e-15 + 23e-15 + 2.5e-15 + model_blocks.WIRE_F)
    gain = 2 ** (model.BITS - 1) * found.unit_f / ((2 ** (model.BITS - 1) - 1) * found.unit_f + found.parasitic_f)
    assert 0.99 < gain < 1.0
    assert found.vref_drop_v > 0
    assert found.kick_one_v < 0 < found.kick_zero_v


def test_a_unit_charge_of_the_wrong_sign_is_refused():
    with pytest.raises(SimulationError):
        parameters(block_figures(unit_charge=-2.5e-15))


# Threshold searches

def fake_searches(monkeypatch, miss=lambda code, shift: False):
    """search_comparator replaced by a die whose comparator c sits at c mV and steps 1.2 mV a code."""
    calls = []

    def search(corner, comparator, code=None, shift=None, kind="threshold"):
        calls.append((comparator, code, shift, kind))
        zero = comparator * 1e-3
        if code is None:
            return (zero,), [(1e-3 * (comparator + 1), 0.8)] * 3
        if miss(code, shift):
            raise model_blocks.bisection.WindowMiss(f"code {code} outside {shift}")
        step = 1.2e-3 * code if abs(code) == model_blocks.NEAR_CODE else 1.0e-3 * code
        return (zero, zero + step), [(1e-3 * (comparator + 1), 0.8 + 0.04 * comparator)] * 3

    monkeypatch.setattr(model_blocks, "search_comparator", search)
    monkeypatch.setattr(model_blocks.np, "polyfit", lambda x, y, degree: (0.04, 0.8))
    return calls


def test_far_windows_follow_the_near_slope_of_their_sign(tmp_path, monkeypatch):
    calls = fake_searches(monkeypatch)
    corner = SimpleNamespace(folder=tmp_path)
    thresholds, _, _, count = model_blocks.comparator_runs(corner, "+110 C ")
    assert count == model.COMPARATORS
    assert sorted(call[0] for call in calls) == list(range(model.COMPARATORS))
    assert {call[3] for call in calls} == {"+110 C threshold"}
    shifts = {call[1]: call[2] for call in calls if call[1] is not None}
    near = 1.2e-3 * model_blocks.NEAR_CODE * model_blocks.FAR_CODE / model_blocks.NEAR_CODE
    assert shifts[model_blocks.FAR_CODE] == pytest.approx((0.6 * near - 1e-3, 1.2 * near + 1e-3))
    assert shifts[-model_blocks.FAR_CODE] == pytest.approx((-1.2 * near - 1e-3, -0.6 * near + 1e-3))
    for comparator in range(model.COMPARATORS):
        assert thresholds[comparator][0] == pytest.approx(comparator * 1e-3)
        assert thresholds[comparator][127] - thresholds[comparator][0] == pytest.approx(0.127)
        assert thresholds[comparator][-32] - thresholds[comparator][0] == pytest.approx(-1.2e-3 * 32)


def test_a_far_code_outside_its_window_runs_again_in_the_wide_one(tmp_path, monkeypatch):
    calls = fake_searches(monkeypatch, miss=lambda code, shift: code == model_blocks.FAR_CODE
                          and shift != model_blocks.wide(model_blocks.FAR_CODE))
    thresholds, _, _, _ = model_blocks.comparator_runs(SimpleNamespace(folder=tmp_path))
    far = [call[2] for call in calls if call[1] == model_blocks.FAR_CODE]
    assert len(far) == 2 and far[1] == model_blocks.wide(model_blocks.FAR_CODE)
    assert thresholds[0][127] == pytest.approx(0.127)


def test_a_near_code_outside_its_window_fails(tmp_path, monkeypatch):
    fake_searches(monkeypatch, miss=lambda code, shift: code == -model_blocks.NEAR_CODE)
    with pytest.raises(model_blocks.bisection.WindowMiss):
        model_blocks.comparator_runs(SimpleNamespace(folder=tmp_path))
