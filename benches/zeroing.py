"""divsar zeroing: the logic's sequence from the supply ramp, ordinary conversions and then the reference's trim stepped with ZERO high."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from divsar import converter, trims  # noqa: E402
from divsar.crossing import judge, window  # noqa: E402

PREAMBLE_REFSEL = [5, 6, 7]


def main():
    corner = converter.Corner.from_signoff()
    pair, thresholds = trims.straddle(corner)
    codes = trims.search(corner, (pair, thresholds))
    above = [code for code, threshold in zip(pair, thresholds) if threshold > 0]
    if len(pair) != 2 or len(above) != 1:
        raise SystemExit(f"the comparator search found no crossing: codes {pair}, thresholds {thresholds}")
    expected = above[0]
    steps = window(expected)
    print(f"comparator search: threshold {thresholds[0] * 1e3:+.3f} mV at {pair[0]:+d}, {thresholds[1] * 1e3:+.3f} mV at {pair[1]:+d}")

    # The logic holds the reference's counter at zero through the preamble and keeps REFSEL as
    # it was, so the last select stays high through every zeroing conversion.
    conversions = [converter.Conversion(refsel=refsel, trims={"r": 0}) for refsel in PREAMBLE_REFSEL]
    conversions += [converter.Conversion(refsel=PREAMBLE_REFSEL[-1], zero=True, trims={"r": code}) for code in steps]
    skews, names, saves = converter.skew_measures(corner, conversions, warm_up=1)
    folder = corner.folder / "zeroing"
    if converter.run(corner, folder, converter.deck(corner, conversions, codes, "zeroing", skews, saves=saves)) != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    results, text = converter.results(corner, folder, len(conversions))
    for name, skew in zip(names, converter.skews_ps(text, names)):
        print(f"preamble conversion {name.split('_')[1]}: reference clock {skew:+.1f} ps from its bit's clock")

    zeroing = results[len(PREAMBLE_REFSEL):]
    for code, result in zip(steps, zeroing):
        print(f"reference trim {code:+3d}: DREF {result.dref}, REFDONE {result.refdone}, DONE {result.done}")
    decisions = [result.dref for result in zeroing]
    crossing, wrong = judge(steps, decisions)
    print(f"crossing at code {crossing:+d} in the core, {expected:+d} from the comparator search")
    print(f"zero_crossings = {sum(1 for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1])}")
    print(f"wrong_side_codes = {wrong}")
    print(f"crossing_error_codes = {crossing - expected}")
    print(f"reference_undecided = {sum(1 - result.refdone for result in zeroing)}")
    print(f"bit_chain_fired = {sum(result.done for result in zeroing)}")


if __name__ == "__main__":
    main()
