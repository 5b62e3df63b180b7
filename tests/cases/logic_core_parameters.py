"""Writes the core model's parameter files of the logic bench (logic_core.par, logic_core_saturate.par)."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "python"))

from divsar import model  # noqa: E402

STEP_MV = 0.55
NOISE_MV = 0.3
OFFSETS_MV = {
    "logic_core.par": [-35.0, 22.0, 8.0, -17.0, 41.0, -6.0, 28.0, -50.0, 13.0],
    # comparators 6 and 7 sit beyond the trim's reach, so their counters saturate
    "logic_core_saturate.par": [-35.0, 22.0, 8.0, -17.0, 41.0, -6.0, -90.0, 90.0, 13.0],
}


def parameters(offsets_mv):
    thresholds = {comparator: {code: (offset + code * STEP_MV) * 1e-3 for code in (-model.CODE_MAX, model.CODE_MAX)}
                  for comparator, offset in enumerate(offsets_mv)}

    # A noiseless core meets only the 4096 residues of the coherent sine, so a counter within a code
    # of the reference can wait thousands of conversions for a disagreement and never lock. The
    # noise is seeded, and the clock-by-clock model reads the decisions from the trace anyway.
    # A regeneration of 10 ps keeps the whole bit chain under 11 ns even at an overdrive of 1e-17 V.
    return model.ideal(thresholds=thresholds, noise_v=NOISE_MV * 1e-3, seed=11, regeneration_ns=0.01,
                       delay_ns=[0.0] + [0.5] * (model.BITS - 1))


def main():
    for name, offsets_mv in OFFSETS_MV.items():
        parameters(offsets_mv).write(HERE / name)


if __name__ == "__main__":
    main()
