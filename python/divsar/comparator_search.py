"""Threshold and trim-code search over comparator instances in one transistor deck."""

import math
import os
import random
import re
import subprocess
from pathlib import Path

from divsar import trimcode
from divsar.trimcode import CODE_MAX, CODE_MIN

SLOTS = 4
# Codes and inputs change just after the falling clock edge. The sign lines of the trim need most
# of the reset phase to settle at slow_hot, and a code search with 0.6 ns there never converged.
PERIOD_NS = 4.2
DELAY_NS = 1.2
HIGH_NS = 1.9
CHANGE_NS = 2.1
SPAN_V = 0.15
FINE_SPAN_V = 0.0025
FINE_RESOLUTION_V = 0.15e-3
RESOLUTION_V = 0.05e-3
COARSE_V = 0.65e-3
RAW_SPAN_V = 0.08
UNDECIDED_WINDOW_V = 0.02
CODE_RUNS = 30
OPTIONS = ".option method=gear reltol=1e-4"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class SimulationError(RuntimeError):
    pass


class NoThreshold(SimulationError):
    pass


def settle(undecided, width, where):
    """Window of the inputs still metastable at the sampling instant, which lie on the threshold.

    Near the threshold at slow corners the latch may take longer than the sampling delay.
    Undecided inputs spread over a wide window mean a broken comparator and fail the search.
    """
    if width > UNDECIDED_WINDOW_V:
        raise SimulationError(f"{where} undecided from {min(undecided) * 1e3:.2f} mV over {width * 1e3:.1f} mV")
    return [min(undecided), max(undecided)]


def trim_levels(code, vdd):
    """Levels of the trim lines, sign first, for a sign-and-magnitude code.

    A code of -0.0 holds the sign line high with the magnitude at 0, so an instance that also runs
    negative codes reads code 0 without its sign line switching between cycles.
    """
    lines = trimcode.bits(int(code))
    if code == 0 and math.copysign(1.0, code) < 0:
        lines[0] = 1
    return [vdd * bit for bit in lines]


def _pwl(values):
    """A level per clock cycle, changed during the reset phase that precedes the cycle."""
    points = [f"0 {values[0]:.9g}"]
    for cycle in range(1, len(values)):
        start = DELAY_NS + cycle * PERIOD_NS - CHANGE_NS
        points.append(f"{start:.4f}n {values[cycle - 1]:.9g} {start + 0.05:.4f}n {values[cycle]:.9g}")
    return "pwl(" + " ".join(points) + ")"


def _sample_ns(cycle):
    return DELAY_NS + cycle * PERIOD_NS + 0.1 + HIGH_NS - 0.1


class Bench:
    """N comparators on one supply and clock, each with its own inputs and trim code per cycle."""

    def __init__(self, count, header=None, netlist=None, folder=None, vdd=None, vcm=None, name="search", slots=SLOTS):
        self.count = count
        self.slots = slots
        self.header = Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
        self.vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
        self.vcm = float(vcm if vcm is not None else os.environ.get("SIGNOFF_VCM", 0.6))
        self.name = name
        self.runs = 0

    def deck(self, trials):
        cycles = len(trials[0])
        stop = DELAY_NS + cycles * PERIOD_NS
        lines = [f"comparator search, {self.count} instances, {cycles} decisions each",
                 f".include {self.header}", f".include {self.netlist}", f".include {STANDARD_CELLS}",
                 f"vsupply vdd_source 0 {self.vdd}", "rsupply vdd_source vdd 1",
                 f"vclock clk_source 0 pulse(0 {self.vdd} {DELAY_NS}n 100p 100p {HIGH_NS}n {PERIOD_NS}n)",
                 "rclock clk_source clk 50"]
        for index, schedule in enumerate(trials):
            differential = [vd for _, vd in schedule]
            levels = [trim_levels(code, self.vdd) for code, _ in schedule]
            lines += [f"vinp{index} inp_source{index} 0 {_pwl([self.vcm + vd / 2 for vd in differential])}",
                      f"vinn{index} inn_source{index} 0 {_pwl([self.vcm - vd / 2 for vd in differential])}",
                      f"rinp{index} inp_source{index} inp{index} 50",
                      f"rinn{index} inn_source{index} inn{index} 50"]
            pins = trimcode.pins(f"t{index}")
            for pin, column in zip(pins, zip(*levels)):
                lines.append(f"v{pin} {pin} 0 {_pwl(list(column))}")
            outputs = [f"{name}{index}" for name in ("outp", "outn", "outpb", "outnb", "valid")]
            lines.append(f"x{index} vdd 0 clk inp{index} inn{index} {' '.join(outputs)} {' '.join(pins)} comparator")

            # kit inverters of the drivers' input size stand in for the drivers and latches
            for output in outputs[:4]:
                lines.append(f"xload_{output} load_{output} {output} vdd 0 sg13g2_inv_2")
            lines.append(f"xload_{outputs[4]} load_{outputs[4]} {outputs[4]} vdd 0 sg13g2_inv_1")
            for cycle in range(cycles):
                at = f"{_sample_ns(cycle):.4f}n"
                lines.append(f".meas tran p_{index}_{cycle} find v(outp{index}) at={at}")
                lines.append(f".meas tran n_{index}_{cycle} find v(outn{index}) at={at}")
        lines += [OPTIONS, f".tran 100p {stop:.4f}n", ".end"]
        return "\n".join(lines) + "\n"

    def decide(self, trials):
        """trials[i] is a list of (code, differential input) per cycle. True where OUTP won."""
        if len(trials) != self.count or len({len(schedule) for schedule in trials}) != 1:
            raise ValueError("every instance needs the same number of trials")
        self.runs += 1
        path = self.folder / f"{self.name}_{self.runs}.sp"
        path.write_text(self.deck(trials))
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=self.folder)
        path.with_suffix(".log").write_text(done.stdout + done.stderr)
        values = dict(re.findall(r"(?m)^([pn]_\d+_\d+)\s*=\s*(\S+)", done.stdout))
        errors = re.findall(r"(?mi)^(error.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$", done.stdout + done.stderr)
        if done.returncode or errors:
            raise SimulationError(f"{path.name}: {errors[0] if errors else f'exit code {done.returncode}'}")
        decisions = []
        for index, schedule in enumerate(trials):
            row = []
            for cycle in range(len(schedule)):
                try:
                    high_p = float(values[f"p_{index}_{cycle}"])
                    high_n = float(values[f"n_{index}_{cycle}"])
                except (KeyError, ValueError):
                    raise SimulationError(f"{path.name}: no decision of instance {index} in cycle {cycle}") from None
                undecided = max(high_p, high_n) < self.vdd / 2 or min(high_p, high_n) > self.vdd / 2
                row.append(None if undecided else high_p > high_n)
            decisions.append(row)
        return decisions

    def thresholds(self, codes, centres=None, span=SPAN_V, resolution=RESOLUTION_V, windows=None):
        """Threshold in volts of each instance at each of its codes.

        codes[i] is a code or a list of codes of instance i; the cycles of a run are shared among
        its codes. Each code is searched within span of its instance's centre, or within
        windows[i][j] where given, and every run splits each window as many ways as it has cycles.
        """
        lists = [code if isinstance(code, (list, tuple)) else [code] for code in codes]
        centres = centres or [0.0] * self.count
        # windows given by the caller are known to hold their thresholds
        first = windows is None
        if windows is None:
            windows = [[[centre - span, centre + span] for _ in codes_of] for centre, codes_of in zip(centres, lists)]
        windows = [[list(window) for window in instance] for instance in windows]
        while max(high - low for instance in windows for low, high in instance) > 2 * resolution:
            trials, points = [], []
            for instance, codes_of in zip(windows, lists):
                share = self.slots // len(codes_of)
                schedule, places = [], []
                for (low, high), code in zip(instance, codes_of):
                    width = (high - low) / (share + 1)
                    places.append([low + width * (slot + 1) for slot in range(share)])
                    schedule += [(code, place) for place in places[-1]]
                trials.append(schedule + [schedule[-1]] * (self.slots - len(schedule)))
                points.append(places)
            decisions = self.decide(trials)
            for index, row in enumerate(decisions):
                cursor = 0
                for number, place in enumerate(points[index]):
                    outcome = row[cursor:cursor + len(place)]
                    cursor += len(place)
                    low, high = windows[index][number]
                    above = [point for point, outp in zip(place, outcome) if outp]
                    below = [point for point, outp in zip(place, outcome) if outp is False]
                    undecided = [point for point, outp in zip(place, outcome) if outp is None]
                    if first and (not above or not below):
                        raise NoThreshold(f"instance {index} at code {lists[index][number]} has no threshold "
                                          f"between {low * 1e3:.1f} and {high * 1e3:.1f} mV")
                    if undecided:
                        windows[index][number] = settle(undecided, max(undecided) - min(undecided), f"instance {index}")
                        continue
                    first_above = min(above) if above else high
                    last_below = max([point for point in below if point < first_above], default=low)
                    windows[index][number] = [last_below, first_above]
            first = False
        return [[(low + high) / 2 for low, high in instance] if isinstance(code, (list, tuple)) else sum(instance[0]) / 2
                for instance, code in zip(windows, codes)]

    def code_for(self, targets, fixed=None, bounds=None):
        """Per instance, the two adjacent codes whose thresholds straddle targets[i].

        fixed[i] holds an instance's code. bounds[i] narrows the first guess of the codes; a bound
        that turns out not to straddle the target is opened to the end of the code range.
        """
        fixed = fixed or {}
        bounds = [list(bound) for bound in bounds] if bounds else [[CODE_MIN, CODE_MAX] for _ in range(self.count)]
        checked = [False] * self.count
        runs = 0
        while any(high - low > 1 for index, (low, high) in enumerate(bounds) if index not in fixed):
            # decisions that contradict each other from run to run would otherwise search forever
            runs += 1
            if runs > CODE_RUNS:
                raise SimulationError(f"codes not bracketed in {CODE_RUNS} runs: {bounds}")
            trials = []
            for index, (low, high) in enumerate(bounds):
                if index in fixed:
                    trials.append([(fixed[index], targets[index])] * self.slots)
                    continue
                inner = self.slots if checked[index] else self.slots - 2
                codes = {round(low + (high - low) * (slot + 1) / (inner + 1)) for slot in range(inner)} - {low, high}
                codes = sorted(codes if checked[index] else codes | {low, high}) or [low]
                trials.append([(codes[min(slot, len(codes) - 1)], targets[index]) for slot in range(self.slots)])
            decisions = self.decide(trials)
            for index, row in enumerate(decisions):
                if index in fixed:
                    continue
                low, high = bounds[index]
                # OUTP at the target means this code's threshold lies below it, as does a
                # threshold within microvolts of it
                results = {code: outp is not False for (code, _), outp in zip(trials[index], row)}
                if not checked[index]:
                    if not results[low]:
                        bounds[index] = [CODE_MIN, low]
                        continue
                    if results[high]:
                        bounds[index] = [high, CODE_MAX]
                        continue
                    checked[index] = True
                results.update({low: True, high: False})
                below = max(code for code, outp in results.items() if outp)
                above = min(code for code, outp in results.items() if not outp and code > below)
                bounds[index] = [below, above]
        return bounds


def dither(seed, instance, resolution):
    """A window offset of less than one search step, its own for every sample and instance.

    Thresholds found on a grid shared by two samples come out as exact multiples of its step, so
    every instance's fine window is moved by a seeded fraction of the final resolution.
    """
    return random.Random(f"{seed}:{instance}").uniform(-resolution, resolution)


def straddle(search, seed=0):
    """Per instance, the two adjacent codes whose thresholds lie either side of 0 V, and those thresholds.

    Returns the thresholds at code 0, the code pairs and their thresholds, all in volts. Thresholds
    rise with the code, so on a zero input the first code of a pair reads OUTP and the second OUTN.
    """
    centres = [dither(seed, f"raw{instance}", COARSE_V) for instance in range(search.count)]
    raw = search.thresholds([0] * search.count, centres=centres, span=RAW_SPAN_V, resolution=COARSE_V)

    # codes straddling 0 V, searched first between half and twice the code at the typical step
    guesses = []
    for threshold in raw:
        estimate = -threshold / (trimcode.TYPICAL_STEP_MV * 1e-3)
        low, high = sorted((estimate / 2, estimate * 2))
        guesses.append([max(CODE_MIN, round(low) - 3), min(CODE_MAX, round(high) + 3)])
    bounds = search.code_for([0.0] * search.count, bounds=guesses)

    # both codes of each pair, each in a window on its own side of 0 V; a comparator pinned at
    # the end of its trim range is searched over the whole span instead
    pairs = [list(dict.fromkeys(bound)) for bound in bounds]
    if all(len(pair) == 2 for pair in pairs):
        windows = []
        for instance in range(search.count):
            shift = dither(seed, instance, FINE_RESOLUTION_V)
            windows.append([[shift - FINE_SPAN_V, shift + FINE_RESOLUTION_V], [shift - FINE_RESOLUTION_V, shift + FINE_SPAN_V]])
        near = search.thresholds(pairs, windows=windows, resolution=FINE_RESOLUTION_V)
    else:
        near = search.thresholds(pairs, resolution=FINE_RESOLUTION_V)
    return raw, pairs, near


def cancel(count, seed=0, **bench):
    """The reference (instance 0) zeroed, and every other instance trimmed onto it.

    Returns the thresholds at code 0, the codes chosen and the thresholds at those codes, in mV.
    The zeroed reference takes the code whose threshold lies nearest 0 V, and every bit comparator
    the code whose threshold lies nearest the zeroed reference.
    """
    raw, pairs, near = straddle(Bench(count, **bench), seed)
    reference_threshold, reference_code = min(zip(near[0], pairs[0]), key=lambda item: abs(item[0]))
    codes, trimmed = [reference_code], [reference_threshold * 1e3]
    for index in range(1, count):
        threshold, code = min(zip(near[index], pairs[index]), key=lambda item: abs(item[0] - reference_threshold))
        codes.append(code)
        trimmed.append(threshold * 1e3)
    return [threshold * 1e3 for threshold in raw], codes, trimmed
