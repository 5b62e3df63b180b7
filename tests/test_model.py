import dataclasses
import hashlib
import pathlib
import shutil

import numpy as np
import pytest

from divsar import measure, model
from divsar.measure import MeasurementError

needs_icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="iverilog is not installed")
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def ideal_codes(volts):
    return np.clip(np.floor(np.asarray(volts) / model.LSB_V) + 128, 0, 255).astype(int)


# Convergence

def test_convergence_is_the_last_exit_from_the_band():
    offsets = np.zeros((20000, 2))
    offsets[:3000, 0] = 0.010
    offsets[:7000, 1] = -0.004
    assert model.convergence(offsets) == 7000
    assert model.convergence(offsets[:, ::-1]) == 7000


def test_convergence_counts_a_small_wander_as_converged():
    offsets = np.full((20000, 1), 0.001)
    offsets[5000:6000] = -0.001
    assert model.convergence(offsets) == 0


def test_convergence_refuses_a_record_still_moving():
    offsets = np.linspace(0, 0.05, 20000)[:, None]
    with pytest.raises(MeasurementError):
        model.convergence(offsets)
    with pytest.raises(MeasurementError):
        model.convergence(np.zeros((100, 9)))


def test_offsets_take_the_reference_away():
    parameters = model.ideal()
    codes = np.zeros((3, model.COMPARATORS), dtype=int)
    codes[:, 0] = [0, 10, -20]
    codes[:, model.REFERENCE] = [0, 0, 5]
    offsets = model.offsets_against_reference(parameters, codes)
    assert offsets[:, 0] == pytest.approx([0.0, 0.010, -0.025])
    assert offsets[:, 1] == pytest.approx([0.0, 0.0, -0.005])


def test_trim_fields_decode_sign_and_magnitude():
    record = {f"trim{c}": np.array([0]) for c in range(model.COMPARATORS)}
    record["trim0"] = np.array([0x85])
    record["trim8"] = np.array([0x7F])
    codes = model.trim_codes(record)
    assert codes[0, 0] == -5
    assert codes[0, 8] == 127


# Sine fit

def test_sine_fit_reads_amplitude_and_offset():
    volts = model.sine(model.RECORD, 0.5) + 3 * model.LSB_V
    amplitude, offset = model.sine_fit(ideal_codes(volts))
    assert amplitude == pytest.approx(80.0, abs=0.1)
    assert offset == pytest.approx(3.0, abs=0.05)
    _, negative = model.sine_fit(ideal_codes(volts - 6 * model.LSB_V))
    assert negative == pytest.approx(-3.0, abs=0.05)


def test_sine_fit_refuses_a_truncated_record():
    with pytest.raises(MeasurementError):
        model.sine_fit(np.zeros(model.RECORD - 1))


def test_overload_record_has_coprime_cycles_and_enough_hits():
    count = model.overload_count()
    cycles = model.overload_cycles(count)
    assert np.gcd(count, cycles) == 1 and count / 2 - 20 < cycles < count / 2
    codes = ideal_codes(model.sine(count, 1.05 * model.FULL_SCALE_V, cycles=cycles, record=count))
    hits = np.bincount(codes, minlength=256)
    assert 95 < hits[128] < 110
    dnl, inl = measure.dnl_inl_from_sine(codes)
    assert np.abs(dnl).max() < 0.15 and np.abs(inl).max() < 0.15


# Parameters

def test_parameters_need_both_ends_of_the_trim():
    parameters = model.ideal(thresholds={c: {-127: 0.0, 0: 0.0} for c in range(model.COMPARATORS)})
    with pytest.raises(model.ModelError):
        parameters.lines()


def test_parameters_refuse_a_value_that_is_not_a_number():
    with pytest.raises(model.ModelError):
        model.ideal(noise_v=float("nan")).lines()


# Core model in Icarus

@needs_icarus
def test_ideal_core_converts_like_an_ideal_converter(tmp_path):
    image = model.compile_bench(tmp_path, model.calibration_sources(model.ROOT / "rtl"))
    volts = np.linspace(-0.81, 0.81, 300) + 0.1 * model.LSB_V
    record = model.simulate(image, model.ideal(), volts, tmp_path, "ramp", raw=True)
    assert np.array_equal(record["d"], ideal_codes(volts))
    assert record["done"].all() and record["refdone"].all()


@needs_icarus
def test_offset_moves_the_code_of_its_own_bit(tmp_path):
    image = model.compile_bench(tmp_path, model.calibration_sources(model.ROOT / "rtl"))
    # the MSB comparator 10 mV high: inputs just above zero read below mid-scale
    thresholds = {c: {-127: -0.127, 127: 0.127} for c in range(model.COMPARATORS)}
    thresholds[7] = {-127: -0.117, 127: 0.137}
    volts = np.array([0.005, 0.015, -0.005])
    record = model.simulate(image, model.ideal(thresholds=thresholds), volts, tmp_path, "offset", raw=True)
    assert list(record["d"] >> 7) == [0, 1, 0]


@needs_icarus
def test_slow_decision_leaves_its_bit_and_later_bits_at_zero(tmp_path):
    image = model.compile_bench(tmp_path, model.calibration_sources(model.ROOT / "rtl"))
    # a decision of 5 ns at 1 mV: the chain runs out of time after a few bits and DONE stays low
    parameters = model.ideal(decision_1mv_ns=5.0)
    record = model.simulate(image, parameters, np.array([0.79, -0.3]), tmp_path, "slow", raw=True)
    assert not record["done"].any()
    assert list(record["d"]) == [0b11100000, 0b01000000]


@needs_icarus
def test_calibration_pulls_comparators_onto_the_reference(tmp_path):
    image = model.compile_bench(tmp_path, model.calibration_sources(model.ROOT / "rtl"))
    offsets = [0.020, -0.015, 0.008, -0.004, 0.012, -0.009, 0.003, 0.006, 0.011]
    thresholds = {c: {-127: offsets[c] - 0.127, 127: offsets[c] + 0.127} for c in range(model.COMPARATORS)}
    parameters = model.ideal(thresholds=thresholds, noise_v=0.5e-3)
    record = model.simulate(image, parameters, model.sine(12000, model.calibration_amplitude()), tmp_path, "cal")
    codes = model.trim_codes(record)
    assert codes[model.PREAMBLE + model.ZEROING + 3, model.REFERENCE] == pytest.approx(-11, abs=2)
    remaining = model.offsets_against_reference(parameters, codes)[-1000:].mean(axis=0)
    assert np.abs(remaining).max() < 2.3e-3
    assert not record["valid"][: model.PREAMBLE + model.ZEROING].any()


# Fixed trims

def test_settled_codes_round_the_tail_mean():
    codes = np.zeros((6000, 2), dtype=int)
    codes[:1000, 0] = 40
    codes[1000:, 0] = np.tile([3, 4], 2500)
    codes[:, 1] = -7
    codes[-2000:, 1] = -8
    assert model.settled_codes(codes) == [4, -7]
    with pytest.raises(MeasurementError):
        model.settled_codes(codes[:100])


@needs_icarus
def test_static_core_holds_its_trims(tmp_path):
    image = model.compile_static(tmp_path)
    volts = np.linspace(-0.81, 0.81, 200) + 0.1 * model.LSB_V
    slots = np.arange(volts.size) % model.BITS
    record = model.simulate_static(image, model.ideal(), [0] * model.COMPARATORS, volts, slots, tmp_path, "ramp")
    assert np.array_equal(record["d"], ideal_codes(volts))
    assert record["done"].all() and record["refdone"].all()

    # the MSB comparator 10 codes (10 mV) high: inputs just above zero read below mid-scale
    trims = [0] * 7 + [10, 0]
    record = model.simulate_static(image, model.ideal(), trims, [0.005, 0.015, -0.005], [7, 7, 7], tmp_path, "trim")
    assert list(record["d"] >> 7) == [0, 1, 0]
    assert list(record["dref"]) == [1, 1, 0]


@needs_icarus
def test_parameter_step_and_zero_request(tmp_path):
    image = model.compile_bench(tmp_path, model.calibration_sources(model.ROOT / "rtl"))
    # the reference 10 mV high from conversion 2000, zeroed again by the burst requested at 2500
    shifted = {c: {-127: -0.127, 127: 0.127} for c in range(model.COMPARATORS)}
    shifted[model.REFERENCE] = {-127: -0.117, 127: 0.137}
    record = model.simulate(image, model.ideal(), model.sine(4000, model.calibration_amplitude()), tmp_path, "step",
                            step=(2000, model.ideal(thresholds=shifted)), request=2500)
    codes = model.trim_codes(record)
    assert codes[1999, model.REFERENCE] == pytest.approx(0, abs=1)
    assert codes[2499, model.REFERENCE] == codes[1999, model.REFERENCE]
    assert codes[-1, model.REFERENCE] == pytest.approx(-10, abs=1)
    assert record["zero"][2500:2500 + model.PREAMBLE + model.ZEROING + 4].sum() == model.ZEROING


def test_parameter_files_read_back_as_written(tmp_path):
    die = model.read_parameters(CASES / "model_typ_die.par")
    die.write(tmp_path / "again.par")
    assert (tmp_path / "again.par").read_text() == (CASES / "model_typ_die.par").read_text()


@needs_icarus
def test_records_of_a_typ_die_are_those_of_the_reference_model(tmp_path):
    """Digests of records that the core model gave before it was rewritten for speed, on a die from a
    typ sample's block runs: a raw overloading record, and a calibration with a parameter step and a
    zeroing request. A change of the core's arithmetic, even of its order, changes them."""
    image = model.compile_bench(tmp_path, model.calibration_sources(model.ROOT / "rtl"))
    die = model.read_parameters(CASES / "model_typ_die.par")

    def digest(record, columns):
        return hashlib.md5(np.stack([record[column] for column in columns]).astype(np.int64).tobytes()).hexdigest()

    overload = 600
    inputs = model.sine(overload, 1.05 * model.FULL_SCALE_V, cycles=model.overload_cycles(overload), record=overload)
    raw = model.simulate(image, die, inputs, tmp_path, "raw", raw=True)
    assert digest(raw, ["d", "dref", "done", "refdone"]) == "5f2db6c92744e251228b146f441ee8dc"
    assert not raw["valid"].any() and not raw["code"].any()

    quiet = dataclasses.replace(die, noise_v=0.0)
    run = model.simulate(image, die, model.sine(3000, model.calibration_amplitude()), tmp_path, "calibration",
                         step=(1500, quiet), request=2000)
    assert digest(run, model.COLUMNS) == "96cde8c944d2c12b8a5929d67d7aab77"
