"""divsar trimwalk: codes walked through every comparator's trim bus on the transistor core."""

import concurrent.futures
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "python"))

from divsar import converter, measure, trimcode, trims, trimwalk  # noqa: E402
from divsar.comparator_search import Bench  # noqa: E402

BITS = range(7, -1, -1)
RUNS = [[7, 6, 5, 3], [4, 2, 1, 0]]
WARM_UP = 1
CODES_PER_INSTANCE = 4

# Residue room left between the comparator under test and the nearest decision above it. The
# small codes step more than the average step that sets the reach, so 3 mV keeps 1 mV clear.
GUARD_V = 3.0e-3
UPPER_MARGIN_V = 1.0e-3

# In the core a comparator's residue sits off the bench's ideal one, more so the longer the DAC's
# swing on its path, and the tests that lie half a step from a threshold need that shift. It is
# read on the paths of comparators 4 and 6, on a coarse grid and then a fine one inside the coarse
# step where the reading changed over, and taken as zero for comparator 7, whose path has no swing.
# Other paths take it by linear interpolation in their swing.
SHIFT_BITS = (4, 6)
SHIFT_COARSE_V = [(-12.0 + 2.0 * step) * 1e-3 for step in range(8)]
SHIFT_FINE_POINTS = 6


def transition(bit):
    """Differential input at which comparator bit decides, on the path with D7 high and D6 ... above it low."""
    return 0.0 if bit == 7 else 2 ** bit * measure.LSB_V


def upper_margins(bit, volts, threshold):
    """Distance of every comparator above bit from its own decision on that path, in volts."""
    margins = []
    for upper in range(bit + 1, 8):
        residue = volts - transition(upper)
        margins.append(abs(residue - threshold))
    return margins


def opposite(test, thresholds, step):
    """The measured code that reads the other way from test at its residue, by the widest margin."""
    residue = (thresholds[test.first] + thresholds[test.second]) / 2
    options = [(abs(threshold - residue), -abs(code), code) for code, threshold in thresholds.items()
               if int(threshold < residue) != test.expected and abs(threshold - residue) >= step / 2]
    if not options:
        raise SystemExit(f"no code reads against code {test.code:+d} at its residue")
    return trimwalk.Test(max(options)[2], test.first, test.second)


def readings_on_path(corner, bit, base, centre, offsets, name):
    """Comparator bit's readings at centre + each offset, after one warm-up conversion; the reference's are printed beside them."""
    conversions = [converter.Conversion(centre + offset, refsel=bit) for offset in [offsets[0], *offsets]]
    folder = corner.folder / name
    if converter.run(corner, folder, converter.deck(corner, conversions, dict.fromkeys(trims.NAMES, base), name)) != 0:
        raise SystemExit(f"ngspice failed in {folder}")
    results, _ = converter.results(corner, folder, len(conversions))
    readings = [result.bits[7 - bit] for result in results[1:]]
    references = [result.dref for result in results[1:]]
    print(f"comparator {bit} on its path, {offsets[0] * 1e3:+.2f} to {offsets[-1] * 1e3:+.2f} mV: "
          f"D{bit} {''.join(map(str, readings))}, DREF {''.join(map(str, references))}")
    return readings


def path_shift(corner, bit, base, threshold):
    """Offset from the bench's input at which comparator bit changes over in the core, in volts."""
    centre = transition(bit) + threshold
    try:
        readings = readings_on_path(corner, bit, base, centre, SHIFT_COARSE_V, f"path{bit}_coarse")
        coarse = trimwalk.input_crossing(SHIFT_COARSE_V, readings)
        step = SHIFT_COARSE_V[1] - SHIFT_COARSE_V[0]
        low = coarse - step / 2
        fine = [low + step * (point + 1) / (SHIFT_FINE_POINTS + 1) for point in range(SHIFT_FINE_POINTS)]
        grid = [low, *fine, low + step]
        readings = readings_on_path(corner, bit, base, centre, fine, f"path{bit}_fine")
        return trimwalk.input_crossing(grid, [0, *readings, 1])
    except ValueError as error:
        raise SystemExit(f"comparator {bit} on its path: {error}") from None


def main():
    corner = converter.Corner.from_signoff()
    pair, found = trims.straddle(corner)
    base = trims.search(corner, (pair, found))["r"]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=len(SHIFT_BITS))
    shift_runs = [pool.submit(path_shift, corner, bit, base, found[pair.index(base)]) for bit in SHIFT_BITS]
    folder = corner.folder / "trim_thresholds"
    folder.mkdir(parents=True, exist_ok=True)

    # Step size from two anchor codes, which sets how many steps each comparator's residue may reach
    anchor = 2 ** (trimcode.MAGNITUDE_BITS - 2)
    bench = Bench(2, name="anchor", header=corner.header, netlist=corner.netlist, folder=folder, vdd=corner.vdd, vcm=corner.vcm)
    low, high = bench.thresholds([-anchor, anchor])
    step = (high - low) / (2 * anchor)
    print(f"trim step {step * 1e3:.3f} mV at this corner, from codes {-anchor:+d} and {anchor:+d}")
    if step <= 0:
        raise SystemExit("the trim moves the threshold the wrong way between the anchor codes")

    # The reference walks its own bus beside comparator 7
    plans = {}
    for bit in [*BITS, "r"]:
        room = (128 if bit in (7, "r") else 2 ** bit) * measure.LSB_V - GUARD_V
        plans[bit] = trimwalk.plan(room / step)
        missed = set(trimwalk.faults()) | {"swapped"}
        missed -= trimwalk.caught(plans[bit], base=base)
        if missed:
            raise SystemExit(f"comparator {bit}: the tests would miss {', '.join(sorted(missed))}")

    # Thresholds of every code the tests use, on a few instances of the comparator
    codes = sorted({base} | {code for tests in plans.values() for test in tests for code in (test.code, test.first, test.second)})
    groups = [codes[index:index + CODES_PER_INSTANCE] for index in range(0, len(codes), CODES_PER_INSTANCE)]
    bench = Bench(len(groups), name="codes", header=corner.header, netlist=corner.netlist, folder=folder, vdd=corner.vdd, vcm=corner.vcm,
                  slots=4 * CODES_PER_INSTANCE)
    centres = [sum(group) / len(group) * step for group in groups]
    measured = bench.thresholds(groups, centres=centres, span=max(0.15, max(abs(code) for code in codes) * step * 1.5))
    thresholds = {code: value for group, values in zip(groups, measured) for code, value in zip(group, values)}
    for code in codes:
        print(f"threshold at code {code:+4d}: {thresholds[code] * 1e3:+8.3f} mV")

    shifts = {bit: run.result() for bit, run in zip(SHIFT_BITS, shift_runs)}
    pool.shutdown()
    swings = [0.0] + [transition(bit) for bit in SHIFT_BITS]
    moves = [0.0] + [shifts[bit] for bit in SHIFT_BITS]
    for bit in SHIFT_BITS:
        print(f"comparator {bit} changes over {shifts[bit] * 1e3:+.2f} mV from the bench's input on its path")

    # One conversion a test. The other comparator of the pair reads the other way, so a swap of
    # the two buses changes both readings.
    walks = {bit: [(test, opposite(test, thresholds, step)) for test in plans[bit]] for bit in BITS}
    walks[7] += [(opposite(test, thresholds, step), test) for test in plans["r"]]
    runs, jobs = [], []
    for number, bits in enumerate(RUNS):
        conversions, judged = [], []
        for bit in bits:
            for test, reference in walks[bit]:
                residue = (thresholds[test.first] + thresholds[test.second]) / 2
                volts = transition(bit) + residue
                nearest = min(upper_margins(bit, volts, thresholds[base]), default=math.inf)
                if nearest < UPPER_MARGIN_V or abs(volts) > 128 * measure.LSB_V:
                    raise SystemExit(f"comparator {bit} at code {test.code:+d}: input {volts * 1e3:.2f} mV leaves "
                                     f"{nearest * 1e3:.2f} mV to the decisions above it")
                if int(thresholds[test.code] < residue) != test.expected:
                    raise SystemExit(f"comparator {bit}: code {test.code:+d} lies on the wrong side of its residue "
                                     f"in the comparator's own search, so this test cannot judge the core")
                codes_now = {str(bit): test.code, "r": reference.code}
                moved = volts + trimwalk.interpolate(swings, moves, transition(bit))
                conversions.append(converter.Conversion(moved, refsel=bit, trims=codes_now))
                judged.append((bit, test, reference, residue))
        warm = [converter.Conversion(conversions[0].differential, refsel=conversions[0].refsel) for _ in range(WARM_UP)]
        conversions = warm + conversions
        folder = corner.folder / f"walk{number}"
        runs.append((folder, conversions, judged))
        jobs.append((folder, converter.deck(corner, conversions, dict.fromkeys(trims.NAMES, base), f"trim walk {number}")))
    for (folder, _), code in zip(jobs, converter.run_all(corner, jobs)):
        if code != 0:
            raise SystemExit(f"ngspice exited with {code} in {folder}")

    wrong = 0
    for folder, conversions, judged in runs:
        results, _ = converter.results(corner, folder, len(conversions))
        for (bit, test, reference, residue), result in zip(judged, results[WARM_UP:]):
            path = [1] + [0] * (6 - bit) if bit < 7 else []
            upper = result.bits[:7 - bit]
            read = result.bits[7 - bit]
            misses = int(read != test.expected) + int(result.dref != reference.expected or not result.refdone)
            misses += sum(1 for got, want in zip(upper, path) if got != want)
            wrong += misses
            print(f"comparator {bit} code {test.code:+4d}, reference code {reference.code:+4d}, residue {residue * 1e3:+7.3f} mV: "
                  f"D{bit} {read} (expected {test.expected}), DREF {result.dref} (expected {reference.expected}), "
                  f"bits above {''.join(map(str, upper)) or '-'}{'' if not misses else '  WRONG'}")
    print(f"tests = {sum(len(walk) for walk in walks.values())}")
    print(f"wrong_moves = {wrong}")


if __name__ == "__main__":
    main()
