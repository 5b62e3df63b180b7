"""divsar levels: 64 DC levels at code centres on the transistor core, four runs of 16 after two warm-ups."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from divsar import converter, measure, trims  # noqa: E402

RUNS = 4
WARM_UP = 2

# One extra level a run, so both values of D0 and D1 are expected somewhere
EXTRA = [3, 97, 128, 191]


def plan():
    levels = measure.level_codes()
    per_run = len(levels) // RUNS
    return [levels[run * per_run:(run + 1) * per_run] + [EXTRA[run]] for run in range(RUNS)]


def main():
    corner = converter.Corner.from_signoff()
    codes = trims.search(corner)
    print("trim codes from a transistor search at this corner: " + " ".join(f"{name}={code}" for name, code in codes.items()))

    runs, jobs = [], []
    for run, expected in enumerate(plan()):
        conversions = [converter.Conversion(measure.code_centre_volts(code)) for code in [expected[0]] * WARM_UP + expected]
        for index, conversion in enumerate(conversions):
            conversion.refsel = index % 8
        folder = corner.folder / f"run{run}"
        skews, names, saves = converter.skew_measures(corner, conversions, warm_up=WARM_UP)
        runs.append((folder, conversions, expected, names))
        jobs.append((folder, converter.deck(corner, conversions, codes, f"levels run {run}", skews, saves=saves)))
    for (folder, _), code in zip(jobs, converter.run_all(corner, jobs)):
        if code != 0:
            raise SystemExit(f"ngspice exited with {code} in {folder}")

    errors, undone, disagreements, seen = [], 0, 0, {(bit, value): 0 for bit in (0, 1) for value in (0, 1)}
    skews = []
    for folder, conversions, expected, names in runs:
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
            print(f"level code {target:3d}: read {result.code:3d}, error {error:+d} LSB, done {result.done}, "
                  f"reference beside bit {conversion.refsel} read {result.dref} (bit {selected}), refdone {result.refdone}")
            print(f"code_error_lsb = {abs(error)}")

    print(f"worst code error {measure.worst(errors):+g} LSB over {len(errors)} levels")
    print(f"reference_skew_ps = {measure.worst(skews):.1f}")
    print(f"undone_conversions = {undone}")
    print(f"reference_disagreements = {disagreements}")
    print(f"lsb_values_missing = {sum(1 for count in seen.values() if count == 0)}")


if __name__ == "__main__":
    main()
