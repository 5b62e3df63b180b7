"""Trim codes of the core's nine comparators from a transistor search at one corner."""

from divsar.comparator_search import Bench, straddle as straddle_search

NAMES = ["r", "7", "6", "5", "4", "3", "2", "1", "0"]


def straddle(corner, name="zero"):
    """The two adjacent codes whose thresholds lie either side of zero, with their thresholds in volts.

    Thresholds rise with the code, so on a zero input the first code reads OUTP and the second OUTN.
    """
    folder = corner.folder / "trim_search"
    folder.mkdir(parents=True, exist_ok=True)
    bench = Bench(1, name=name, header=corner.header, netlist=corner.netlist, folder=folder, vdd=corner.vdd, vcm=corner.vcm)
    _, pairs, thresholds = straddle_search(bench)
    return pairs[0], thresholds[0]


def search(corner, found=None):
    """The code that brings a comparator's threshold closest to zero at this corner, from straddle's result if given.

    The reference is zeroed so, and every bit comparator is then trimmed onto the reference. A run
    without mismatch holds nine copies of one circuit, so the bits take the reference's code.
    """
    pair, thresholds = found or straddle(corner)
    threshold, code = min(zip(thresholds, pair), key=lambda item: abs(item[0]))
    print(f"comparator threshold {threshold * 1e3:+.3f} mV at trim code {code:+d}, the closest to zero at this corner")
    return dict.fromkeys(NAMES, code)
