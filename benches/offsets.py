"""Bit comparator against the reference, before and after a transistor trim search."""

import sys

from comparator_search import SimulationError, cancel


def main():
    try:
        offsets, codes, residuals = cancel(2)
    except SimulationError as error:
        print(f"offsets: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {codes[1]}")
    print(f"raw_mv = {offsets[1]:.4f}")
    print(f"trimmed_mv = {residuals[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
