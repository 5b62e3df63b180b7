"""divsar levels: 64 DC levels at code centres on the transistor core, four runs of 16 after two warm-ups."""

import dataclasses
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from divsar import converter, measure, model, model_blocks  # noqa: E402
from divsar.comparator_search import SimulationError  # noqa: E402

RUNS = 4
WARM_UP = 2

# One extra level a run, so both values of D0 and D1 are expected somewhere
EXTRA = [3, 97, 128, 191]

# The die runs without mismatch, so the seed only sets the model's noise draws
SEED = 1


def plan():
    levels = measure.level_codes()
    per_run = len(levels) // RUNS
    return [levels[run * per_run:(run + 1) * per_run] + [EXTRA[run]] for run in range(RUNS)]


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def trim_names(codes):
    """Signed codes by comparator (0 ... 7, the reference last) keyed as the core's trim buses."""
    return {("r" if comparator == model.REFERENCE else str(comparator)): code for comparator, code in enumerate(codes)}


def model_trims(corner):
    """The nominal die's block runs, then the model calibrated from reset on the -1 dBFS sine, as the model bench does."""
    parameters, runs = model_blocks.run(corner, SEED)
    folder = corner.folder / "model"
    image = model.compile_bench(folder, model.calibration_sources(ROOT / "rtl"))
    inputs = model.sine(model.CALIBRATION_CONVERSIONS, model.calibration_amplitude())
    codes = model.trim_codes(model.simulate(image, parameters, inputs, folder, "calibration"))
    tail = codes[-model.TAIL:]
    print(f"model: {runs} one-comparator threshold runs, the .noise run, the block and kickback decks, "
          f"then {model.CALIBRATION_CONVERSIONS} conversions from reset with rtl/divsar_cal.sv")
    for comparator in [model.REFERENCE] + list(range(model.BITS - 1, -1, -1)):
        column = tail[:, comparator]
        name = "reference" if comparator == model.REFERENCE else f"comparator {comparator}"
        print(f"{name}: codes {column.min():+d} to {column.max():+d} over the last {model.TAIL} conversions, "
              f"mean {column.mean():+.2f}")
    return parameters, model.settled_codes(codes)


def model_codes(corner, parameters, codes, conversions):
    """The model's codes for the conversions, with the trims held and its noise off, as devices are silent in transient."""
    folder = corner.folder / "model"
    image = model.compile_static(folder)
    quiet = dataclasses.replace(parameters, noise_v=0.0)
    inputs = [conversion.differential for conversion in conversions]
    slots = [conversion.refsel for conversion in conversions]
    return model.simulate_static(image, quiet, codes, inputs, slots, folder, "levels")["d"]


def main():
    corner = converter.Corner.from_signoff()
    try:
        parameters, settled = model_trims(corner)
    except (SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"levels: the model's calibration failed: {error}", file=sys.stderr)
        return 1
    codes = trim_names(settled)
    print("trim codes from the model's calibration at this corner, the rounded mean over the last "
          f"{model.TAIL} conversions: " + " ".join(f"{name}={codes[name]}" for name in ["r", *map(str, range(7, -1, -1))]))

    runs, jobs = [], []
    for run, expected in enumerate(plan()):
        conversions = [converter.Conversion(measure.code_centre_volts(code)) for code in [expected[0]] * WARM_UP + expected]
        for index, conversion in enumerate(conversions):
            conversion.refsel = index % 8
        folder = corner.folder / f"run{run}"
        skews, names, saves = converter.skew_measures(corner, conversions, warm_up=WARM_UP)
        runs.append((folder, conversions, expected, names))
        jobs.append((folder, converter.deck(corner, conversions, codes, f"levels run {run}", skews, saves=saves)))

    # the model beside the transistors at the typical corner
    compared = corner.name == "typ"
    if compared:
        try:
            read = model_codes(corner, parameters, settled, [conversion for _, conversions, _, _ in runs for conversion in conversions])
        except model.ModelError as error:
            print(f"levels: the model's levels run failed: {error}", file=sys.stderr)
            return 1
        offsets = np.cumsum([0] + [len(conversions) for _, conversions, _, _ in runs])
    model_cpu = child_cpu()

    for (folder, _), code in zip(jobs, converter.run_all(corner, jobs)):
        if code != 0:
            raise SystemExit(f"ngspice exited with {code} in {folder}")

    errors, undone, disagreements, seen = [], 0, 0, {(bit, value): 0 for bit in (0, 1) for value in (0, 1)}
    skews, differences = [], []
    for run, (folder, conversions, expected, names) in enumerate(runs):
        results, text = converter.results(corner, folder, len(conversions))
        for name, skew in zip(names, converter.skews_ps(text, names)):
            index = int(name.split("_")[1])
            print(f"conversion {index} of {folder.name}: reference clock {skew:+.1f} ps from clk{conversions[index].refsel}")
            skews.append(skew)
        for index, (conversion, result) in enumerate(zip(conversions[WARM_UP:], results[WARM_UP:])):
            target = expected[index]
            error = result.code - target
            errors.append(error)
            undone += 1 - result.done
            selected = result.bits[7 - conversion.refsel]
            disagreements += int(not result.refdone or result.dref != selected)
            seen[(0, result.bits[7])] += 1
            seen[(1, result.bits[6])] += 1
            beside = ""
            if compared:
                modelled = int(read[offsets[run] + WARM_UP + index])
                extra = index == len(expected) - 1
                if not extra:
                    differences.append(modelled - result.code)
                beside = f", model {modelled:3d} ({modelled - result.code:+d}{', extra level' if extra else ''})"
            print(f"level code {target:3d}: read {result.code:3d}, error {error:+d} LSB, done {result.done}, "
                  f"reference beside bit {conversion.refsel} read {result.dref} (bit {selected}), refdone {result.refdone}{beside}")
            print(f"code_error_lsb = {abs(error)}")

    print(f"worst code error {measure.worst(errors):+g} LSB over {len(errors)} levels")
    print(f"CPU: model {model_cpu:.1f} s, transistor runs {child_cpu() - model_cpu:.1f} s")
    if compared:
        if len(differences) != len(measure.level_codes()):
            print(f"levels: {len(differences)} levels compared with the model", file=sys.stderr)
            return 1
        print(f"model_diff_lsb = {max(abs(difference) for difference in differences)}")
    print(f"reference_skew_ps = {measure.worst(skews):.1f}")
    print(f"undone_conversions = {undone}")
    print(f"reference_disagreements = {disagreements}")
    print(f"lsb_values_missing = {sum(1 for count in seen.values() if count == 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
