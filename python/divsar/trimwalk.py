"""Tests that walk a comparator's trim bus: a code, and a residue placed between two codes' thresholds.

A test reads OUTP (1) where its code's threshold lies below the residue. Codes and residues are in
trim steps here; the bench places each residue between the measured thresholds of its two codes.
"""

import dataclasses
import math

from divsar import trimcode


@dataclasses.dataclass(frozen=True)
class Test:
    """A code and a residue halfway between the thresholds of codes first and second."""
    code: int
    first: int
    second: int

    @property
    def residue(self):
        return (self.first + self.second) / 2

    @property
    def expected(self):
        return int(self.code < self.residue)


def _one_hot(weight, reach, sign):
    """A bit alone, with the residue between its code and code 0, or as far out as the reach allows."""
    if weight / 2 <= reach:
        return Test(sign * weight, 0, sign * weight)
    near = math.floor(reach - 0.5)
    if near < 0:
        raise ValueError(f"a reach of {reach} steps leaves no residue beside code 0")
    return Test(sign * weight, sign * near, sign * (near + 1))


def plan(reach, bits=None):
    """Tests in which every magnitude line and the sign line decide a reading, within reach steps of code 0.

    Bits go in pairs from the top. A pair's code holds both bits and its residue lies halfway
    between that code and the code without the lower bit, so clearing either bit crosses it. A pair
    that does not fit in the reach becomes two one-hot tests. Tests alternate between negative and
    positive codes, so both readings and both sign values occur.
    """
    bits = trimcode.MAGNITUDE_BITS if bits is None else bits
    tests = []
    for top in range(bits - 1, -1, -2):
        sign = -1 if len(tests) % 2 == 0 else 1
        high = 2 ** top
        low = 2 ** (top - 1) if top > 0 else 0
        if low and high + low / 2 <= reach:
            tests.append(Test(sign * (high + low), sign * high, sign * (high + low)))
            continue
        tests.append(_one_hot(high, reach, sign))
        if low:
            tests.append(_one_hot(low, reach, -sign))
    return tests


def lines_to_code(lines):
    """Signed code from bus lines, sign first; a negative zero reads as zero."""
    magnitude = int("".join(str(line) for line in lines[1:]), 2)
    return -magnitude if lines[0] and magnitude else magnitude


def faults(bits=None):
    """Wiring slips of one bus, each a function from the intended lines to the lines the comparator gets."""
    bits = trimcode.MAGNITUDE_BITS if bits is None else bits
    slips = {}
    for line in range(bits + 1):
        slips[f"line {bits - line} tied low"] = lambda lines, line=line: lines[:line] + [0] + lines[line + 1:]
    slips["magnitude reversed"] = lambda lines: lines[:1] + lines[1:][::-1]
    slips["bus reversed"] = lambda lines: lines[::-1]
    slips["sign inverted"] = lambda lines: [1 - lines[0]] + lines[1:]
    return slips


def lines_of(code, bits):
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> shift) & 1 for shift in range(bits - 1, -1, -1)]


def caught(tests, bits=None, base=0):
    """Names of the slips that change at least one reading of tests, with thresholds one step a code.

    A bus swapped with an idle comparator's delivers the base code to every test.
    """
    bits = trimcode.MAGNITUDE_BITS if bits is None else bits
    found = set()
    for name, slip in faults(bits).items():
        if any(int(lines_to_code(slip(lines_of(test.code, bits))) < test.residue) != test.expected for test in tests):
            found.add(name)
    if any(int(base < test.residue) != test.expected for test in tests):
        found.add("swapped")
    return found


def input_crossing(inputs, readings):
    """Input at which a comparator's reading steps from 0 to 1 as the input rises, midway between the two inputs.

    The readings must change over exactly once, from 0 below to 1 above, inside the inputs given.
    """
    if len(inputs) < 2 or len(inputs) != len(readings) or sorted(inputs) != list(inputs) or len(set(inputs)) != len(inputs):
        raise ValueError("the inputs must rise, with one reading each")
    if any(reading not in (0, 1) for reading in readings):
        raise ValueError(f"a reading that is not 0 or 1: {readings}")
    steps = [index for index in range(1, len(readings)) if readings[index] != readings[index - 1]]
    if len(steps) != 1 or readings[0] != 0:
        raise ValueError(f"the readings do not step once from 0 to 1: {readings}")
    return (inputs[steps[0] - 1] + inputs[steps[0]]) / 2


def interpolate(xs, ys, x):
    """Linear interpolation in rising xs, extended along the last segment beyond either end."""
    if len(xs) < 2 or len(xs) != len(ys) or any(right <= left for left, right in zip(xs, xs[1:])):
        raise ValueError("interpolation needs two or more rising points")
    segment = min(max(sum(1 for point in xs if point <= x) - 1, 0), len(xs) - 2)
    left, right = xs[segment], xs[segment + 1]
    return ys[segment] + (ys[segment + 1] - ys[segment]) * (x - left) / (right - left)
