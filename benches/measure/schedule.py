# ---------------------------------------------------------------------------
# schedule.py  Cycle sequences shared by bench decks and measures
# ---------------------------------------------------------------------------
"""The input sequence of each bench, built once so that the deck generator
and the measurement script read the same cycles, windows and expected data.
"""

from dataclasses import dataclass, field

WORDS = 16
BITS = 16
ALL = (1 << BITS) - 1

EDGE = 100e-12          # source edge before the kit input buffers
INPUT_DELAY = 2e-9      # inputs move this long after the cycle starts (clock low)


def checkerboard(row):
    """Word of cell values (row + column) mod 2, bit c is column c."""
    return sum(((row + column) % 2) << column for column in range(BITS))


def inverse(word):
    return ~word & ALL


def address_unique(word):
    """A 16-bit value that differs for each address in every nibble."""
    nibble = word & 0xF
    return (nibble | (nibble ^ 0x5) << 4 | (nibble ^ 0xA) << 8 | (nibble ^ 0xF) << 12) & ALL


@dataclass
class Cycle:
    kind: str           # write, read or idle
    start: float
    period: float
    address: int = 0
    data: int = 0
    mask: int = 0

    @property
    def rise(self):
        return self.start + self.period / 2

    @property
    def stop(self):
        return self.start + self.period


@dataclass
class Window:
    label: str
    start: float
    stop: float
    clock: int


@dataclass
class Timeline:
    """Clock and input waveforms as lists of (time, level) changes, level 0 or 1."""
    time: float = 0.0
    cycles: list = field(default_factory=list)
    windows: list = field(default_factory=list)
    changes: dict = field(default_factory=dict)

    def set(self, name, when, level):
        events = self.changes.setdefault(name, [(0.0, 0)])
        if events[-1][1] != level:
            if when <= events[-1][0] + EDGE:
                raise ValueError(f"{name} changes twice within one edge at {when}")
            events.append((when, level))

    def inputs(self, when, ce, we, address, data, mask):
        self.set("ce", when, ce)
        self.set("we", when, we)
        for bit in range(4):
            self.set(f"a{bit}", when, address >> bit & 1)
        for bit in range(BITS):
            self.set(f"d{bit}", when, data >> bit & 1)
            self.set(f"m{bit}", when, mask >> bit & 1)

    def cycle(self, period, kind, address=0, data=0, mask=ALL):
        cycle = Cycle(kind, self.time, period, address, data, mask)
        when = self.time + INPUT_DELAY
        if kind == "write":
            self.inputs(when, 1, 1, address, data, mask)
        elif kind == "read":
            self.inputs(when, 1, 0, address, 0, 0)
        else:
            self.inputs(when, 0, 0, 0, 0, 0)
        self.set("clk", cycle.rise, 1)
        self.set("clk", cycle.stop, 0)
        self.cycles.append(cycle)
        self.time = cycle.stop
        return cycle

    def stop_clock(self, label, level, settle, span):
        """Clock stopped at level with every input idle; the window is its last span."""
        start = self.time
        self.inputs(start + INPUT_DELAY, 0, 0, 0, 0, 0)
        rise = start + 2 * INPUT_DELAY
        if level:
            self.set("clk", rise, 1)
        stop = rise + settle + span
        self.windows.append(Window(label, stop - span, stop, level))
        if level:
            self.set("clk", stop, 0)
        self.time = stop + 2 * INPUT_DELAY
        return self.windows[-1]

    def wait(self, duration):
        self.time += duration

    def reads(self):
        return [cycle for cycle in self.cycles if cycle.kind == "read"]

    def writes(self):
        return [cycle for cycle in self.cycles if cycle.kind == "write"]


def expected_reads(timeline, initial):
    """Data each read must return, from the writes before it and the initial words."""
    words = list(initial)
    result = []
    for cycle in timeline.cycles:
        if cycle.kind == "write":
            old = words[cycle.address]
            words[cycle.address] = (old & ~cycle.mask | cycle.data & cycle.mask) & ALL
        elif cycle.kind == "read":
            result.append((cycle, words[cycle.address]))
    return result


# ---------------------------------------------------------------------------
# Benches of the whole macro
# ---------------------------------------------------------------------------

CHECKER_PERIOD = 50e-9      # 20 MHz


def checker():
    """Inverse checkerboard preset, checkerboard written to all words, read back."""
    timeline = Timeline()
    for row in range(WORDS):
        timeline.cycle(CHECKER_PERIOD, "write", row, checkerboard(row))
    for row in range(WORDS):
        timeline.cycle(CHECKER_PERIOD, "read", row)
    preset = [inverse(checkerboard(row)) for row in range(WORDS)]
    # Q starts opposite to the first read, so every read moves every bit
    q_preset = inverse(checkerboard(0))
    return timeline, preset, q_preset


ADDRESS_PERIOD = 25e-9


def address():
    """Write and read back each word with address-unique data, then read all."""
    timeline = Timeline()
    for word in range(WORDS):
        timeline.cycle(ADDRESS_PERIOD, "write", word, address_unique(word))
        timeline.cycle(ADDRESS_PERIOD, "read", word)
    for word in range(WORDS):
        timeline.cycle(ADDRESS_PERIOD, "read", word)
    preset = [inverse(address_unique(word)) for word in range(WORDS)]
    return timeline, preset, 0


STANDBY_PERIOD = 25e-9
STANDBY_SETTLE = 300e-9
STANDBY_SPAN = 200e-9


def standby():
    """All zeros and then all ones written, each held with the clock stopped low and high."""
    timeline = Timeline()
    for label, word in (("zeros", 0), ("ones", ALL)):
        for row in range(WORDS):
            timeline.cycle(STANDBY_PERIOD, "write", row, word)
        timeline.cycle(STANDBY_PERIOD, "read", 0)
        timeline.stop_clock(f"{label}_low", 0, STANDBY_SETTLE, STANDBY_SPAN)
        timeline.stop_clock(f"{label}_high", 1, STANDBY_SETTLE, STANDBY_SPAN)
    preset = [checkerboard(row) for row in range(WORDS)]
    return timeline, preset, 0


RETENTION_PERIOD = 25e-9
RETENTION_RAMP = 100e-9
RETENTION_HOLD = 1e-6


def retention():
    """Checkerboard written, array supply lowered to vret and raised, then read back."""
    timeline = Timeline()
    for row in range(WORDS):
        timeline.cycle(RETENTION_PERIOD, "write", row, checkerboard(row))
    timeline.wait(2 * INPUT_DELAY)
    lower = timeline.time
    timeline.wait(2 * RETENTION_RAMP + RETENTION_HOLD)
    timeline.windows.append(Window("vret", lower + RETENTION_RAMP, lower + RETENTION_RAMP + RETENTION_HOLD, 0))
    timeline.wait(RETENTION_RAMP)
    for row in range(WORDS):
        timeline.cycle(RETENTION_PERIOD, "read", row)
    preset = [inverse(checkerboard(row)) for row in range(WORDS)]
    return timeline, preset, inverse(checkerboard(0))


# ---------------------------------------------------------------------------
# Two-column half-select slice
# ---------------------------------------------------------------------------

HALFSEL_PERIOD = 24e-9
WRITTEN = 0                 # slice column written 16 times
MASKED = 1                  # slice column masked in those writes


def halfsel():
    """Two preconditioning writes of the masked column, then one flipping write per row.

    Bit 0 of data and mask is the written column, bit 1 the masked one.
    """
    timeline = Timeline()
    preset = [checkerboard(row) & 0b11 for row in range(WORDS)]
    for row, value in ((2, 0), (1, 1)):
        if (preset[row] >> MASKED & 1) == value:
            raise ValueError("a preconditioning write must flip its cell")
        timeline.cycle(HALFSEL_PERIOD, "write", row, value << MASKED, 1 << MASKED)
    for row in range(WORDS):
        flipped = 1 - (preset[row] >> WRITTEN & 1)
        timeline.cycle(HALFSEL_PERIOD, "write", row, flipped << WRITTEN, 1 << WRITTEN)
    return timeline, preset, 0


BENCHES = {
    "checker": checker,
    "address": address,
    "standby": standby,
    "retention": retention,
    "halfsel": halfsel,
}
