"""Simulation time of a signoff run, summed per bench and corner from the ngspice logs it keeps.

Every ngspice run of divsar is one thread, so its elapsed time is its CPU time as long as the
machine was not oversubscribed.
"""

import collections
import pathlib
import re
import sys

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *([0-9.]+)", re.M)


def corner_of(folder_name):
    """typ_sample_70001 and typ both belong to corner typ."""
    return re.sub(r"_sample_\d+$", "", folder_name)


def collect(spec_folder):
    """{(bench, corner): (total seconds, longest single run in seconds, runs)} under build/signoff/NAME/spec."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise SystemExit(f"no run folder {spec_folder}")
    totals = collections.defaultdict(lambda: [0.0, 0.0, 0])
    # converter benches keep each run's log in a folder of its own below the corner's
    for log in sorted(spec_folder.glob("*/*/**/*.log")):
        bench, corner = log.relative_to(spec_folder).parts[:2]
        corner = corner_of(corner)
        for match in ELAPSED.finditer(log.read_text(errors="replace")):
            seconds = float(match.group(1))
            entry = totals[(bench, corner)]
            entry[0] += seconds
            entry[1] = max(entry[1], seconds)
            entry[2] += 1
    if not totals:
        raise SystemExit(f"no ngspice log with an elapsed time under {spec_folder}")
    return {key: tuple(value) for key, value in totals.items()}


def table(totals):
    lines = ["| Bench | Corner | ngspice runs | CPU minutes | Longest run, minutes |", "|---|---|---|---|---|"]
    for (bench, corner), (seconds, longest, runs) in sorted(totals.items()):
        lines.append(f"| {bench} | {corner} | {runs} | {seconds / 60:.1f} | {longest / 60:.1f} |")
    overall = sum(seconds for seconds, _, _ in totals.values())
    lines.append(f"| all | | {sum(runs for _, _, runs in totals.values())} | {overall / 60:.1f} | |")
    return "\n".join(lines)


if __name__ == "__main__":
    for folder in sys.argv[1:] or ["build/signoff/divsar/spec"]:
        print(f"{folder}\n\n{table(collect(folder))}\n")
