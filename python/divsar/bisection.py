"""Thresholds of many comparators at two trim codes each, bisected inside one transient."""

import math
import re
from pathlib import Path

from divsar import processes, trimcode
from divsar.comparator_search import STANDARD_CELLS, SimulationError, trim_levels

# Clock of the search, in ns. The trim code stays put within a phase, so the reset phase only
# has to reset the latch and let the input settle. The code changes once, in a longer gap.
FIRST_RISE_NS = 1.2
EDGE_NS = 0.1
HIGH_NS = 1.9
PERIOD_NS = 3.4
GAP_NS = 2.2
SAMPLE_NS = 1.85
GATE_NS = (1.87, 1.99)
GATE_EDGE_NS = 0.02

# bench integrator that holds each instance's differential input
ACCUMULATOR_F = 1e-12
SATURATION_PER_V = 25.0
OPTIONS = ".option method=gear reltol=1e-4"


def cycles_for(width_v, resolution_v):
    """Decisions that narrow a window of width_v to a bracket of resolution_v."""
    return max(1, math.ceil(math.log2(width_v / resolution_v)))


def ngspice(deck, path, kind="threshold"):
    """Run a deck written to path in its folder; its log goes beside it, and an error or a stop raises."""
    path.write_text(deck)
    code, text = processes.run(["ngspice", "-b", str(path)], path.with_suffix(".log"), kind, cwd=path.parent)
    errors = re.findall(r"(?mi)^(error.*|.*timestep too small.*|.*simulation\(s\) aborted.*)$", text)
    if code or errors:
        raise SimulationError(f"{path.name}: {errors[0] if errors else f'exit code {code}'}")
    return text


class WindowMiss(SimulationError):
    pass


class Schedule:
    """Clock and step timing of a search with `first` decisions at the first code and `second` at the second."""

    def __init__(self, first, second):
        self.first = first
        self.second = second

    def rise_ns(self, cycle):
        gap = GAP_NS if cycle >= self.first else 0.0
        return FIRST_RISE_NS + cycle * PERIOD_NS + gap

    @property
    def cycles(self):
        return self.first + self.second

    @property
    def change_ns(self):
        """Trim code and window move in the gap, just after the last clock of the first phase falls."""
        return self.rise_ns(self.first - 1) + HIGH_NS + 2 * EDGE_NS + 0.05

    @property
    def stop_ns(self):
        return self.rise_ns(self.cycles - 1) + GATE_NS[1] + 0.05

    def clock(self, vdd):
        points = ["0 0"]
        for cycle in range(self.cycles):
            rise = self.rise_ns(cycle)
            fall = rise + EDGE_NS + HIGH_NS
            points.append(f"{rise:.4f}n 0 {rise + EDGE_NS:.4f}n {vdd} {fall:.4f}n {vdd} {fall + EDGE_NS:.4f}n 0")
        return "pwl(" + " ".join(points) + ")"

    def sample_ns(self, cycle):
        return self.rise_ns(cycle) + SAMPLE_NS

    def steps(self, first_step_v, second_step_v):
        """Current into the integrator that moves it by the halving steps of both phases, sign left out."""
        width = GATE_NS[1] - GATE_NS[0] - GATE_EDGE_NS
        points = ["0 0"]
        for cycle in range(self.cycles):
            step = first_step_v / 2 ** cycle if cycle < self.first else second_step_v / 2 ** (cycle - self.first)
            current = ACCUMULATOR_F * step / (width * 1e-9)
            start = self.rise_ns(cycle) + GATE_NS[0]
            stop = self.rise_ns(cycle) + GATE_NS[1]
            points.append(f"{start:.4f}n 0 {start + GATE_EDGE_NS:.4f}n {current:.6g} {stop - GATE_EDGE_NS:.4f}n {current:.6g} {stop:.4f}n 0")
        return "pwl(" + " ".join(points) + ")"

    def shift(self, volts):
        """Current that moves the integrator by volts in the gap, whatever the decisions."""
        width = 1.0
        current = ACCUMULATOR_F * volts / (width * 1e-9)
        start = self.change_ns + 0.1
        return (f"pwl(0 0 {start:.4f}n 0 {start + GATE_EDGE_NS:.4f}n {current:.6g} "
                f"{start + width:.4f}n {current:.6g} {start + width + GATE_EDGE_NS:.4f}n 0)")


def bracket(inputs, decisions, low, high):
    """Tightest pair of inputs read below and above the threshold, within the window [low, high].

    decisions hold True where OUTP won (input above the threshold), False where OUTN won and None
    where the latch had not decided at the sampling instant.
    """
    above = [volts for volts, outp in zip(inputs, decisions) if outp is True]
    below = [volts for volts, outp in zip(inputs, decisions) if outp is False]
    upper = min(above, default=high)
    lower = max([volts for volts in below if volts < upper], default=low)
    return lower, upper


class Search:
    """Comparator instances with their own inputs and loads, bisected at a first and a second code each."""

    def __init__(self, header, netlist, folder, vdd, vcm, name="bisection", kind="threshold"):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.vcm = float(vcm)
        self.name = name
        self.kind = kind

    def deck(self, codes, windows, schedule):
        """codes[i] = (first, second) code; windows[i] = ((low, high) of the first, (low, high) of the second shift)."""
        vdd = self.vdd
        lines = [f"comparator bisection, {len(codes)} instances, {schedule.cycles} decisions each",
                 f".include {self.header}", f".include {self.netlist}", f".include {STANDARD_CELLS}",
                 f"vsupply vdd_source 0 {vdd}", "rsupply vdd_source vdd 1",
                 f"vclock clk_source 0 {schedule.clock(vdd)}", "rclock clk_source clk 50"]
        for index, ((first, second), (window, shift)) in enumerate(zip(codes, windows)):
            start = (window[0] + window[1]) / 2
            first_step = (window[1] - window[0]) / 4
            second_step = (shift[1] - shift[0]) / 4

            # integrator: starts at the first window's centre, steps down after a 1 and up after a 0
            lines += [f"cacc{index} acc{index} 0 {ACCUMULATOR_F}", f"racc{index} acc{index} 0 1e12",
                      f"vstep{index} step{index} 0 {schedule.steps(first_step, second_step)}",
                      f"bacc{index} acc{index} 0 i=v(step{index})*tanh({SATURATION_PER_V}*(v(outp{index})-v(outn{index})))",
                      f"ishift{index} 0 acc{index} {schedule.shift((shift[0] + shift[1]) / 2)}",
                      f"binp{index} inp_source{index} 0 v={self.vcm + start / 2:.9g}+v(acc{index})/2",
                      f"binn{index} inn_source{index} 0 v={self.vcm - start / 2:.9g}-v(acc{index})/2",
                      f"rinp{index} inp_source{index} inp{index} 50", f"rinn{index} inn_source{index} inn{index} 50"]

            # trim lines, changed once in the gap
            pins = trimcode.pins(f"t{index}")
            change = schedule.change_ns
            for pin, before, after in zip(pins, trim_levels(first, vdd), trim_levels(second, vdd)):
                lines.append(f"v{pin} {pin} 0 pwl(0 {before} {change:.4f}n {before} {change + 0.05:.4f}n {after})")
            outputs = [f"{name}{index}" for name in ("outp", "outn", "outpb", "outnb", "valid")]
            lines.append(f"x{index} vdd 0 clk inp{index} inn{index} {' '.join(outputs)} {' '.join(pins)} comparator")

            # kit inverters of the drivers' input size stand in for the drivers and latches
            for output in outputs[:4]:
                lines.append(f"xload_{output} load_{output} {output} vdd 0 sg13g2_inv_2")
            lines.append(f"xload_{outputs[4]} load_{outputs[4]} {outputs[4]} vdd 0 sg13g2_inv_1")

            for cycle in range(schedule.cycles):
                at = f"{schedule.sample_ns(cycle):.4f}n"
                rise = schedule.rise_ns(cycle)
                lines += [f".meas tran a_{index}_{cycle} find v(acc{index}) at={at}",
                          f".meas tran p_{index}_{cycle} find v(outp{index}) at={at}",
                          f".meas tran n_{index}_{cycle} find v(outn{index}) at={at}",
                          f".meas tran v_{index}_{cycle} integ v(valid{index}) from={rise:.4f}n to={rise + SAMPLE_NS:.4f}n"]
        lines += [OPTIONS, f".tran 100p {schedule.stop_ns:.4f}n", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, codes, windows, resolution_v):
        """Thresholds at both codes of every instance, in volts, and each decision's overdrive and time.

        codes[i] is (first, second) and windows[i] is (window, shift), where the second code and its
        shift window may be None. The second phase starts from the first phase's end, moved by the
        centre of the shift window. A threshold found within one resolution of its window's edge
        lay outside the window and raises WindowMiss, because a bisection cannot leave its window.
        """
        first = max(cycles_for(window[1] - window[0], resolution_v) for window, _ in windows)
        second = max([cycles_for(shift[1] - shift[0], resolution_v) for _, shift in windows if shift] or [0])
        schedule = Schedule(first, second)
        codes = [(code, code) if second_code is None else (code, second_code) for code, second_code in codes]
        windows = [(window, shift or (0.0, 0.0)) for window, shift in windows]
        text = ngspice(self.deck(codes, windows, schedule), self.folder / f"{self.name}.sp", self.kind)
        values = dict(re.findall(r"(?m)^([apnv]_\d+_\d+)\s*=\s*(\S+)", text))

        found, timings = [], []
        for index, ((window, shift), code_pair) in enumerate(zip(windows, codes)):
            start = (window[0] + window[1]) / 2
            inputs, decisions, times = [], [], []
            for cycle in range(schedule.cycles):
                try:
                    volts = start + float(values[f"a_{index}_{cycle}"])
                    high_p = float(values[f"p_{index}_{cycle}"])
                    high_n = float(values[f"n_{index}_{cycle}"])
                    valid = float(values[f"v_{index}_{cycle}"])
                except (KeyError, ValueError):
                    raise SimulationError(f"{self.name}.sp: no decision of instance {index} in cycle {cycle}") from None
                undecided = max(high_p, high_n) < self.vdd / 2 or min(high_p, high_n) > self.vdd / 2
                inputs.append(volts)
                decisions.append(None if undecided else high_p > high_n)
                times.append(SAMPLE_NS - valid / self.vdd * 1e9)

            pair = []
            phases = [(0, first, window)]
            if schedule.second and shift != (0.0, 0.0):
                reach = (shift[1] - shift[0]) / 2
                phases.append((first, schedule.cycles, (inputs[first] - reach, inputs[first] + reach)))
            for (begin, end, (low_edge, high_edge)), code in zip(phases, code_pair):
                low, high = bracket(inputs[begin:end], decisions[begin:end], low_edge, high_edge)
                threshold = (low + high) / 2
                if min(threshold - low_edge, high_edge - threshold) < resolution_v:
                    raise WindowMiss(f"instance {index}: threshold {threshold * 1e3:.2f} mV at code {code:+g} "
                                     f"at the edge of its window")
                if high - low > 2 * resolution_v:
                    raise SimulationError(f"instance {index}: bracket at code {code:+g} is {(high - low) * 1e3:.2f} mV wide")
                pair.append(threshold)
                timings += [(abs(inputs[cycle] - threshold), times[cycle]) for cycle in range(begin, end)]
            found.append(tuple(pair))
        return found, timings
