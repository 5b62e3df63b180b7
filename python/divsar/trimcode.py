"""Sign-and-magnitude trim code of one comparator and its bus lines."""

MAGNITUDE_BITS = 7
CODE_MAX = 2 ** MAGNITUDE_BITS - 1
CODE_MIN = -CODE_MAX
LINES = MAGNITUDE_BITS + 1


def bits(code):
    """Bus lines from the sign down to the magnitude's LSB, as 0 and 1; the sign is 1 for a negative code."""
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"trim code {code} is outside {CODE_MIN} ... {CODE_MAX}")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> shift) & 1 for shift in range(MAGNITUDE_BITS - 1, -1, -1)]


def pins(prefix):
    """Net names of the bus in subcircuit order, e.g. trim7_6 ... trim7_0."""
    return [f"{prefix}_{line}" for line in range(LINES - 1, -1, -1)]
