"""Comparator trim at its carries: reach from code 0, largest step and wrong-way steps."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from divsar import measure, trimcode  # noqa: E402
from divsar.comparator_search import CODE_MAX, CODE_MIN, Bench, NoThreshold, SimulationError, settle  # noqa: E402

HALF = (CODE_MAX + 1) // 2
ANCHORS = [CODE_MIN, -HALF, 0, HALF, CODE_MAX]
ANCHOR_SPAN_V = 0.2
WINDOW_V = 0.006
RESOLUTION_V = 0.1e-3
COARSE_V = 1.25e-3
INSTANCES = 8
LIMIT_V = 0.4
RUNS = 30


def search(bench, groups, centres, span, resolution=RESOLUTION_V):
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
                if below[code] is None or above[code] is None or above[code] - below[code] > 2 * resolution]

    for _ in range(RUNS):
        if not open_codes():
            break

        # each open code gets an equal share of the cycles
        trials, places = [], []
        for codes in groups:
            pending = [code for code in codes if code in open_codes()] or codes[:1]
            share = bench.slots // len(pending)
            schedule, tried = [], []
            for code in pending:
                for point in points(code, share):
                    schedule.append((code, point))
                    tried.append((code, point))
            trials.append(schedule + [schedule[-1]] * (bench.slots - len(schedule)))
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
        raise SimulationError(f"thresholds not resolved to {resolution * 2e3:.2f} mV in {RUNS} runs")
    return {code: (below[code] + above[code]) / 2 for code in below}


def interpolate(anchors, code):
    """Threshold guess between the two anchor codes around code."""
    known = sorted(anchors)
    for left, right in zip(known, known[1:]):
        if left <= code <= right:
            return anchors[left] + (anchors[right] - anchors[left]) * (code - left) / (right - left)
    raise ValueError(f"code {code} outside the anchors")


def main():
    pairs = trimcode.carries()
    try:
        # Coarse anchors over the whole span, then every code of the carries in a narrow window
        # around its interpolated guess, one cycle a code and run, which bisects each window.
        # Each instance takes codes of one sign, so no sign line switches between its cycles, as
        # in the converter, where a trim code holds still for many conversions. Codes of both
        # signs on one instance read steps of several mV that no other run showed.
        anchor_bench = Bench(len(ANCHORS), name="anchors")
        anchors = search(anchor_bench, [[code] for code in ANCHORS], {code: 0.0 for code in ANCHORS}, ANCHOR_SPAN_V, COARSE_V)
        codes = sorted({code for pair in pairs for code in pair} | set(ANCHORS))
        groups = [[code for code in codes if code < 0], [code for code in codes if code >= 0]]
        groups = [side[index::INSTANCES // 2] for side in groups for index in range(INSTANCES // 2)]
        guesses = {code: interpolate(anchors, code) for code in codes}
        codes_bench = Bench(len(groups), name="codes", slots=max(len(group) for group in groups))
        thresholds = search(codes_bench, groups, guesses, WINDOW_V)
        millivolts = {code: threshold * 1e3 for code, threshold in thresholds.items()}
        figures = measure.trim_figures(millivolts, pairs)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for code in sorted(millivolts):
        print(f"code {code:4d} threshold {millivolts[code]:9.3f} mV")
    for lower, upper in pairs:
        print(f"step {lower:4d} to {upper:4d}: {millivolts[upper] - millivolts[lower]:+.3f} mV")
    print(f"threshold_negative_mv = {millivolts[CODE_MIN]:.4f}")
    print(f"threshold_zero_mv = {millivolts[0]:.4f}")
    print(f"threshold_positive_mv = {millivolts[CODE_MAX]:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
