"""Sign-and-magnitude trim code of one comparator and its bus lines."""

MAGNITUDE_BITS = 7
CODE_MAX = 2 ** MAGNITUDE_BITS - 1
CODE_MIN = -CODE_MAX
LINES = MAGNITUDE_BITS + 1

# threshold move per code at typ, a first guess for the code searches
TYPICAL_STEP_MV = 0.9


def bits(code):
    """Bus lines from the sign down to the magnitude's LSB, as 0 and 1; the sign is 1 for a negative code."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} is outside {CODE_MIN} ... {CODE_MAX}")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> shift) & 1 for shift in range(MAGNITUDE_BITS - 1, -1, -1)]


def pins(prefix):
    """Net names of the bus in subcircuit order, e.g. trim7_6 ... trim7_0."""
    return [f"{prefix}_{line}" for line in range(LINES - 1, -1, -1)]


def carries():
    """Adjacent code pairs where the trim's step is checked: the sign change, each order of carry and the last code.

    A binary array's step into a multiple of 2^j depends on j alone, so each order is taken at its
    lowest place, on both signs. The step into the last code shows how far the trim compresses.
    """
    pairs = {(-1, 0), (0, 1), (CODE_MAX - 1, CODE_MAX), (CODE_MIN, CODE_MIN + 1)}
    for order in range(MAGNITUDE_BITS):
        upper = 2 ** order
        pairs.add((upper - 1, upper))
        pairs.add((-upper, -(upper - 1)))
    return sorted(pairs)
