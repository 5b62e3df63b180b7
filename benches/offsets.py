"""Bit comparators against the reference, before and after a transistor trim search."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from divsar.comparator_search import SimulationError, cancel  # noqa: E402


def main():
    # make mc asks for all nine comparators; the offsets rows judge the first bit comparator
    count = int(os.environ.get("DIVSAR_COMPARATORS", "2"))
    try:
        offsets, codes, residuals = cancel(count)
    except SimulationError as error:
        print(f"offsets: {error}", file=sys.stderr)
        return 1
    for index in range(1, count):
        print(f"comparator {index}: {offsets[index]:+.3f} mV against the reference before trim, "
              f"code {codes[index]:+d}, {residuals[index]:+.3f} mV after")
    print(f"trim_code = {codes[1]}")
    print(f"raw_mv = {offsets[1]:.4f}")
    print(f"trimmed_mv = {residuals[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
