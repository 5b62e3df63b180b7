"""Clock-by-clock model of divsar_cal, to check the RTL against."""

from dataclasses import dataclass, field

from divsar.model import rtl_parameter
from divsar.replay import lfsr_next, lfsr_select

BITS = 8
TRIM_BITS = 7
LIMIT = 2 ** TRIM_BITS - 1
COARSE = rtl_parameter("COARSE")
PREAMBLE = rtl_parameter("PREAMBLE")
ZEROING = rtl_parameter("ZEROING")
SETTLE = 2
SEED = 1


@dataclass
class Counter:
    code: int = 0
    moved: bool = False
    last_up: bool = False
    reversals: int = 0

    def step(self, up):
        size = 1 if self.reversals else COARSE
        self.add(size if up else -size)
        if self.moved and up != self.last_up:
            self.reversals = min(self.reversals + 1, 2)
        self.moved = True
        self.last_up = up

    def add(self, delta):
        self.code = max(-LIMIT, min(LIMIT, self.code + delta))


@dataclass
class Inputs:
    rst_n: int
    cal_en: int
    zero_req: int
    d: int
    dref: int
    done: int
    refdone: int


@dataclass
class CalModel:
    """State after each CLK rising edge; counters[BITS] is the reference."""

    reset_sync: tuple = (False, False)
    zero_req_sync: tuple = (False, False)
    zero_req_last: bool = False
    run: bool = False
    settle: bool = False
    zero: bool = False
    requested: bool = False
    count: int = 0
    lfsr: int = SEED
    code: int = 0
    valid: bool = False
    captured_dref: bool = False
    captured_decided: bool = False
    burst_end: bool = False
    reference_start: int = 0
    reference_stepped: bool = False
    last_step: int = -1
    counters: list = field(default_factory=lambda: [Counter() for _ in range(BITS + 1)])

    def outputs(self):
        locked = all(counter.reversals == 2 for counter in self.counters)
        return (1 << lfsr_select(self.lfsr), int(self.zero), [counter.code for counter in self.counters],
                self.code, int(self.valid), int(locked))

    def edge(self, inputs):
        if not inputs.rst_n:
            self.__init__()
            return

        # the rest stays in reset until the synchronizer lets go
        held = not self.reset_sync[1]
        self.reset_sync = (True, self.reset_sync[0])
        if held:
            return

        # steps from the capture of the conversion before
        add = self.settle and self.count == SETTLE - 1
        delta = self.counters[BITS].code - self.reference_start
        stepped = -1
        if self.valid and not self.burst_end and inputs.cal_en and self.captured_decided:
            selected = lfsr_select(self.lfsr >> 1)
            decision = bool(self.code >> selected & 1)
            if decision != self.captured_dref and selected != self.last_step:
                self.counters[selected].step(decision)
                stepped = selected
        self.last_step = stepped
        reference_window = self.zero and self.count != 0 or self.settle and self.count == 0
        reference_step = reference_window and self.captured_decided and not self.reference_stepped
        if reference_step:
            self.counters[BITS].step(self.captured_dref)
        self.reference_stepped = reference_step
        if add:
            if self.requested:
                for counter in self.counters[:BITS]:
                    counter.add(delta)
            self.reference_start = self.counters[BITS].code

        # capture
        request = self.run and not self.settle and self.zero_req_sync[1] and not self.zero_req_last
        self.code = inputs.d
        self.valid = self.run and bool(inputs.done)
        self.captured_dref = bool(inputs.dref)
        self.captured_decided = bool(inputs.refdone if self.zero else inputs.done and inputs.refdone)
        self.burst_end = self.settle
        self.zero_req_last = self.zero_req_sync[1]
        self.zero_req_sync = (bool(inputs.zero_req), self.zero_req_sync[0])

        # schedule and sequence
        if self.run:
            self.lfsr = lfsr_next(self.lfsr)
        if request:
            self.run = False
            self.requested = True
        elif self.settle:
            if add:
                self.settle, self.count = False, 0
            else:
                self.count += 1
        elif self.run:
            pass
        elif not self.zero:
            if self.count == PREAMBLE - 1:
                self.zero, self.count = True, 0
            else:
                self.count += 1
        elif self.count == ZEROING - 1:
            self.zero, self.run, self.settle, self.count = False, True, True, 0
        else:
            self.count += 1
