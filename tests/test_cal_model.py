from divsar.cal_model import BITS, COARSE, LIMIT, PREAMBLE, ZEROING, CalModel, Counter, Inputs


def idle(rst_n=1, zero_req=0, dref=0):
    return Inputs(rst_n=rst_n, cal_en=1, zero_req=zero_req, d=0, dref=dref, done=1, refdone=1)


def test_counter_coarse_until_reversal():
    counter = Counter()
    counter.step(True)
    counter.step(True)
    counter.step(False)
    counter.step(False)
    assert counter.code == 2 * COARSE - COARSE - 1
    assert counter.reversals == 1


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
