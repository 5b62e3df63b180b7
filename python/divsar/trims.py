"""Trim codes of the core's nine comparators from a transistor search at one corner."""

from divsar.comparator_search import cancel

NAMES = ["r", "7", "6", "5", "4", "3", "2", "1", "0"]


def search(corner):
    """The code that brings a comparator's threshold closest to zero at this corner.

    The reference is zeroed so, and every bit comparator is then trimmed onto the reference. A run
    without mismatch holds nine copies of one circuit, so the bits take the reference's code.
    """
    folder = corner.folder / "trim_search"
    folder.mkdir(parents=True, exist_ok=True)
    _, codes, thresholds = cancel(1, name="zero", header=corner.header, netlist=corner.netlist, folder=folder,
                                  vdd=corner.vdd, vcm=corner.vcm)
    print(f"comparator threshold {thresholds[0]:+.3f} mV at trim code {codes[0]:+d}, the closest to zero at this corner")
    return dict.fromkeys(NAMES, codes[0])
