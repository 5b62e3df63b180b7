"""Comparator threshold at every trim code, its reach from code 0, largest step and wrong-way steps."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from divsar.comparator_search import CODE_MAX, CODE_MIN, SLOTS, Bench, NoThreshold, SimulationError, settle  # noqa: E402

ANCHORS = [CODE_MIN, -32, 0, 32, CODE_MAX]
ANCHOR_SPAN_V = 0.2
INSTANCES = 8
WINDOW_V = 0.006
RESOLUTION_V = 0.1e-3
LIMIT_V = 0.4
RUNS = 30


def search(bench, groups, centres, span):
    """Threshold of every code of groups[i] on instance i, each code bracketed on its own.

    A code keeps the highest input that gave OUTN and the lowest that gave OUTP. Where one of
    them is still unknown its next points step outward, twice as far at every run.
    """
    below = {code: None for codes in groups for code in codes}
    above = dict(below)
    reach = {code: span for code in below}

    def points(code, share):
        low, high = below[code], above[code]
        if low is not None and high is not None:
            return [low + (high - low) * (slot + 1) / (share + 1) for slot in range(share)]
        if low is None and high is None:
            if share == 1:
                return [centres[code]]
            return [centres[code] - span + 2 * span * slot / (share - 1) for slot in range(share)]
        if high is None:
            return [low + reach[code] * (slot + 1) / share for slot in range(share)]
        return [high - reach[code] * (slot + 1) / share for slot in range(share)]

    def open_codes():
        return [code for code in below
                if below[code] is None or above[code] is None or above[code] - below[code] > 2 * RESOLUTION_V]

    for _ in range(RUNS):
        if not open_codes():
            break

        # each open code gets an equal share of the cycles
        trials, places = [], []
        for codes in groups:
            pending = [code for code in codes if code in open_codes()] or codes[:1]
            share = SLOTS // len(pending)
            schedule, tried = [], []
            for code in pending:
                for point in points(code, share):
                    schedule.append((code, point))
                    tried.append((code, point))
            trials.append(schedule + [schedule[-1]] * (SLOTS - len(schedule)))
            places.append(tried)
        decisions = bench.decide(trials)

        # tighten each bracket, widen the step where a side is still unknown
        for tried, row in zip(places, decisions):
            outcomes = {}
            for (code, point), outp in zip(tried, row):
                outcomes.setdefault(code, []).append((point, outp))
            for code, results in outcomes.items():
                undecided = [point for point, outp in results if outp is None]
                if undecided:
                    below[code], above[code] = settle(undecided, max(undecided) - min(undecided), f"code {code}")
                    continue
                for point, outp in results:
                    if outp and (above[code] is None or point < above[code]):
                        above[code] = point
                    if outp is False and (below[code] is None or point > below[code]):
                        below[code] = point
                if below[code] is not None and above[code] is not None and below[code] > above[code]:
                    # decisions that cross, from the comparator's history, still bracket the threshold
                    below[code], above[code] = min(below[code], above[code]), max(below[code], above[code])
                if below[code] is None or above[code] is None:
                    reach[code] *= 2
                    if reach[code] > LIMIT_V:
                        raise NoThreshold(f"code {code} has no threshold within {LIMIT_V * 1e3:.0f} mV")
    else:
        raise SimulationError(f"thresholds not resolved to {RESOLUTION_V * 2e3:.2f} mV in {RUNS} runs")
    return {code: (below[code] + above[code]) / 2 for code in below}


def interpolate(anchors, code):
    """Threshold guess between the two anchor codes around code."""
    known = sorted(anchors)
    for left, right in zip(known, known[1:]):
        if left <= code <= right:
            return anchors[left] + (anchors[right] - anchors[left]) * (code - left) / (right - left)
    raise ValueError(f"code {code} outside the anchors")


def main():
    try:
        # anchors over the whole span, then every other code in a narrow window around the guess
        anchor_bench = Bench(len(ANCHORS), name="anchors")
        anchors = search(anchor_bench, [[code] for code in ANCHORS], {code: 0.0 for code in ANCHORS}, ANCHOR_SPAN_V)
        rest = [code for code in range(CODE_MIN, CODE_MAX + 1) if code not in anchors]
        groups = [rest[index::INSTANCES] for index in range(INSTANCES)]
        guesses = {code: interpolate(anchors, code) for code in rest}
        thresholds = {**anchors, **search(Bench(INSTANCES, name="codes"), groups, guesses, WINDOW_V)}
    except SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    # reach from code 0, steps between adjacent codes
    millivolts = [thresholds[code] * 1e3 for code in range(CODE_MIN, CODE_MAX + 1)]
    zero = thresholds[0] * 1e3
    steps = [upper - lower for lower, upper in zip(millivolts, millivolts[1:])]
    for code, threshold in zip(range(CODE_MIN, CODE_MAX + 1), millivolts):
        print(f"code {code:4d} threshold {threshold:9.3f} mV")
    print(f"threshold_negative_mv = {millivolts[0]:.4f}")
    print(f"threshold_zero_mv = {zero:.4f}")
    print(f"threshold_positive_mv = {millivolts[-1]:.4f}")
    print(f"range_mv = {min(millivolts[-1] - zero, zero - millivolts[0]):.4f}")
    print(f"step_mv = {max(abs(step) for step in steps):.4f}")
    print(f"nonmonotonic_steps = {sum(1 for step in steps if step < 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
