"""Replay of the background calibration loop, to see how fast a trim of a given step converges."""

import argparse

import numpy as np

from divsar.model import rtl_parameter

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
PREAMBLE = rtl_parameter("PREAMBLE")
ZEROING = rtl_parameter("ZEROING")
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


def replay(step_v, code_max, samples, conversions, seed=1, noise_v=NOISE_V, coarse=None):
    """Trim code history of every bit comparator, shape (conversions, samples, BITS), and the raw offsets.

    The reference is zeroed, so its threshold is 0. A comparator's threshold is its raw offset
    plus its code times the step; when it disagrees with the reference its code moves toward it.
    """
    generator = np.random.default_rng(seed)
    offsets = np.clip(generator.normal(0, OFFSET_SIGMA_V, (samples, BITS)), -OFFSET_LIMIT_V, OFFSET_LIMIT_V)
    if coarse is None:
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


def zeroing(step_v, offsets_v, conversions, coarse, seed=1, noise_v=NOISE_V, code_max=127, skip_stale=True):
    """Reference code after each zeroing conversion, shape (conversions, len(offsets_v)).

    With the plates shorted the reference decides on its own offset and its noise, and a 1 means
    its threshold sits too low, so its code rises. A step lands two edges after its conversion, as
    in the logic, so conversion n sees the steps of conversions up to n - 2. With skip_stale the
    step of a conversion that ran before the previous step landed is dropped, as the logic does.
    """
    generator = np.random.default_rng(seed)
    offsets = np.asarray(offsets_v, dtype=float)
    codes = np.zeros(len(offsets), dtype=np.int64)
    last_move = np.zeros(len(offsets), dtype=np.int64)
    reversed_once = np.zeros(len(offsets), dtype=bool)
    pending = [np.zeros(len(offsets), dtype=np.int64), np.zeros(len(offsets), dtype=np.int64)]
    history = np.empty((conversions, len(offsets)), dtype=np.int16)

    stepped = np.zeros(len(offsets), dtype=bool)
    for index in range(conversions):
        move = pending.pop(0)
        if skip_stale:
            move = np.where(stepped, 0, move)
        reversed_once |= (last_move != 0) & (move != 0) & (move != last_move)
        size = np.where(reversed_once, 1, coarse)
        codes = np.clip(codes + move * size, -code_max, code_max)
        last_move = np.where(move != 0, move, last_move)
        stepped = move != 0
        history[index] = codes

        decision = 0 > offsets + codes * step_v + generator.normal(0, noise_v, len(offsets))
        pending.append(np.where(decision, 1, -1))
    return history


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
    parser.add_argument("--coarse", type=int, nargs="+", help="coarse steps in codes, in place of about 4.6 mV")
    parser.add_argument("--band-mv", type=float, default=BAND_V * 1e3)
    parser.add_argument("--zeroing", type=int, nargs="+", help="replay zeroing bursts and print the code after each length")
    parser.add_argument("--offset-mv", type=float, default=35.0, help="largest raw reference offset in the zeroing replay")
    arguments = parser.parse_args()
    for step_mv, bits in zip(arguments.steps_mv, arguments.bits):
        step = step_mv * 1e-3
        for coarse in arguments.coarse or [max(1, round(COARSE_V / step))]:
            if arguments.zeroing:
                print_zeroing(step, coarse, arguments)
                continue
            history, offsets = replay(step, 2 ** bits - 1, arguments.samples, arguments.conversions, arguments.seed,
                                      coarse=coarse)
            converged = convergence(history, offsets, step, band_v=arguments.band_mv * 1e-3)
            result = summary(converged, 5, arguments.limit)
            print(f"{bits} bits, {step_mv:.2f} mV step, coarse {coarse} codes, band {arguments.band_mv:.1f} mV: "
                  f"median {result['median']:.0f}, 90 % {result['p90']:.0f}, max {result['max']} conversions; "
                  f"{result['sets_over_limit'] * 100:.0f} % of {result['sets']} five-sample sets pass {arguments.limit}")


def print_zeroing(step, coarse, arguments):
    """Reference threshold after each burst length, for offsets spread evenly up to the largest."""
    offsets = np.linspace(-arguments.offset_mv, arguments.offset_mv, arguments.samples) * 1e-3
    history = zeroing(step, offsets, max(arguments.zeroing), coarse, arguments.seed)
    final = np.abs(offsets + history[-1] * step) * 1e3
    for length in arguments.zeroing:
        residual = np.abs(offsets + history[length - 1] * step) * 1e3
        codes = np.abs(history[length - 1].astype(int) - history[-1])
        print(f"{step * 1e3:.2f} mV step, coarse {coarse} codes, {len(offsets)} offsets up to {arguments.offset_mv:.0f} mV: "
              f"after {length} conversions worst threshold {residual.max():.2f} mV (mean {residual.mean():.2f}), "
              f"{codes.max()} codes at most from the code after {max(arguments.zeroing)}; "
              f"worst after {max(arguments.zeroing)} is {final.max():.2f} mV")


if __name__ == "__main__":
    main()
