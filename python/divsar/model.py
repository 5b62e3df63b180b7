"""Runs of the real-number core model in Icarus, and the calibration figures read from them."""

import dataclasses
import pathlib
import re
import shutil

import numpy as np

from divsar import measure, processes
from divsar.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "model" / "divsar_core_model.sv", ROOT / "model" / "divsar_model_tb.sv"]
STATIC_SOURCES = [ROOT / "model" / "divsar_core_model.sv", ROOT / "model" / "divsar_static_tb.sv"]
BITS = 8
COMPARATORS = BITS + 1
REFERENCE = BITS
CODE_MAX = 127
LSB_V = 6.25e-3
FULL_SCALE_V = 0.8
RECORD = 4096
CYCLES = 2047
AMPLITUDE_DBFS = -1.0
CALIBRATION_CONVERSIONS = 40000
BAND_V = 2.3e-3
TAIL = 5000


def rtl_parameter(name, source=ROOT / "rtl" / "divsar_cal.sv"):
    """Default of an integer parameter of the calibration logic."""
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", pathlib.Path(source).read_text())
    if found is None:
        raise RuntimeError(f"{source} gives no parameter {name}")
    return int(found.group(1))


PREAMBLE = rtl_parameter("PREAMBLE")
ZEROING = rtl_parameter("ZEROING")

COLUMNS = ["d", "dref", "done", "refdone", "zero", "refsel", "code", "valid", "locked"] + [f"trim{c}" for c in range(COMPARATORS)]


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass
class CoreParameters:
    """Everything the core model takes from block runs, in volts, seconds' multiples as named, farads."""
    thresholds: dict            # comparator -> {code: volts}
    noise_v: float
    decision_1mv_ns: float
    regeneration_ns: float
    first_fire_ns: float
    delay_ns: list              # delay cell of bits 0 ... 7; bit 0 has none
    unit_f: float
    parasitic_f: float
    fired_f: float
    vref_v: float
    vref_drop_v: float
    vref_dip_v_per_c: float
    kick_one_v: float
    kick_zero_v: float
    switch_table: list          # (differential input, held error) pairs, ascending
    seed: int = 1
    dummy_f: float = 0.0

    def lines(self):
        rows = []
        for comparator in range(COMPARATORS):
            points = self.thresholds[comparator]
            if len(points) < 2 or min(points) > -CODE_MAX or max(points) < CODE_MAX:
                raise ModelError(f"comparator {comparator} needs thresholds at codes -{CODE_MAX} and +{CODE_MAX}")
            rows += [("threshold", comparator, code, volts) for code, volts in sorted(points.items())]
        rows += [("noise", 0, 0, self.noise_v), ("decision", 0, 0, self.decision_1mv_ns),
                 ("regeneration", 0, 0, self.regeneration_ns), ("first_fire", 0, 0, self.first_fire_ns)]
        rows += [("delay", bit, 0, self.delay_ns[bit]) for bit in range(BITS)]
        rows += [("unit", 0, 0, self.unit_f), ("dummy", 0, 0, self.dummy_f), ("parasitic", 0, 0, self.parasitic_f),
                 ("fired", 0, 0, self.fired_f), ("vref", 0, 0, self.vref_v), ("vref_drop", 0, 0, self.vref_drop_v),
                 ("vref_dip", 0, 0, self.vref_dip_v_per_c), ("kick_one", 0, 0, self.kick_one_v),
                 ("kick_zero", 0, 0, self.kick_zero_v)]
        for index, (vin, error) in enumerate(self.switch_table):
            rows += [("switch_input", index, 0, vin), ("switch_error", index, 0, error)]
        rows.append(("seed", 0, int(self.seed), 0.0))
        for row in rows:
            if not np.isfinite(row[3]):
                raise ModelError(f"parameter {row[0]} {row[1]} {row[2]} is not a number")
        return [f"{key} {index} {column} {value:.9e}" for key, index, column, value in rows]

    def write(self, path):
        pathlib.Path(path).write_text("\n".join(self.lines()) + "\n")

    def threshold(self, comparator, codes):
        """Threshold in volts at each code, interpolated as the model does."""
        points = sorted(self.thresholds[comparator].items())
        return np.interp(codes, [code for code, _ in points], [volts for _, volts in points])


# keys of the parameter file that hold one scalar field of CoreParameters
SCALARS = {"noise": "noise_v", "decision": "decision_1mv_ns", "regeneration": "regeneration_ns",
           "first_fire": "first_fire_ns", "unit": "unit_f", "dummy": "dummy_f", "parasitic": "parasitic_f",
           "fired": "fired_f", "vref": "vref_v", "vref_drop": "vref_drop_v", "vref_dip": "vref_dip_v_per_c",
           "kick_one": "kick_one_v", "kick_zero": "kick_zero_v"}


def read_parameters(path):
    """CoreParameters from a parameter file that CoreParameters.write wrote."""
    thresholds, delays, switch, values = {}, {}, {}, {}
    for line in pathlib.Path(path).read_text().splitlines():
        key, index, column, value = line.split()
        index, column, value = int(index), int(column), float(value)
        if key == "threshold":
            thresholds.setdefault(index, {})[column] = value
        elif key == "delay":
            delays[index] = value
        elif key in ("switch_input", "switch_error"):
            switch.setdefault(index, {})[key] = value
        elif key == "seed":
            values["seed"] = column
        elif key in SCALARS:
            values[SCALARS[key]] = value
        else:
            raise ModelError(f"{path}: unknown parameter {key}")
    return CoreParameters(thresholds=thresholds, delay_ns=[delays[bit] for bit in range(BITS)],
                          switch_table=[(switch[n]["switch_input"], switch[n]["switch_error"]) for n in sorted(switch)],
                          **values)


def ideal(**changes):
    """An ideal core: no offsets, noise, parasitics or kickback, a trim of 1 mV per code."""
    values = dict(thresholds={c: {-CODE_MAX: -0.127, CODE_MAX: 0.127} for c in range(COMPARATORS)},
                  noise_v=0.0, decision_1mv_ns=0.5, regeneration_ns=0.03, first_fire_ns=0.2,
                  delay_ns=[0.0] + [0.8] * (BITS - 1), unit_f=50e-15, parasitic_f=50e-15, fired_f=0.0, vref_v=0.8,
                  vref_drop_v=0.0, vref_dip_v_per_c=0.0, kick_one_v=0.0, kick_zero_v=0.0,
                  switch_table=[(-1.0, 0.0), (1.0, 0.0)])
    values.update(changes)
    return CoreParameters(**values)


# Stimulus

def sine(count, amplitude_v, cycles=CYCLES, record=RECORD, phase=0.1, offset_v=0.0):
    time = np.arange(count)
    return offset_v + amplitude_v * np.sin(2 * np.pi * cycles * time / record + phase)


def calibration_amplitude():
    return FULL_SCALE_V * 10 ** (AMPLITUDE_DBFS / 20)


def overload_count(hits=100, overload=1.05):
    """Samples that give an overloading sine about `hits` per mid-scale code."""
    return int(np.ceil(hits * np.pi * overload * 2 ** (BITS - 1)))


def overload_cycles(count):
    """Cycles of a near-Nyquist sine in count samples with no common factor, so every phase is visited once."""
    cycles = count // 2 - 1
    while np.gcd(cycles, count) != 1:
        cycles -= 1
    return cycles


# Simulation

def compile_bench(folder, calibration, sources=SOURCES, name="divsar_model"):
    """Compile the core, the bench and the calibration logic's sources."""
    if not shutil.which("iverilog"):
        raise ModelError("iverilog is not installed")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    logic = [pathlib.Path(path) for path in calibration]
    image = folder / f"{name}.vvp"
    code, text = processes.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), *map(str, logic)],
                               folder / f"{name}.iverilog.log", "compile")
    if code:
        raise ModelError(f"iverilog failed: {text.strip()[:2000]}")
    return image


def simulate(image, parameters, inputs, folder, name, raw=False, step=None, request=None, kind="model"):
    """Convert inputs[n] in conversion n from reset; returns the record as a dict of integer columns.

    step = (conversion, parameters) loads new parameters into the core before that conversion, and
    request pulses ZERO_REQ for two conversions from the one it names. The run's CPU is counted
    under kind in processes.cpu.
    """
    folder = pathlib.Path(folder).resolve()
    parameter_path = folder / f"{name}.par"
    stimulus_path = folder / f"{name}.vin"
    record_path = folder / f"{name}.out"
    parameters.write(parameter_path)
    np.savetxt(stimulus_path, np.asarray(inputs, dtype=float), fmt="%.9e")
    record_path.unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(image), f"+divsar_core_parameters={parameter_path}",
                 f"+stimulus={stimulus_path}", f"+record={record_path}"] + (["+raw"] if raw else [])
    if step is not None:
        step_path = folder / f"{name}_step.par"
        step[1].write(step_path)
        arguments += [f"+step={int(step[0])}", f"+step_parameters={step_path}"]
    if request is not None:
        arguments.append(f"+request={int(request)}")
    code, text = processes.run(arguments, folder / f"{name}.log", kind, cwd=folder)
    if code or "FATAL" in text or not record_path.exists():
        raise ModelError(f"model run {name} failed: {text.strip()[-2000:]}")
    table = np.loadtxt(record_path, dtype=np.int64, ndmin=2)
    if table.shape != (len(inputs), len(COLUMNS)):
        raise ModelError(f"model run {name} recorded {table.shape[0]} of {len(inputs)} conversions")
    return {column: table[:, index] for index, column in enumerate(COLUMNS)}


def compile_static(folder):
    """Compile the core with the fixed-trim bench, without the calibration logic."""
    return compile_bench(folder, [], STATIC_SOURCES, "divsar_static")


def simulate_static(image, parameters, trims, inputs, slots, folder, name):
    """Convert inputs[n] with the reference beside bit slots[n], every trim held at trims[comparator]."""
    folder = pathlib.Path(folder).resolve()
    paths = {part: folder / f"{name}.{part}" for part in ("par", "trims", "vin", "out")}
    if len(trims) != COMPARATORS or len(inputs) != len(slots):
        raise ModelError(f"{len(trims)} trim codes and {len(slots)} slots for {len(inputs)} inputs")
    parameters.write(paths["par"])
    paths["trims"].write_text("".join(f"{int(code)}\n" for code in trims))
    paths["vin"].write_text("".join(f"{volts:.9e} {int(slot)}\n" for volts, slot in zip(inputs, slots)))
    paths["out"].unlink(missing_ok=True)
    arguments = ["vvp", "-n", str(image), f"+divsar_core_parameters={paths['par']}", f"+trims={paths['trims']}",
                 f"+stimulus={paths['vin']}", f"+record={paths['out']}"]
    code, text = processes.run(arguments, folder / f"{name}.log", "model", cwd=folder)
    if code or "FATAL" in text or not paths["out"].exists():
        raise ModelError(f"model run {name} failed: {text.strip()[-2000:]}")
    table = np.loadtxt(paths["out"], dtype=np.int64, ndmin=2)
    if table.shape != (len(inputs), 4):
        raise ModelError(f"model run {name} recorded {table.shape[0]} of {len(inputs)} conversions")
    return {column: table[:, index] for index, column in enumerate(["d", "dref", "done", "refdone"])}


def trim_codes(record):
    """Signed trim codes in effect, shape (conversions, comparators)."""
    fields = np.stack([record[f"trim{c}"] for c in range(COMPARATORS)], axis=1)
    return np.where(fields & 0x80, -(fields & 0x7F), fields & 0x7F)


# Figures

def settled_codes(codes, tail=TAIL):
    """Each comparator's trim code as the rounded mean over the last `tail` conversions."""
    codes = np.asarray(codes)
    if codes.ndim != 2 or codes.shape[0] < tail:
        raise MeasurementError(f"a record of {codes.shape[0]} conversions is too short for a tail of {tail}")
    return [int(code) for code in np.round(codes[-tail:].mean(axis=0))]


def offsets_against_reference(parameters, codes):
    """Each bit comparator's threshold less the reference's, in volts, per conversion."""
    thresholds = np.stack([parameters.threshold(c, codes[:, c]) for c in range(COMPARATORS)], axis=1)
    return thresholds[:, :BITS] - thresholds[:, [REFERENCE]]


def convergence(offsets, tail=TAIL, band_v=BAND_V, start=0):
    """First conversion, counted from reset, after which every column stays within the band of its mean over the tail."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[0] <= tail:
        raise MeasurementError(f"a record of {offsets.shape[0]} conversions is too short for a tail of {tail}")
    final = offsets[-tail:].mean(axis=0)
    outside = np.abs(offsets - final) > band_v
    if outside[-tail:].any():
        raise MeasurementError("a comparator leaves the band within the tail, so the record has not converged")
    rows = np.flatnonzero(outside.any(axis=1))
    return start + (int(rows[-1]) + 1 if rows.size else 0)


def sine_fit(codes, cycles=CYCLES, record=RECORD):
    """Amplitude and offset in LSB of a coherent sine fitted to codes, the offset from mid-scale."""
    codes = np.asarray(codes, dtype=float)
    if codes.size != record:
        raise MeasurementError(f"{codes.size} codes for a record of {record}")
    phase = 2 * np.pi * cycles * np.arange(record) / record
    basis = np.stack([np.sin(phase), np.cos(phase), np.ones(record)], axis=1)
    (sine_part, cosine_part, mean), *_ = np.linalg.lstsq(basis, codes, rcond=None)
    return float(np.hypot(sine_part, cosine_part)), float(mean - (2 ** (BITS - 1) - 0.5))


def linearity(codes):
    """Lowest DNL and largest INL magnitude of an overloading record, in LSB."""
    dnl, inl = measure.dnl_inl_from_sine(codes)
    return float(dnl.min()), float(np.abs(inl).max())


def calibration_sources(folder):
    """The calibration logic's SystemVerilog files in folder, which must hold divsar_cal.sv."""
    folder = pathlib.Path(folder)
    if not (folder / "divsar_cal.sv").is_file():
        raise ModelError(f"{folder} holds no divsar_cal.sv")
    return sorted(folder.glob("*.sv"))
