"""divsar zeroing: the reference's trim stepped through codes with the top plates shorted and the bit chain idle."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from divsar import converter  # noqa: E402

WARM_UP = 2
CODES = list(range(-8, 9))


def main():
    corner = converter.Corner.from_signoff()
    # Two ordinary conversions of a zero input first, so the top plates start from a sampled level
    conversions = [converter.Conversion(refsel=0, trims={"r": CODES[0]}) for _ in range(WARM_UP)]
    conversions += [converter.Conversion(zero=True, trims={"r": code}) for code in CODES]
    folder = corner.folder / "zeroing"
    if converter.run(corner, folder, converter.deck(corner, conversions, {}, "zeroing", "")) != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    results, _ = converter.results(corner, folder, len(conversions))

    decisions = []
    for code, result in zip(CODES, results[WARM_UP:]):
        print(f"reference trim {code:+3d}: DREF {result.dref}, REFDONE {result.refdone}, DONE {result.done}")
        decisions.append(result.dref)
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    print(f"zero_crossings = {len(changes)}")
    if changes:
        print(f"zero_crossing_code = {CODES[changes[0]]}")
    print(f"reference_undecided = {sum(1 - result.refdone for result in results[WARM_UP:])}")
    print(f"bit_chain_fired = {sum(result.done for result in results[WARM_UP:])}")


if __name__ == "__main__":
    main()
