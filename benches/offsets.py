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
        raw, codes, trimmed = cancel(count, seed=os.environ.get("SIGNOFF_SEED", "0"))
    except SimulationError as error:
        print(f"offsets: {error}", file=sys.stderr)
        return 1

    reference_raw, reference_zeroed = raw[0], trimmed[0]
    print(f"reference: {reference_raw:+.3f} mV before zeroing, code {codes[0]:+d}, {reference_zeroed:+.3f} mV after")
    for index in range(1, count):
        print(f"comparator {index}: {raw[index] - reference_raw:+.3f} mV against the reference before trim, "
              f"code {codes[index]:+d}, {trimmed[index] - reference_zeroed:+.3f} mV after")
    print(f"reference_raw_mv = {reference_raw:.4f}")
    print(f"reference_zeroed_mv = {reference_zeroed:.4f}")
    print(f"trim_code = {codes[1]}")
    print(f"raw_mv = {raw[1] - reference_raw:.4f}")
    print(f"trimmed_mv = {trimmed[1] - reference_zeroed:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
