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

# Clock and input timing of the interface
T_SETUP = 1.5e-9        # inputs valid before CLK rising
T_HOLD = 0.5e-9         # inputs held after CLK rising
T_HIGH_MIN = 2.0e-9     # least CLK high time
T_LOW_MIN = 14.0e-9     # least CLK low time
LEAST_PERIOD = T_HIGH_MIN + T_LOW_MIN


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
    high: float = None  # CLK high time, half the period unless given

    @property
    def rise(self):
        return self.start + self.period - (self.period / 2 if self.high is None else self.high)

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

    @staticmethod
    def values(kind, address, data, mask):
        """CE, WE, address, data and mask of one cycle."""
        if kind == "write":
            return 1, 1, address, data, mask
        if kind == "read":
            return 1, 0, address, 0, 0
        return 0, 0, 0, 0, 0

    def cycle(self, period, kind, address=0, data=0, mask=ALL, high=None, at_limits=False, fall=True):
        """One cycle from CLK falling to CLK falling, the rising edge inside it.

        Inputs normally move INPUT_DELAY after the cycle starts. With at_limits
        they are valid only from T_SETUP before the rising edge to T_HOLD after
        it, and are the complement of those values the rest of the cycle, so
        every input moves as late and as early as the interface allows.
        """
        cycle = Cycle(kind, self.time, period, address, data, mask, high)
        ce, we, address, data, mask = self.values(kind, address, data, mask)
        if at_limits:
            self.inputs(cycle.rise - T_SETUP, ce, we, address, data, mask)
            self.inputs(cycle.rise + T_HOLD, 1 - ce, 1 - we, ~address & 0xF, ~data & ALL, ~mask & ALL)
        else:
            self.inputs(self.time + INPUT_DELAY, ce, we, address, data, mask)
        self.set("clk", cycle.rise, 1)
        if fall:
            self.set("clk", cycle.stop, 0)
        self.cycles.append(cycle)
        self.time = cycle.stop
        return cycle

    def stop_after(self, label, period, kind, address=0, data=0, mask=ALL, settle=0.0, span=0.0):
        """A real access whose clock stops high, then low, with a window at each level.

        Each window is the last span of its level. The inputs go idle once the
        access has taken them.
        """
        cycle = self.cycle(period, kind, address, data, mask, fall=False)
        self.inputs(cycle.rise + INPUT_DELAY, 0, 0, 0, 0, 0)
        fall = cycle.rise + settle + span
        self.windows.append(Window(f"{label}_high", fall - span, fall, 1))
        self.set("clk", fall, 0)
        stop = fall + settle + span
        self.windows.append(Window(f"{label}_low", stop - span, stop, 0))
        self.time = stop
        return self.windows[-2:]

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


# ---------------------------------------------------------------------------
# Retention standby
# ---------------------------------------------------------------------------

RETENTION_VDDA = 0.8        # array supply in retention standby
RETENTION_ENTRY = LEAST_PERIOD  # last rising edge of CLK to VDDA starting to fall
RETENTION_SLEW = 10e-3 / 1e-9  # fastest VDDA ramp allowed, V/s
RETENTION_RAMP = 120e-9     # each way: under RETENTION_SLEW from the highest VDD
RETENTION_HOLD = 1e-6
RETENTION_RECOVERY = 20e-9  # VDDA back at VDD to the next rising edge of CLK
RETENTION = "retention"     # label of the span at the retention level


def lower_array(timeline):
    """VDDA starts to fall once RETENTION_ENTRY has passed since the last
    rising edge of CLK, and reaches the retention level RETENTION_RAMP later.
    Returns that time."""
    edges = [when for when, level in timeline.changes.get("clk", []) if level]
    if edges:
        timeline.time = max(timeline.time, edges[-1] + RETENTION_ENTRY)
    timeline.time += RETENTION_RAMP
    return timeline.time


def raise_array(timeline, lowered):
    """VDDA held at the retention level from lowered until now, then raised
    to VDD. Returns the time it is back."""
    timeline.windows.append(Window(RETENTION, lowered, timeline.time, 0))
    timeline.time += RETENTION_RAMP
    return timeline.time


def retain(timeline, hold=RETENTION_HOLD):
    """The whole retention standby with the clock stopped low: VDDA lowered,
    held and raised again. Returns the time it is back."""
    lowered = lower_array(timeline)
    timeline.wait(hold)
    return raise_array(timeline, lowered)


def checker():
    """Inverse checkerboard preset, checkerboard written to all words, the
    retention standby, and every word read back.

    The writes run at the least clock period and the reads at 20 MHz, where
    the read energy is taken. The first read's edge comes RETENTION_RECOVERY
    after VDDA is back at VDD.
    """
    timeline = Timeline()
    for row in range(WORDS):
        timeline.cycle(LEAST_PERIOD, "write", row, checkerboard(row), high=T_HIGH_MIN)
    retain(timeline)
    timeline.cycle(CHECKER_PERIOD, "read", 0, high=CHECKER_PERIOD - RETENTION_RECOVERY)
    for row in range(1, WORDS):
        timeline.cycle(CHECKER_PERIOD, "read", row)
    # the energy of the last read runs to where the next edge would be
    timeline.wait(CHECKER_PERIOD / 2)
    preset = [inverse(checkerboard(row)) for row in range(WORDS)]
    # Q starts opposite to the first read, so every read moves every bit
    q_preset = inverse(checkerboard(0))
    return timeline, preset, q_preset


ADDRESS_PERIOD = LEAST_PERIOD


def address_mask(word):
    """Walking zero: bit `word` of each word keeps its preset value."""
    return ALL & ~(1 << word)


ALTERNATING_MASKS = ((0, 0x5555), (1, 0xAAAA))
LIMITS = {"high": T_HIGH_MIN, "at_limits": True}


def address():
    """Address-unique words written under walking and alternating masks, read back.

    The clock runs at its least high and low times, and every input moves at
    the setup and hold limits. Each word is written with
    one bit masked and read at once; two words are then written again, inverted,
    under alternating masks, and all 16 words are read.
    """
    timeline = Timeline()
    for word in range(WORDS):
        timeline.cycle(ADDRESS_PERIOD, "write", word, address_unique(word), address_mask(word), **LIMITS)
        timeline.cycle(ADDRESS_PERIOD, "read", word, **LIMITS)
    for word, mask in ALTERNATING_MASKS:
        timeline.cycle(ADDRESS_PERIOD, "write", word, inverse(address_unique(word)), mask, **LIMITS)
    for word in range(WORDS):
        timeline.cycle(ADDRESS_PERIOD, "read", word, **LIMITS)
    timeline.wait(T_LOW_MIN)
    preset = [inverse(address_unique(word)) for word in range(WORDS)]
    return timeline, preset, 0


def clocks():
    """Writes and reads back to back at the least CLK high and low times.

    Every pair of access kinds follows each other once, and every input moves
    at the setup and hold limits. Each word read has been written whole first.
    """
    timeline = Timeline()
    period = LEAST_PERIOD
    for kind, word, data, mask in (("write", 3, 0xA5A5, ALL), ("write", 12, 0x5A5A, ALL), ("read", 3, 0, 0),
                                   ("write", 5, 0x0FF0, ALL), ("read", 12, 0, 0), ("read", 5, 0, 0),
                                   ("write", 3, 0x5A5A, 0x00FF), ("read", 3, 0, 0)):
        timeline.cycle(period, kind, word, data, mask, **LIMITS)
    # the last read settles in a low phase of its own
    timeline.wait(T_LOW_MIN)
    return timeline, [0] * WORDS, 0


STANDBY_PERIOD = 25e-9
STANDBY_SETTLE = 100e-9
STANDBY_SPAN = 100e-9


def standby():
    """All zeros and then all ones, each held after a write and after a read,
    with the clock stopped high and then low, and then in retention standby
    with the clock stopped low and, after a rising edge with CE low, high.

    The zeros are preset and the ones written through the macro. The write
    before each pair of windows has its mask low, so it runs the whole write
    sequence on word 0 and leaves the pattern as it is.
    """
    timeline = Timeline()
    for label, word in (("zeros", 0), ("ones", ALL)):
        if word:
            for row in range(WORDS):
                timeline.cycle(STANDBY_PERIOD, "write", row, word)
        timeline.stop_after(f"{label}_write", STANDBY_PERIOD, "write", 0, 0, 0, STANDBY_SETTLE, STANDBY_SPAN)
        timeline.stop_after(f"{label}_read", STANDBY_PERIOD, "read", 0, settle=STANDBY_SETTLE, span=STANDBY_SPAN)

        lowered = lower_array(timeline)
        for clock in (0, 1):
            if clock:
                timeline.set("clk", timeline.time, 1)
            timeline.wait(STANDBY_SETTLE + STANDBY_SPAN)
            level = "high" if clock else "low"
            timeline.windows.append(Window(f"{label}_{RETENTION}_{level}", timeline.time - STANDBY_SPAN,
                                           timeline.time, clock))
        raise_array(timeline, lowered)
        timeline.wait(RETENTION_RECOVERY)
        timeline.set("clk", timeline.time, 0)
        timeline.wait(T_LOW_MIN)
    return timeline, [0] * WORDS, 0


# Standby current against VDDA, outside CI: the clock stopped low, VDDA
# stepped down from VDD through these levels
SWEEP_LEVELS = (1.5, 1.2, 1.0, 0.9, 0.8, 0.7, 0.6)
SWEEP_STEP = 40e-9          # each step of VDDA, 0.3 V at most: under 10 mV/ns

# Under 0.8 V the cells' nodes follow a step of VDDA through devices near their
# threshold, and at tt the array still returned 150 nA to VDDA 200 ns after the
# step to 0.6 V, halving about every 70 ns.
SWEEP_SETTLE = {0.7: 500e-9, 0.6: 1500e-9}


def sweep_settle(label):
    """Time from the end of a step of the sweep to its window."""
    return STANDBY_SETTLE if label == "vdd" else SWEEP_SETTLE.get(float(label), STANDBY_SETTLE)


def leakage_sweep():
    """A window of standby current at VDD and then at each level of
    SWEEP_LEVELS, with the clock stopped low and the data preset."""
    timeline = Timeline()
    for label in ["vdd"] + [f"{level:g}" for level in SWEEP_LEVELS]:
        timeline.wait(SWEEP_STEP + sweep_settle(label) + STANDBY_SPAN)
        timeline.windows.append(Window(label, timeline.time - STANDBY_SPAN, timeline.time, 0))
    return timeline, [0] * WORDS, 0


RETENTION_PERIOD = LEAST_PERIOD
STRETCH_HOLD = 200e-9       # the stretch bench's hold; the checker holds RETENTION_HOLD


def retention():
    """Checkerboard preset, array supply lowered to vret and raised, then read
    back at the least period, the first edge RETENTION_RECOVERY after VDDA is
    back."""
    timeline = Timeline()
    timeline.wait(2 * INPUT_DELAY)
    back = retain(timeline, STRETCH_HOLD)
    timeline.time = back + RETENTION_RECOVERY - (RETENTION_PERIOD - T_HIGH_MIN)
    for row in range(WORDS):
        timeline.cycle(RETENTION_PERIOD, "read", row, high=T_HIGH_MIN)
    # the last read settles in a low phase of its own
    timeline.wait(T_LOW_MIN)
    preset = [checkerboard(row) for row in range(WORDS)]
    return timeline, preset, inverse(checkerboard(0))


POWERUP_RAMP = 1e-6
POWERUP_SLOW_RAMP = 10e-6
POWERUP_SETTLE = 100e-9
POWERUP_WORDS = (3, 12)     # every address bit differs between the two
POWERUP_DATA = 0x5AC3
POWERUP_MASK = 0xF3CF       # bits 4, 5, 10 and 11 keep their power-up values


def powerup(ramp=POWERUP_RAMP):
    """Supplies raised from 0 V with CLK and every input low, a settling time,
    then two masked writes and their reads at the least clock times.

    The second word takes the inverse data under the same mask. The cells'
    power-up values are undefined, so the initial words are 0 and the measure
    judges only the bits under the mask.
    """
    timeline = Timeline()
    timeline.windows.append(Window("ramp", 0.0, ramp, 0))
    timeline.windows.append(Window("settle", ramp, ramp + POWERUP_SETTLE, 0))
    timeline.wait(ramp + POWERUP_SETTLE)
    first, second = POWERUP_WORDS
    timeline.cycle(LEAST_PERIOD, "write", first, POWERUP_DATA, POWERUP_MASK, high=T_HIGH_MIN)
    timeline.cycle(LEAST_PERIOD, "write", second, inverse(POWERUP_DATA), POWERUP_MASK, high=T_HIGH_MIN)
    for word in POWERUP_WORDS:
        timeline.cycle(LEAST_PERIOD, "read", word, high=T_HIGH_MIN)
    # the last read settles in a low phase of its own
    timeline.wait(T_LOW_MIN)
    return timeline, [0] * WORDS, 0


def powerup_slow():
    return powerup(POWERUP_SLOW_RAMP)


# ---------------------------------------------------------------------------
# Two-column half-select slice
# ---------------------------------------------------------------------------

HALFSEL_PERIOD = LEAST_PERIOD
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


# ---------------------------------------------------------------------------
# One read column
# ---------------------------------------------------------------------------

READCOL_PERIOD = 20e-9
READCOL_ONE = 15            # far row, holds 1
READCOL_ZERO = 14           # holds 0 under 14 rows of 1, which leak its bitline down


def readcol():
    """A 1 read after Q has held 0, then a 0 read after the 1.

    Bit 0 of each word is the column. The first cycle is idle, so the read
    sequence starts from rest.
    """
    timeline = Timeline()
    timeline.cycle(READCOL_PERIOD, "idle")
    timeline.cycle(READCOL_PERIOD, "read", READCOL_ONE)
    timeline.cycle(READCOL_PERIOD, "read", READCOL_ZERO)
    preset = [0 if row == READCOL_ZERO else 1 for row in range(WORDS)]
    return timeline, preset, 0


# ---------------------------------------------------------------------------
# Core alone, its lines driven by the bench
# ---------------------------------------------------------------------------

CORE_PERIOD = 10e-9
CORE_COLUMNS = (0, 15)      # the columns nearest to and farthest from the row decoder
CORE_ROWS = (15, 0)         # the rows farthest from and nearest to the column gates

# Line events of one access, in ns from the cycle start, in the order of
# krill_wsgen and krill_rdseq
CORE_WRITE = (("wl", 2.0, 1), ("wsg", 2.8, 1), ("wl", 4.3, 0), ("wsg", 5.3, 0))
CORE_WBL = (2.0, 4.8)       # a write of 0 holds WBL low over this span, as WBLE does
CORE_READ = (("pchn", 2.0, 1), ("rwl", 2.0, 1), ("rwl", 5.0, 0), ("pchn", 5.5, 0))
CORE_SAMPLE = 4.5           # the bitline is read here, as LEN closes


@dataclass
class CoreAccess:
    kind: str
    row: int
    data: int           # bit k for CORE_COLUMNS[k]
    start: float

    @property
    def stop(self):
        return self.start + CORE_PERIOD

    @property
    def ws_rise(self):
        return self.start + CORE_WRITE[1][1] * 1e-9

    @property
    def sample(self):
        return self.start + CORE_SAMPLE * 1e-9


def core():
    """Each far and near row written, one cell to 1 and one to 0, then read back.

    The lines follow the order of the write and read sequences, from kit
    buffers. A read is judged on the bitline itself, so the bench needs no
    undrawn block.

    Returns the accesses, the line events by net name and the preset words
    (bit k for CORE_COLUMNS[k]), so every write flips both of its cells.
    """
    words = {15: 0b10, 0: 0b01}
    preset = dict(words)
    accesses = []
    time = 0.0
    for kind, row in (("write", 15), ("write", 0), ("read", 15), ("read", 0)):
        data = ~words[row] & 0b11 if kind == "write" else 0
        accesses.append(CoreAccess(kind, row, data, time))
        if kind == "write":
            words[row] = data
        time += CORE_PERIOD
    events = {}
    for access in accesses:
        steps = CORE_WRITE if access.kind == "write" else CORE_READ
        if access.kind == "write":
            for index, column in enumerate(CORE_COLUMNS):
                events.setdefault(f"d{column}", [(0.0, 0)]).append((access.start + 0.5e-9, access.data >> index & 1))
                wbl = events.setdefault(f"wbl{column}", [(0.0, 1)])
                if not access.data >> index & 1:
                    wbl += [(access.start + CORE_WBL[0] * 1e-9, 0), (access.start + CORE_WBL[1] * 1e-9, 1)]
        for name, when, level in steps:
            net = f"{name}{access.row}" if name in ("wl", "rwl") else name
            events.setdefault(net, [(0.0, 0)]).append((access.start + when * 1e-9, level))
    for net, changes in events.items():
        merged = [changes[0]]
        changes = [changes[0]] + sorted(changes[1:])
        for when, level in changes[1:]:
            if level != merged[-1][1]:
                merged.append((when, level))
        events[net] = merged
    return accesses, events, preset, time


BENCHES = {
    "checker": checker,
    "address": address,
    "clocks": clocks,
    "standby": standby,
    "retention": retention,
    "powerup": powerup,
    "powerup_slow": powerup_slow,
    "halfsel": halfsel,
    "readcol": readcol,
}


# ---------------------------------------------------------------------------
# Model characterisation
# ---------------------------------------------------------------------------

MODEL_PERIOD = CHECKER_PERIOD
MODEL_ROW = 15              # far row of the slice column
MODEL_ONE_ROW = 13          # holds 1, read last so that every read moves Q
MODEL_SETTLE = 100e-9
MODEL_SPAN = 100e-9


def model_slice():
    """Writes of 1 and 0 to the far cell of one column, each read back, a
    masked write and a read of a 1, then the clock stopped high and low.

    Bit 0 of each word is the slice column. Every cycle runs at 20 MHz, where
    the read energy is taken.
    """
    timeline = Timeline()
    timeline.cycle(MODEL_PERIOD, "idle")
    timeline.cycle(MODEL_PERIOD, "write", MODEL_ROW, 1, 1)
    timeline.cycle(MODEL_PERIOD, "read", MODEL_ROW)
    timeline.cycle(MODEL_PERIOD, "write", MODEL_ROW, 0, 1)
    timeline.cycle(MODEL_PERIOD, "read", MODEL_ROW)
    timeline.cycle(MODEL_PERIOD, "write", MODEL_ROW, 1, 0)
    timeline.stop_after("standby", MODEL_PERIOD, "read", MODEL_ONE_ROW, settle=MODEL_SETTLE, span=MODEL_SPAN)
    preset = [checkerboard(row) & 1 for row in range(WORDS)]
    preset[MODEL_ROW] = 0
    return timeline, preset, 0


MODEL_READ_WORDS = (5, 10)


def model_read():
    """Two words written and read back on the whole macro, each read moving every bit of Q.

    The checkerboard and its inverse are written at the least period, then
    read at 20 MHz after Q has held the inverse of the first.
    """
    timeline = Timeline()
    for word in MODEL_READ_WORDS:
        timeline.cycle(LEAST_PERIOD, "write", word, checkerboard(word), high=T_HIGH_MIN)
    for word in MODEL_READ_WORDS:
        timeline.cycle(CHECKER_PERIOD, "read", word)
    timeline.wait(CHECKER_PERIOD / 2)
    return timeline, [0] * WORDS, inverse(checkerboard(MODEL_READ_WORDS[0]))


MODEL_CELLS_TIME = 4e-6
MODEL_CELLS_WINDOW = (3e-6, 4e-6)
MODEL_CELLS_LEVELS = (0.6, 0.7, 0.8, 1.0, 1.2, 1.4)   # array supplies below the operating one, V
