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
