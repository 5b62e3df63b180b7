"""Clock-by-clock model of divsar_cal, to check the RTL against."""

from dataclasses import dataclass, field

from divsar.replay import lfsr_next, lfsr_select

BITS = 8
TRIM_BITS = 7
LIMIT = 2 ** TRIM_BITS - 1
COARSE = 8
PREAMBLE = 4
ZEROING = 512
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

    run: bool = False
    zero: bool = False
    requested: bool = False
    count: int = 0
    lfsr: int = SEED
    code: int = 0
    valid: bool = False
    captured_zero: bool = False
    captured_dref: bool = False
    captured_decided: bool = False
    burst_end: bool = False
    zero_req_last: bool = False
    locked: bool = False
    reference_start: int = 0
    counters: list = field(default_factory=lambda: [Counter() for _ in range(BITS + 1)])

    def outputs(self):
        return (1 << lfsr_select(self.lfsr), int(self.zero), [counter.code for counter in self.counters],
                self.code, int(self.valid), int(self.locked))

    def edge(self, inputs):
        if not inputs.rst_n:
            self.__init__()
            return

        settled = all(counter.reversals == 2 for counter in self.counters)

        # steps from the capture of the conversion before
        if self.valid and not self.burst_end and inputs.cal_en and self.captured_decided:
            selected = lfsr_select(self.lfsr >> 1)
            decision = bool(self.code >> selected & 1)
            if decision != self.captured_dref:
                self.counters[selected].step(decision)
        if self.captured_zero and self.captured_decided:
            self.counters[BITS].step(self.captured_dref)
        if self.burst_end:
            delta = self.counters[BITS].code - self.reference_start
            if self.requested:
                for counter in self.counters[:BITS]:
                    counter.add(delta)
            self.reference_start = self.counters[BITS].code

        # capture
        request = self.run and inputs.zero_req and not self.zero_req_last
        self.burst_end = self.captured_zero and self.run
        self.code = inputs.d
        self.valid = self.run
        self.captured_dref = bool(inputs.dref)
        self.captured_decided = bool(inputs.refdone if self.zero else inputs.done and inputs.refdone)
        self.captured_zero = self.zero
        self.zero_req_last = bool(inputs.zero_req)
        self.locked = settled

        # schedule and sequence
        if self.run:
            self.lfsr = lfsr_next(self.lfsr)
            if request:
                self.run = False
                self.requested = True
        elif not self.zero:
            if self.count == PREAMBLE - 1:
                self.zero, self.count = True, 0
            else:
                self.count += 1
        elif self.count == ZEROING - 1:
            self.zero, self.run, self.count = False, True, 0
        else:
            self.count += 1
