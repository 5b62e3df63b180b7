import numpy as np

from divsar.cal_model import AVERAGE, BITS, COARSE, LIMIT, LOCK_TICKS, PREAMBLE, ZEROING, CalModel, Counter, Inputs


def idle(rst_n=1, zero_req=0, dref=0):
    return Inputs(rst_n=rst_n, cal_en=1, zero_req=zero_req, d=0, dref=dref, done=1, refdone=1)


def test_counter_coarse_until_reversal():
    counter = Counter()
    counter.step(True)
    counter.step(True)
    counter.step(False)
    counter.step(False)
    assert counter.code == 2 * COARSE - COARSE - 1
    assert counter.reversed


def test_counter_saturates():
    counter = Counter(code=LIMIT - 1)
    counter.step(True)
    assert counter.code == LIMIT
    counter.add(-3 * LIMIT)
    assert counter.code == -LIMIT


def test_sequence_after_reset():
    model = CalModel()
    zero = []
    for _ in range(PREAMBLE + ZEROING + 4):
        model.edge(idle())
        zero.append(model.zero)
    assert zero[: PREAMBLE - 1] == [False] * (PREAMBLE - 1)
    assert sum(zero) == ZEROING
    assert model.valid and model.run


def test_reference_walks_up_on_dref():
    model = CalModel()
    for _ in range(PREAMBLE + 20):
        model.edge(idle(dref=1))
    assert model.counters[BITS].code > 0
    assert all(counter.code == 0 for counter in model.counters[:BITS])


def test_reset_waits_for_the_synchronizer():
    model = CalModel()
    model.edge(idle(rst_n=0))
    model.edge(idle())
    model.edge(idle())
    assert model.count == 0
    model.edge(idle())
    assert model.count == 1


def test_request_in_settle_is_ignored():
    model = CalModel()
    for _ in range(PREAMBLE + ZEROING):
        model.edge(idle())
    # the synchronized edge reaches the detector in the first settle conversion
    for _ in range(6):
        model.edge(idle(zero_req=1))
    assert model.run and not model.settle and not model.zero


def run_background(model, edges):
    locked = []
    for _ in range(edges):
        model.edge(idle())
        locked.append(model.outputs()[-1])
    return locked


def test_locked_after_every_reversal_and_the_timer():
    model = CalModel()
    run_background(model, PREAMBLE + ZEROING + 10)
    for counter in model.counters:
        counter.reversed = True
    locked = run_background(model, 2 ** 14)
    rise = locked.index(1)
    assert model.timer == LOCK_TICKS and all(locked[rise:])
    assert rise > 2 ** (BITS - 1) * LOCK_TICKS // 4


def test_unlocked_while_a_counter_has_not_reversed():
    model = CalModel()
    run_background(model, PREAMBLE + ZEROING + 10)
    for counter in model.counters[1:]:
        counter.reversed = True
    assert not any(run_background(model, 2 ** 14))


def test_burst_ends_on_the_mean_of_its_last_codes():
    model = CalModel()
    held = []
    edges = 0
    while True:
        reference = model.counters[BITS]
        if model.zero and model.count >= ZEROING - AVERAGE:
            held.append(reference.code)
        loading = model.settle and model.count == 0
        # DREF in runs of five, so the code wanders through the window
        model.edge(idle(dref=edges // 5 % 2))
        edges += 1
        if loading:
            break
    assert len(held) == AVERAGE and len(set(held)) > 2
    assert model.counters[BITS].code == int(np.floor(np.mean(held) + 0.5))
