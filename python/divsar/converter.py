"""Transient runs of the whole converter (divsar_core) in ngspice."""

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import subprocess

from divsar import measure, trimcode

ROOT = pathlib.Path(__file__).resolve().parents[2]
PERIOD_NS = 25.0
TRACK_NS = 6.25
EDGE_NS = 0.1
READ_NS = 3.0
RAMP_NS = 1.0
# Current and voltage tolerances sized for uA branches; chgtol stays at its default, because a
# looser one moved the comparators' thresholds by up to 1.9 mV
OPTIONS = ".option reltol=1e-3 abstol=1e-9 vntol=1e-5 klu num_threads=1"
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BIT_NAMES = [f"d{bit}" for bit in range(7, -1, -1)]
FLAGS = ["dref", "done", "refdone"]


@dataclasses.dataclass
class Corner:
    name: str
    vdd: float
    vref: float
    vcm: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path

    @classmethod
    def from_signoff(cls):
        environment = os.environ
        try:
            return cls(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VREF"]),
                       float(environment["SIGNOFF_VCM"]), pathlib.Path(environment["SIGNOFF_HEADER"]),
                       pathlib.Path(environment["SIGNOFF_NETLIST"]), pathlib.Path(environment["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


@dataclasses.dataclass
class Conversion:
    """One conversion's inputs; trims are signed codes keyed by comparator name (7 ... 0, r)."""
    differential: float = 0.0
    refsel: int = 0
    zero: bool = False
    trims: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Result:
    code: int
    bits: list
    dref: int
    done: int
    refdone: int


class SimulationError(RuntimeError):
    pass


def _pwl(times_values):
    return "pwl(" + " ".join(f"{time:.4g}n {value:.6g}" for time, value in times_values) + ")"


def _stepped(values, start_ns=0.0):
    """A waveform that takes values[n] from the start of conversion n's track phase, with real edges."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            time = start_ns + index * PERIOD_NS
            points += [(time, values[index - 1]), (time + EDGE_NS, values[index])]
    return _pwl(points)


def deck(corner, conversions, trims, title, extra="", inputs=None, saves=()):
    """A transient deck of the core converting `conversions` in turn; each result is read in the next track phase."""
    count = len(conversions)
    stop = count * PERIOD_NS + READ_NS + 1.0
    high = TRACK_NS - EDGE_NS
    lines = [f"* divsar {title}", f".include {corner.header}", f".include {corner.netlist}",
             f".include {KIT_CELLS}", f".include {ROOT / 'spice' / 'divsar_core.spice'}",
             f".param vdd={corner.vdd} vref={corner.vref} vcm={corner.vcm}",
             OPTIONS, ""]

    # Supplies through their source impedance, ramped up from zero. The boost capacitors of the
    # sampling switches float at any operating point, which ngspice then often fails to find at the
    # slow corners, so every run starts from rest (uic) and the warm-up conversions cover the ramp.
    lines += [f"vdd_source vdd_ext 0 pwl(0 0 {RAMP_NS}n {{vdd}})", "rvdd vdd_ext vdd 1",
              f"vref_source vref_ext 0 pwl(0 0 {RAMP_NS}n {{vref}})", "rvref vref_ext vref 2", ""]

    # clock, high in track; the run starts in track
    low = PERIOD_NS - TRACK_NS - EDGE_NS
    lines += [f"vclk clk_ext 0 pulse({{vdd}} 0 {high}n {EDGE_NS}n {EDGE_NS}n {low}n {PERIOD_NS}n)", "rclk clk_ext clk 50", ""]

    # inputs through 50 ohm
    positive = [corner.vcm + conversion.differential / 2 for conversion in conversions]
    negative = [corner.vcm - conversion.differential / 2 for conversion in conversions]
    if inputs is None:
        inputs = (_stepped(positive), _stepped(negative))
    lines += [f"vinp inp_ext 0 {inputs[0]}", "rinp inp_ext vinp 50", f"vinn inn_ext 0 {inputs[1]}", "rinn inn_ext vinn 50", ""]

    # reference select and zeroing, changed as each track phase begins; the core itself
    # ignores REFSEL while ZERO is high, so the select is held through zeroing as the logic holds it
    for bit in range(8):
        levels = [corner.vdd * (conversion.refsel == bit) for conversion in conversions]
        lines.append(f"vrefsel{bit} refsel{bit} 0 {_stepped(levels)}")
    lines.append(f"vzero zero 0 {_stepped([corner.vdd * conversion.zero for conversion in conversions])}")

    # trim codes, static unless a conversion sets its own
    for name in [*(str(bit) for bit in range(7, -1, -1)), "r"]:
        codes = [conversion.trims.get(name, trims.get(name, 0)) for conversion in conversions]
        per_line = zip(*(trimcode.bits(code) for code in codes))
        for pin, values in zip(trimcode.pins(f"trim{name}"), per_line):
            lines.append(f"v{pin} {pin} 0 {_stepped([corner.vdd * value for value in values])}")
    lines.append("")

    pins = ["vdd 0 vref vinp vinn clk zero", " ".join(f"refsel{bit}" for bit in range(7, -1, -1)),
            " ".join(pin for name in [*(str(bit) for bit in range(7, -1, -1)), "r"] for pin in trimcode.pins(f"trim{name}")),
            " ".join(BIT_NAMES + FLAGS)]
    lines.append("xcore " + pins[0])
    lines += ["+ " + line for line in pins[1:]]
    lines.append("+ divsar_core")
    lines.append("")

    # every result, read in the following track phase
    for index in range(count):
        at = (index + 1) * PERIOD_NS + READ_NS
        for name in BIT_NAMES + FLAGS:
            lines.append(f".meas tran {name}_{index} find v({name}) at={at}n")
    lines.append(extra)
    lines.append(".save " + " ".join(f"v({name})" for name in [*BIT_NAMES, *FLAGS, *saves]) + " i(vdd_source) i(vref_source)")
    lines.append(f".tran 0.1n {stop}n uic")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(corner, folder, text):
    """Run a deck in its own folder; a run that ngspice gives up on is tried again with a finer step, then with gear.

    SG13G2's PSP devices now and then stop a long run with 'timestep too small', at instants that move with
    the step and the integration method. A levels run at typ that was rerun with gear read 12 of its 17
    levels one code high, while the three trapezoidal runs beside it read all of theirs right. Whether gear
    or that run's levels caused it is not settled, so gear comes last.
    Returns ngspice's exit code.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for name, method, step in (("trap", "trap", "0.1n"), ("fine", "trap", "0.05n"), ("gear", "gear", "0.1n")):
        deck = text.replace(OPTIONS, OPTIONS + f" method={method}").replace(".tran 0.1n ", f".tran {step} ")
        (folder / "run.sp").write_text(deck)
        with open(folder / "run.log", "w") as log:
            code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
        if "timestep too small" not in (folder / "run.log").read_text(errors="replace").lower():
            return code
        (folder / "run.log").rename(folder / f"run.{name}.log")
    return code


def run_all(corner, jobs):
    """Run (folder, deck) pairs, one ngspice process each, DIVSAR_PROCESSES at a time (all by default)."""
    processes = int(os.environ.get("DIVSAR_PROCESSES", len(jobs)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(processes, len(jobs)))) as pool:
        return list(pool.map(lambda job: run(corner, *job), jobs))


def results(corner, folder, count):
    text = (folder / "run.log").read_text(errors="replace")
    if re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation interrupted", text):
        raise SimulationError(f"ngspice failed in {folder}: " + next(line for line in text.splitlines()
                                                                   if re.search(r"(?i)error|fatal|timestep", line)))
    names = [f"{name}_{index}" for index in range(count) for name in BIT_NAMES + FLAGS]
    try:
        values = measure.read_figures(text, names)
    except measure.MeasurementError as error:
        raise SimulationError(f"{folder}: {error}") from None
    threshold = corner.vdd / 2
    out = []
    for index in range(count):
        logic = {name: int(values[f"{name}_{index}"] > threshold) for name in BIT_NAMES + FLAGS}
        bits = [logic[name] for name in BIT_NAMES]
        out.append(Result(measure.decode(bits), bits, logic["dref"], logic["done"], logic["refdone"]))
    return out, text


def skew_measures(corner, conversions, warm_up=0):
    """Measures of the reference's clock against its selected bit's clock, one a conversion, and the nodes they need.

    Each is the time from clk<k> to clkr at half the supply, both rising after that conversion's
    track phase ends, so a reference that lags its bit reads positive. The first warm_up conversions
    are left out, as their codes are.
    """
    level = corner.vdd / 2
    lines, names = [], []
    for index, conversion in enumerate(conversions):
        if index < warm_up or conversion.zero or conversion.refsel is None:
            continue
        after = f"{index * PERIOD_NS + TRACK_NS - 2 * EDGE_NS:.4g}n"
        name = f"skew_{index}"
        lines.append(f".meas tran {name} trig v(xcore.clk{conversion.refsel}) val={level:.4g} rise=1 td={after} "
                     f"targ v(xcore.clkr) val={level:.4g} rise=1 td={after}")
        names.append(name)
    saves = [f"xcore.clk{bit}" for bit in range(8)] + ["xcore.clkr"]
    return "\n".join(lines), names, saves


def skews_ps(text, names):
    values = measure.read_figures(text, names)
    return [values[name] * 1e12 for name in names]


def measured(text, name):
    return measure.read_figures(text, [name])[name]
