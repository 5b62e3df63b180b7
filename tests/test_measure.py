import numpy as np
import pytest

from divsar import measure
from divsar.measure import MeasurementError

SAMPLES = 4096
CYCLES = 2047


def quantise(volts, bits=8):
    """Ideal mid-rise converter of a differential input, full scale +/- VREF."""
    lsb = 2 * measure.VREF / 2 ** bits
    return np.clip(np.floor(volts / lsb) + 2 ** (bits - 1), 0, 2 ** bits - 1).astype(int)


def ideal_sine(amplitude=0.799, cycles=CYCLES, samples=SAMPLES, phase=0.3):
    time = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * cycles * time / samples + phase)


def test_ideal_sine_gives_quantisation_sndr():
    codes = quantise(ideal_sine())
    figures = measure.coherent_spectrum(codes, CYCLES, SAMPLES)
    assert figures["sndr_db"] == pytest.approx(6.02 * 8 + 1.76, abs=0.1)
    assert figures["enob"] == pytest.approx(8.0, abs=0.02)


def test_half_amplitude_loses_six_db():
    full = measure.coherent_spectrum(quantise(ideal_sine()), CYCLES, SAMPLES)["sndr_db"]
    half = measure.coherent_spectrum(quantise(ideal_sine(0.4)), CYCLES, SAMPLES)["sndr_db"]
    assert full - half == pytest.approx(6.0, abs=0.5)


def test_reversed_bit_order_fails():
    codes = quantise(ideal_sine())
    bits = [[(code >> shift) & 1 for shift in range(7, -1, -1)] for code in codes]
    assert [measure.decode(row) for row in bits] == list(codes)
    reversed_codes = [measure.decode(row[::-1]) for row in bits]
    assert measure.coherent_spectrum(reversed_codes, CYCLES, SAMPLES)["sndr_db"] < 20


def test_truncated_record_fails():
    codes = quantise(ideal_sine())
    with pytest.raises(MeasurementError):
        measure.coherent_spectrum(codes[:-1], CYCLES, SAMPLES)


def test_non_coherent_cycles_fail():
    with pytest.raises(MeasurementError):
        measure.coherent_spectrum(quantise(ideal_sine()), 2046, SAMPLES)


def test_third_harmonic_is_seen():
    time = np.arange(SAMPLES)
    record = np.sin(2 * np.pi * 101 * time / SAMPLES) + 1e-3 * np.sin(2 * np.pi * 303 * time / SAMPLES)
    figures = measure.coherent_spectrum(record, 101, SAMPLES)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["thd_db"] == pytest.approx(-60.0, abs=0.1)


def test_level_centres():
    codes = measure.level_codes()
    assert len(codes) == 64 and codes[0] == 2 and codes[-1] == 254
    assert measure.code_centre_volts(254) == pytest.approx(0.790625)
    assert measure.code_centre_volts(2) == pytest.approx(-0.784375)
    assert all(quantise(measure.code_centre_volts(code)) == code for code in range(256))


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.7]) == -0.7
    assert measure.worst([-0.7, 0.2]) == -0.7
    assert measure.worst([0.3, 1.0, -0.4]) == 1.0
    assert measure.worst([-0.4, 1.0, 0.3]) == 1.0


def test_code_errors():
    errors = measure.code_errors([2, 7, 9], [2, 6, 10])
    assert list(errors) == [0, 1, -1]
    with pytest.raises(MeasurementError):
        measure.code_errors([2, 6], [2, 6, 10])
    with pytest.raises(MeasurementError):
        measure.code_errors([2, float("nan")], [2, 6])


def test_decode_rejects_garbage():
    with pytest.raises(MeasurementError):
        measure.decode([1, 0, 2])
    with pytest.raises(MeasurementError):
        measure.decode([])


def test_ideal_histogram_is_flat():
    codes = quantise(ideal_sine(cycles=32767, samples=65536))
    dnl, inl = measure.dnl_inl_from_sine(codes)
    assert np.abs(dnl).max() < 0.1
    assert np.abs(inl).max() < 0.1


def test_missing_code_shows_as_dnl_of_minus_one():
    codes = quantise(ideal_sine(cycles=32767, samples=65536))
    codes = np.where(codes == 100, 101, codes)
    dnl, _ = measure.dnl_inl_from_sine(codes)
    assert dnl.min() == pytest.approx(-1.0, abs=0.05)
    assert np.argmin(dnl) == 100 - 1


def test_wide_code_shows_positive_dnl_and_inl_step():
    lsb = 2 * measure.VREF / 256
    volts = ideal_sine(cycles=32767, samples=65536)
    codes = quantise(np.where((volts > (140 - 128) * lsb) & (volts < (141 - 128) * lsb), (139.5 - 128) * lsb, volts))
    dnl, inl = measure.dnl_inl_from_sine(codes)
    assert dnl[139 - 1] == pytest.approx(1.0, abs=0.1)
    assert dnl[140 - 1] == pytest.approx(-1.0, abs=0.1)
    assert inl[140 - 1] == pytest.approx(1.0, abs=0.1)
    assert abs(inl[100]) < 0.1


def test_unclipped_sine_is_refused():
    codes = quantise(ideal_sine(amplitude=0.8 * 10 ** (-1 / 20), cycles=32767, samples=65536))
    with pytest.raises(MeasurementError, match="overload"):
        measure.dnl_inl_from_sine(codes)


def test_one_sided_overload_is_refused():
    codes = quantise(ideal_sine(amplitude=0.82, cycles=32767, samples=65536) - 0.05)
    assert codes.min() == 0 and codes.max() < 255
    with pytest.raises(MeasurementError):
        measure.dnl_inl_from_sine(codes)


def test_overloading_record_measures_a_half_lsb_code():
    lsb = 2 * measure.VREF / 256
    volts = ideal_sine(amplitude=0.84, cycles=21101, samples=42300, phase=0.1) + 0.3 * lsb
    # the transition into code 150 moved up by half an LSB: code 149 is wide, code 150 narrow
    codes = quantise(volts)
    codes = np.where((volts >= (150 - 128) * lsb) & (volts < (150.5 - 128) * lsb), 149, codes)
    dnl, inl = measure.dnl_inl_from_sine(codes)
    assert dnl[149 - 1] == pytest.approx(0.5, abs=0.1)
    assert dnl[150 - 1] == pytest.approx(-0.5, abs=0.1)
    assert inl[150 - 1] == pytest.approx(0.5, abs=0.1)
    assert np.abs(np.delete(dnl, [148, 149])).max() < 0.1


def test_short_histogram_fails():
    with pytest.raises(MeasurementError):
        measure.dnl_inl_from_sine(np.arange(256))


def test_read_figures():
    text = "delay_ns = 0.8\nnoise = 2\npower_uw = 410.5\npower_uw = 420.25 \n"
    assert measure.read_figures(text, ["delay_ns", "power_uw"]) == {"delay_ns": 0.8, "power_uw": 420.25}
    with pytest.raises(MeasurementError):
        measure.read_figures(text, ["code"])
    with pytest.raises(MeasurementError):
        measure.read_figures("code = failed\n", ["code"])
    with pytest.raises(MeasurementError):
        measure.read_figures("code = nan\n", ["code"])
