import numpy as np

from divsar import replay


def test_schedule_shares():
    selected = replay.lfsr_schedule(2 ** 15 - 1)
    shares = np.bincount(selected, minlength=replay.BITS) / len(selected)
    assert abs(shares[7] - 0.5) < 0.01
    assert abs(shares[6] - 0.25) < 0.01
    assert abs(shares[0] - 2 ** -7) < 0.002


def test_counters_walk_to_the_reference():
    step = 1e-3
    history, offsets = replay.replay(step, 127, samples=2, conversions=6000, seed=3)
    residual = offsets + history[-1] * step
    assert np.all(np.abs(residual[:, 4:]) < 4e-3)


def test_counters_saturate():
    history, _ = replay.replay(0.1e-3, 15, samples=2, conversions=3000, seed=3)
    assert np.abs(history).max() == 15


def test_convergence_counts_the_preamble():
    history = np.zeros((100, 1, replay.BITS), dtype=np.int16)
    offsets = np.zeros((1, replay.BITS))
    history[:40, 0, 3] = 10
    converged = replay.convergence(history, offsets, 1e-3, tail=50)
    assert converged[0] == 40 + replay.PREAMBLE + replay.ZEROING


def test_zeroing_reaches_the_limit_cycle_within_64():
    offsets = np.linspace(-35e-3, 35e-3, 15)
    history = replay.zeroing(0.55e-3, offsets, 512, coarse=3, seed=2)
    residual = np.abs(offsets + history[63] * 0.55e-3)
    assert residual.max() < 3e-3
    assert np.abs(history[63].astype(int) - history[-1]).max() <= 4
