"""Replay of the background calibration loop, to see how fast a trim of a given step converges."""

import argparse

import numpy as np

BITS = 8
LSB_V = 6.25e-3
FULL_SCALE_V = 0.8
RECORD = 4096
CYCLES = 2047
AMPLITUDE_DBFS = -1.0
OFFSET_SIGMA_V = 14.4e-3 / np.sqrt(2)
OFFSET_LIMIT_V = 70e-3
NOISE_V = 0.8e-3
COARSE_V = 4.6e-3
BAND_V = 2.3e-3
PREAMBLE = 4
ZEROING = 512
TAIL = 10000


def lfsr_next(state):
    """Next state of the 15-bit LFSR (x^15 + x^14 + 1)."""
    feedback = ((state >> 14) ^ (state >> 13)) & 1
    return ((state << 1) | feedback) & 0x7FFF


def lfsr_select(state):
    """Comparator k = 7 - min(ctz(s), 7) that the reference fires beside."""
    trailing = (state & -state).bit_length() - 1 if state else BITS
    return BITS - 1 - min(trailing, BITS - 1)


def lfsr_schedule(count, state=1):
    """Comparator selected in each conversion."""
    selected = np.empty(count, dtype=np.int64)
    for index in range(count):
        selected[index] = lfsr_select(state)
        state = lfsr_next(state)
    return selected


def sine(count):
    """Near-Nyquist sine at -1 dBFS, 2047 cycles in 4096 samples, repeated."""
    amplitude = FULL_SCALE_V * 10 ** (AMPLITUDE_DBFS / 20)
    record = amplitude * np.sin(2 * np.pi * CYCLES * np.arange(RECORD) / RECORD + 0.1)
    return np.resize(record, count)


def replay(step_v, code_max, samples, conversions, seed=1, noise_v=NOISE_V):
    """Trim code history of every bit comparator, shape (conversions, samples, BITS), and the raw offsets.

    The reference is zeroed, so its threshold is 0. A comparator's threshold is its raw offset
    plus its code times the step; when it disagrees with the reference its code moves toward it.
    """
    generator = np.random.default_rng(seed)
    offsets = np.clip(generator.normal(0, OFFSET_SIGMA_V, (samples, BITS)), -OFFSET_LIMIT_V, OFFSET_LIMIT_V)
    coarse = max(1, int(round(COARSE_V / step_v)))
    codes = np.zeros((samples, BITS), dtype=np.int64)
    last_move = np.zeros((samples, BITS), dtype=np.int64)
    reversed_once = np.zeros((samples, BITS), dtype=bool)
    history = np.empty((conversions, samples, BITS), dtype=np.int16)
    selected = lfsr_schedule(conversions)
    inputs = sine(conversions)

    for index in range(conversions):
        residue = np.full(samples, inputs[index])
        chosen = selected[index]
        for bit in range(BITS - 1, -1, -1):
            threshold = offsets[:, bit] + codes[:, bit] * step_v
            decision = residue > threshold + generator.normal(0, noise_v, samples)
            if bit == chosen:
                reference = residue > generator.normal(0, noise_v, samples)
                disagree = decision != reference

                # a comparator that read 1 where the reference read 0 sits too low, so its code rises
                move = np.where(decision, 1, -1) * disagree
                reversed_once[:, bit] |= disagree & (last_move[:, bit] != 0) & (move != last_move[:, bit])
                size = np.where(reversed_once[:, bit], 1, coarse)
                codes[:, bit] = np.clip(codes[:, bit] + move * size, -code_max, code_max)
                last_move[:, bit] = np.where(disagree, move, last_move[:, bit])
            if bit:
                residue = residue - np.where(decision, 1, -1) * LSB_V * 2 ** (bit - 1)
        history[index] = codes
    return history, offsets


def convergence(history, offsets, step_v, tail=TAIL, band_v=BAND_V):
    """Per sample, the first conversion after which every comparator stays within the band of its final mean."""
    residual = offsets[None] + history * step_v
    final = residual[-tail:].mean(axis=0)
    outside = np.abs(residual - final[None]) > band_v
    last = np.where(outside.any(axis=0), outside.shape[0] - np.argmax(outside[::-1], axis=0), 0)
    return last.max(axis=1) + PREAMBLE + ZEROING


def summary(converged, group, limit):
    sets = converged[: len(converged) // group * group].reshape(-1, group).max(axis=1)
    return {"median": float(np.median(converged)), "p90": float(np.percentile(converged, 90)),
            "max": int(converged.max()), "sets_over_limit": float(np.mean(sets > limit)), "sets": len(sets)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps-mv", type=float, nargs="+", default=[0.93, 0.58])
    parser.add_argument("--bits", type=int, nargs="+", default=[6, 7])
    parser.add_argument("--samples", type=int, default=50)
    parser.add_argument("--conversions", type=int, default=40000)
    parser.add_argument("--limit", type=int, default=20000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()
    for step_mv, bits in zip(arguments.steps_mv, arguments.bits):
        step = step_mv * 1e-3
        history, offsets = replay(step, 2 ** bits - 1, arguments.samples, arguments.conversions, arguments.seed)
        converged = convergence(history, offsets, step)
        result = summary(converged, 5, arguments.limit)
        print(f"{bits} bits, {step_mv:.2f} mV step, coarse {max(1, round(COARSE_V / step))} codes: "
              f"median {result['median']:.0f}, 90 % {result['p90']:.0f}, max {result['max']} conversions; "
              f"{result['sets_over_limit'] * 100:.0f} % of {result['sets']} five-sample sets pass {arguments.limit}")


if __name__ == "__main__":
    main()
