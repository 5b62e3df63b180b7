"""Code error, DNL/INL and spectral figures of divsar's conversions."""

import math
import re

import numpy as np
from scipy import fft

BITS = 8
LSB_V = 6.25e-3
VREF = 0.8


class MeasurementError(ValueError):
    pass


# Static levels

def level_codes(count=64, first=2, step=4):
    return [first + step * index for index in range(count)]


def code_centre_volts(code, bits=BITS, lsb=LSB_V):
    """Differential input at the centre of a code of an ideal converter with no fitted gain or offset."""
    return (code + 0.5 - 2 ** (bits - 1)) * lsb


def decode(bits_msb_first):
    """Output code from decisions listed MSB first."""
    bits = [int(bit) for bit in bits_msb_first]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasurementError(f"decisions must be 0 or 1, got {bits_msb_first!r}")
    return int("".join(str(bit) for bit in bits), 2)


def code_errors(codes, expected):
    codes = np.asarray(codes, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if codes.shape != expected.shape or codes.size == 0:
        raise MeasurementError(f"{codes.size} codes for {expected.size} levels")
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("a code is missing")
    return codes - expected


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no values, or a value that is not a number")
    return float(values[np.argmax(np.abs(values))])


# Linearity from a sine histogram

def dnl_inl_from_sine(codes, bits=BITS):
    """DNL of codes 1 to 2^bits - 2 and INL of transitions 1 to 2^bits - 1, in LSB, end points fitted, from the code density of a sine that overloads both ends."""
    codes = np.asarray(codes)
    if codes.size < 16 * 2 ** bits:
        raise MeasurementError(f"a record of {codes.size} samples is too short for a {bits}-bit histogram")
    if codes.min() < 0 or codes.max() >= 2 ** bits:
        raise MeasurementError("a code lies outside the converter's range")
    counts = np.bincount(codes.astype(int), minlength=2 ** bits).astype(float)

    # Without hits in both end codes the sine's peaks are unknown, and the arcsine law would put
    # them at the last codes it reached
    if counts[0] == 0 or counts[-1] == 0:
        raise MeasurementError("the record does not overload both end codes, so a histogram cannot measure it")
    cumulative = np.cumsum(counts) / counts.sum()

    # Transition levels of a sine follow the inverse of its arcsine distribution
    transitions = -np.cos(np.pi * cumulative[:-1])
    ideal = (transitions[-1] - transitions[0]) / (transitions.size - 1)
    dnl = np.diff(transitions) / ideal - 1
    inl = (transitions - transitions[0]) / ideal - np.arange(transitions.size)
    return dnl, inl


# Spectrum of a coherent record

def coherent_spectrum(record, cycles, samples, harmonics=7):
    """SNDR, SFDR and ENOB of a coherently sampled sine, all bins but DC in the noise."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size != samples:
        raise MeasurementError(f"the record holds {record.size} samples, not {samples}")
    if not np.all(np.isfinite(record)):
        raise MeasurementError("the record holds a value that is not a number")
    if math.gcd(int(cycles), int(samples)) != 1 or not 0 < cycles < samples / 2:
        raise MeasurementError(f"{cycles} cycles in {samples} samples is not a coherent record")

    power = np.abs(fft.rfft(record - record.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    noise = power.sum() - signal
    if signal <= 0 or noise <= 0:
        raise MeasurementError("the record has no signal or no noise")

    spurs = power.copy()
    spurs[cycles] = 0.0
    sndr = 10 * np.log10(signal / noise)
    sfdr = 10 * np.log10(signal / spurs.max())
    aliased = [_alias(order * cycles, samples) for order in range(2, harmonics + 1)]
    thd = 10 * np.log10(sum(power[index] for index in aliased) / signal)
    return {"sndr_db": float(sndr), "sfdr_db": float(sfdr), "thd_db": float(thd), "enob": float((sndr - 1.76) / 6.02)}


def _alias(bin_index, samples):
    folded = bin_index % samples
    return folded if folded <= samples // 2 else samples - folded


# Bench output

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def read_figures(text, names):
    """The last value printed for each name as 'name = number'; a missing or garbled value fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{name} was not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise MeasurementError(f"{name} = {found[name]} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{name} = {found[name]} is not a finite number")
        values[name] = value
    return values


# Comparator trim

def trim_figures(thresholds, pairs):
    """Reach from code 0, largest step and wrong-way steps of a trim, thresholds in mV keyed by code.

    pairs lists the adjacent codes (lower, upper) whose step is judged. A larger code must raise the
    threshold, so a negative step counts as wrong-way.
    """
    if not pairs:
        raise MeasurementError("no code pairs to judge")
    codes = {code for pair in pairs for code in pair} | {0, min(thresholds), max(thresholds)}
    missing = [code for code in codes if code not in thresholds or not math.isfinite(thresholds[code])]
    if missing:
        raise MeasurementError(f"no threshold at codes {sorted(missing)}")
    for lower, upper in pairs:
        if upper != lower + 1:
            raise MeasurementError(f"codes {lower} and {upper} are not adjacent")
    steps = [thresholds[upper] - thresholds[lower] for lower, upper in pairs]
    zero = thresholds[0]
    return {"range_mv": min(thresholds[max(thresholds)] - zero, zero - thresholds[min(thresholds)]),
            "step_mv": max(abs(step) for step in steps),
            "nonmonotonic_steps": sum(1 for step in steps if step < 0)}
