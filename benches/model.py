"""Real-number model of the converter with its calibration, from block runs of this sample's comparators."""

import concurrent.futures
import hashlib
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from divsar import measure, model, model_blocks, processes  # noqa: E402
from divsar.comparator_search import SimulationError  # noqa: E402
from divsar.converter import Corner  # noqa: E402

CALIBRATION_CONVERSIONS = model.CALIBRATION_CONVERSIONS
DC_INPUT_V = 0.1

# Temperature step, at the typical corner's process and supply and in the first sample of a run
# only (its mismatch seed ends in 1, as signoff numbers its samples), because its two extra sets of
# block runs more than double a sample's CPU, and a planted fault reruns every sample
STEP_CORNERS = ["typ"]
STEP_SAMPLE = 1
COLD_C = -20
HOT_C = 110
ADD_SETTLE = 8


def sample_number(corner):
    """The sample's number within its run, from the mismatch seed in the corner's header."""
    return model_blocks.header_seed(corner) % 10000


BLOCK_KINDS = ("threshold", "noise", "blocks", "kick")


def step_label(celsius):
    return f"{celsius:+d} C "


def step_blocks(corner, seed, celsius):
    """The step's block runs on the same die at another temperature."""
    return model_blocks.run(model_blocks.at_temperature(corner, celsius), seed, step_label(celsius))[0]


def temperature_step(image, folder, cold, hot):
    """The die converged at -20 C, its parameters switched to 110 C without reset, then ZERO_REQ pulsed."""
    step = CALIBRATION_CONVERSIONS
    request = step + model.RECORD
    total = request + model.PREAMBLE + model.ZEROING + ADD_SETTLE + model.RECORD + model.TAIL
    run = model.simulate(image, cold, model.sine(total, model.calibration_amplitude()), folder, "temperature",
                         step=(step, hot), request=request, kind="step model")
    codes = model.trim_codes(run)

    zeroing = np.flatnonzero(run["zero"][request:])
    if zeroing.size != model.ZEROING:
        raise model.ModelError(f"the requested burst ran {zeroing.size} zeroing conversions")
    settled = request + int(zeroing[-1]) + ADD_SETTLE
    try:
        converged = f"{model.convergence(model.offsets_against_reference(cold, codes[:step])):d} conversions"
    except measure.MeasurementError:
        converged = f"still moving at the end of {step} conversions"
    print(f"temperature step: converged at {COLD_C} C after {converged}, {HOT_C} C parameters from conversion {step}, "
          f"ZERO_REQ at {request}, the burst's add settled at {settled}")

    # each comparator against the reference, mV
    stages = {"before the step": offsets(cold, codes[step - model.TAIL:step]),
              "after the step": offsets(hot, codes[step:step + 1]),
              "before the burst": offsets(hot, codes[request - 1:request]),
              "after the burst": offsets(hot, codes[settled:settled + 1]),
              "at the end": offsets(hot, codes[-model.TAIL:])}
    print("offset against the reference, mV " + " ".join(f"{f'c{k}':>6}" for k in range(model.BITS - 1, -1, -1)))
    for name, values in stages.items():
        print(f"{name:>32} " + " ".join(f"{value:+6.2f}" for value in values[::-1]))
    reference = [cold.threshold(model.REFERENCE, codes[step - 1, model.REFERENCE]),
                 hot.threshold(model.REFERENCE, codes[step, model.REFERENCE]),
                 hot.threshold(model.REFERENCE, codes[settled, model.REFERENCE])]
    print(f"reference threshold, mV: {reference[0] * 1e3:+.2f} before the step (code {codes[step - 1, model.REFERENCE]:+d}), "
          f"{reference[1] * 1e3:+.2f} after it, {reference[2] * 1e3:+.2f} after the burst (code {codes[settled, model.REFERENCE]:+d})")
    print("raw offsets against the reference, mV, at "
          + "; ".join(f"{celsius} C: " + " ".join(f"{(table.thresholds[k][0] - table.thresholds[model.REFERENCE][0]) * 1e3:+.2f}"
                                                   for k in range(model.BITS)) for celsius, table in ((COLD_C, cold), (HOT_C, hot))))

    records = {"before": step - model.RECORD, "stepped": step, "burst": settled}
    figures = {f"temperature_offset_{name}_lsb": model.sine_fit(run["d"][start:start + model.RECORD])[1]
               for name, start in records.items()}
    figures["temperature_spread_stepped_mv"] = float(np.abs(stages["after the step"]).max())
    figures["temperature_spread_burst_mv"] = float(np.abs(stages["after the burst"]).max())
    return figures


def offsets(parameters, codes):
    return model.offsets_against_reference(parameters, codes).mean(axis=0) * 1e3


def main():
    corner = Corner.from_signoff()
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    try:
        parameters, runs = model_blocks.run(corner, seed)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    block_cpu = sum(processes.cpu[kind] for kind in BLOCK_KINDS)
    print(f"block runs: {runs} one-comparator threshold runs, one .noise run, the block and kickback decks, "
          f"{block_cpu:.1f} s of CPU")
    for line in parameters.lines():
        print(f"parameter {line}")

    folder = corner.folder / "model"
    try:
        calibration = model.calibration_sources(ROOT / "rtl")
    except model.ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    names = ", ".join(f"{path} (md5 {hashlib.md5(path.read_bytes()).hexdigest()})" for path in calibration)
    print(f"calibration logic: {names}")
    amplitude = model.calibration_amplitude()
    overload = model.overload_count()
    overloading = model.sine(overload, 1.05 * model.FULL_SCALE_V, cycles=model.overload_cycles(overload), record=overload)
    stepped = corner.name in STEP_CORNERS and sample_number(corner) == STEP_SAMPLE

    # The three model runs and, in the step's sample, its block runs at both temperatures start at
    # once, DIVSAR_PROCESSES simulators at a time.
    with concurrent.futures.ThreadPoolExecutor(max_workers=5) as pool:
        try:
            image = model.compile_bench(folder, calibration)
            # before calibration: every trim at code 0, no zeroing; then from reset on the -1 dBFS
            # sine with the overloading record after it, and from reset on a DC input
            raw_run = pool.submit(model.simulate, image, parameters, np.concatenate([model.sine(model.RECORD, amplitude), overloading]),
                                  folder, "before", raw=True)
            calibration_run = pool.submit(model.simulate, image, parameters,
                                          np.concatenate([model.sine(CALIBRATION_CONVERSIONS, amplitude), overloading]),
                                          folder, "calibration")
            dc_run = pool.submit(model.simulate, image, parameters, np.full(CALIBRATION_CONVERSIONS, DC_INPUT_V), folder, "dc")
            step_runs = [pool.submit(step_blocks, corner, seed, celsius) for celsius in (COLD_C, HOT_C)] if stepped else []

            raw = raw_run.result()
            before = measure.coherent_spectrum(raw["d"][:model.RECORD], model.CYCLES, model.RECORD)
            dnl_before, inl_before = model.linearity(raw["d"][model.RECORD:])
            _, offset_before = model.sine_fit(raw["d"][:model.RECORD])

            run = calibration_run.result()
            codes = model.trim_codes(run)
            offsets = model.offsets_against_reference(parameters, codes[:CALIBRATION_CONVERSIONS])
            converged = model.convergence(offsets)
            record = run["d"][CALIBRATION_CONVERSIONS - model.RECORD:CALIBRATION_CONVERSIONS]
            after = measure.coherent_spectrum(record, model.CYCLES, model.RECORD)
            dnl_after, inl_after = model.linearity(run["d"][CALIBRATION_CONVERSIONS:])
            _, offset_after = model.sine_fit(record)

            # the reference as the zeroing burst left it, whatever the logic's preamble
            bursts = np.flatnonzero(run["zero"][:CALIBRATION_CONVERSIONS])
            if bursts.size == 0:
                raise model.ModelError("the calibration logic ran no zeroing conversion")
            # The last zeroing step lands a conversion or two after the burst, because steps are taken an
            # edge after their decision, and the reference's counter then holds, so its code is read at
            # the end of the calibration record.
            zeroed = CALIBRATION_CONVERSIONS - 1
            if bursts[-1] >= zeroed - 2:
                raise model.ModelError("the zeroing burst did not end before the calibration record")
            reference = [parameters.threshold(model.REFERENCE, codes[index, model.REFERENCE]) for index in (0, zeroed)]

            dc_offsets = model.offsets_against_reference(parameters, model.trim_codes(dc_run.result()))
            try:
                dc_converged = model.convergence(dc_offsets)
            except measure.MeasurementError:
                print(f"dc input: still moving at the end of {CALIBRATION_CONVERSIONS} conversions, printed as that count")
                dc_converged = CALIBRATION_CONVERSIONS
        except (model.ModelError, measure.MeasurementError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1

        step_figures = {}
        if stepped:
            try:
                cold, hot = (future.result() for future in step_runs)
                step_figures = temperature_step(image, folder, cold, hot)
            except (SimulationError, model.ModelError, measure.MeasurementError) as error:
                print(f"model: temperature step: {error}", file=sys.stderr)
                return 1
            step_cpu = {celsius: processes.spent(step_label(celsius)) for celsius in (COLD_C, HOT_C)}
            print(f"CPU of the temperature step: {sum(step_cpu.values()) + processes.cpu['step model']:.1f} s, block runs "
                  + " and ".join(f"{seconds:.1f} s at {celsius} C" for celsius, seconds in step_cpu.items())
                  + f", model run {processes.cpu['step model']:.1f} s")
    model_cpu = processes.cpu["compile"] + processes.cpu["model"]

    # trims against conversions
    print("conversion " + " ".join(f"{name:>5}" for name in ["ref"] + [f"c{k}" for k in range(model.BITS - 1, -1, -1)]))
    for index in list(range(0, CALIBRATION_CONVERSIONS, 2000)) + [CALIBRATION_CONVERSIONS - 1]:
        row = [codes[index, model.REFERENCE]] + [codes[index, k] for k in range(model.BITS - 1, -1, -1)]
        print(f"{index:10d} " + " ".join(f"{code:+5d}" for code in row))
    final = offsets[-model.TAIL:].mean(axis=0) * 1e3
    print("offset against the reference after calibration, mV: " + " ".join(f"{value:+.2f}" for value in final))
    print(f"raw offsets against the reference, mV: "
          + " ".join(f"{(parameters.thresholds[k][0] - parameters.thresholds[model.REFERENCE][0]) * 1e3:+.2f}" for k in range(model.BITS)))

    figures = {
        "sndr_db": after["sndr_db"], "dnl_min_lsb": dnl_after, "inl_max_lsb": inl_after,
        "convergence_conversions": converged, "sndr_before_db": before["sndr_db"],
        "dnl_before_min_lsb": dnl_before, "inl_before_max_lsb": inl_before,
        "dc_convergence_conversions": dc_converged,
        "reference_raw_mv": reference[0] * 1e3, "reference_zeroed_mv": reference[1] * 1e3,
        "converter_offset_before_lsb": offset_before, "converter_offset_after_lsb": offset_after,
        "decision_1mv_ns": parameters.decision_1mv_ns, "regeneration_ns": parameters.regeneration_ns,
        "noise_mv": parameters.noise_v * 1e3, "dac_gain": 2 ** (model.BITS - 1) * parameters.unit_f
        / ((2 ** (model.BITS - 1) - 1) * parameters.unit_f + parameters.parasitic_f),
        **step_figures,
    }
    print(f"CPU: block runs {block_cpu:.1f} s, model runs {model_cpu:.1f} s, the bench's own Python {processes.own_cpu():.1f} s")
    print("CPU by kind, s: " + ", ".join(f"{name} {processes.cpu[kind]:.1f} ({processes.runs[kind]} runs)" for kind, name in
                                       (("threshold", "threshold decks"), ("noise", ".noise"), ("blocks", "block deck"),
                                        ("kick", "kickback deck"), ("compile", "Icarus compile"), ("model", "model runs"))))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
