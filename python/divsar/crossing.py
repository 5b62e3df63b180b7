"""Where a comparator's decision changes over as its trim code is stepped."""

from divsar import trimcode

BELOW = 8
ABOVE = 8


def window(crossing):
    """Sixteen codes around the expected crossing, moved inward at the ends of the trim code."""
    first = min(max(crossing - BELOW, trimcode.CODE_MIN), trimcode.CODE_MAX - BELOW - ABOVE + 1)
    return list(range(first, first + BELOW + ABOVE))


def judge(codes, decisions):
    """The crossing that fits the decisions best, with the reference reading OUTP below it and OUTN from it on.

    Returns (crossing code, codes that read the wrong way). The crossing must leave a code on each
    side, so a run that never crosses counts its whole wrong side.
    """
    if len(codes) < 2 or len(codes) != len(decisions) or any(decision not in (0, 1) for decision in decisions):
        raise ValueError(f"{len(decisions)} decisions for {len(codes)} codes, or a decision that is not 0 or 1")
    fits = []
    for split in range(1, len(codes)):
        wrong = sum(1 for decision in decisions[:split] if decision != 1) + sum(1 for decision in decisions[split:] if decision != 0)
        fits.append((wrong, abs(split - len(codes) // 2), codes[split]))
    wrong, _, crossing = min(fits)
    return crossing, wrong
