# ---------------------------------------------------------------------------
# macro_cases.py  Synthetic macro waveforms with known figures
# ---------------------------------------------------------------------------
"""Waveforms that a perfect macro would give for a bench schedule, with
access and write delays, read energy and standby currents chosen by the
test, so every figure of the measures has a known answer.
"""

import math

import numpy as np

import schedule

VDD = 1.8
LN10 = math.log(10.0)
FINE = 10e-12
COARSE = 0.5e-9


def time_grid(timeline, spans):
    """Coarse grid with fine stretches where edges happen."""
    pieces = [np.arange(0.0, timeline.time, COARSE), [timeline.time]]
    for start, stop in spans:
        pieces.append(np.arange(max(start, 0.0), min(stop, timeline.time), FINE))
    return np.unique(np.concatenate(pieces))


def ramp(events, time, scale=VDD):
    wave = np.zeros_like(time)
    level = events[0][1]
    wave[:] = level * scale
    for when, new in events[1:]:
        rising = np.clip((time - when) / schedule.EDGE, 0.0, 1.0)
        wave += (new - level) * scale * rising
        level = new
    return wave


def rc_steps(time, initial, steps, tau):
    """Exponential moves, each (start, target) from the level reached so far."""
    wave = np.full_like(time, float(initial))
    for start, target in steps:
        after = time >= start
        level = np.interp(start, time, wave)
        wave[after] = target + (level - target) * np.exp(-(time[after] - start) / tau)
    return wave


# Read enables and the read row's RWL as linear ramps, in s from the clock's
# 50%: rise start, rise length, fall start, fall length. A linear ramp's 10-90%
# edge is 0.8 of its length.
ENABLE_TIMING = {
    "pchn": (0.5e-9, 0.2e-9, 4.6e-9, 0.2e-9),
    "rle":  (0.8e-9, 0.2e-9, 3.9e-9, 0.2e-9),
    "len":  (2.0e-9, 0.2e-9, 3.6e-9, 0.25e-9),
    "rwl":  (1.0e-9, 0.3e-9, 4.1e-9, 0.3e-9),
}


def linear_moves(time, moves, scale=VDD):
    """A wave from 0 made of linear ramps, each (start, length, step in units of scale)."""
    wave = np.zeros_like(time)
    for start, length, step in moves:
        wave += step * scale * np.clip((time - start) / length, 0.0, 1.0)
    return wave


def enable_vectors(timeline, time, timing=None):
    """RLE, PCHN, LEN and every RWL. timing(read index) may replace entries of
    ENABLE_TIMING for that read."""
    moves = {name: [] for name in ("rle", "pchn", "len")}
    moves.update({f"rwl{row}": [] for row in range(schedule.WORDS)})
    for index, cycle in enumerate(timeline.reads()):
        edge = cycle.rise + schedule.EDGE / 2
        table = dict(ENABLE_TIMING, **(timing(index) if timing else {}))
        for name, (rise, rise_length, fall, fall_length) in table.items():
            net = f"rwl{cycle.address}" if name == "rwl" else name
            moves[net] += [(edge + rise, rise_length, 1), (edge + fall, fall_length, -1)]
    return {net: linear_moves(time, net_moves) for net, net_moves in moves.items()}


def expected_enables(access, tau, timing=None):
    """The enable figures of one read whose Q settles access + tau*ln(10) after the clock."""
    table = dict(ENABLE_TIMING, **(timing or {}))
    precharge, wordline, latch = table["pchn"], table["rwl"], table["len"]
    figures = {f"t_{name}_{way}_ns": table[name][1 if way == "rise" else 3] * 0.8 * 1e9
               for name in ("rle", "pchn", "len") for way in ("rise", "fall")}
    figures["t_pchn_lead_ns"] = ((wordline[0] + 0.1 * wordline[1]) - (precharge[0] + 0.9 * precharge[1])) * 1e9
    figures["t_len_width_ns"] = ((latch[2] + 0.1 * latch[3]) - (latch[0] + 0.9 * latch[1])) * 1e9
    figures["t_capture_margin_ns"] = ((latch[2] + 0.5 * latch[3]) - (access + tau * LN10)) * 1e9
    return figures


class MacroCase:
    """Builds the raw vectors of one macro bench.

    access(read_index, bit) and write(row, column) give the time from the
    clock's 50% (or WS's 50%) to the start of an RC move of tau; a figure
    is then that delay plus tau*ln(10). enables(read_index) may replace
    entries of ENABLE_TIMING for that read.
    """

    def __init__(self, bench, tau=0.2e-9, access=None, write=None, read_charge=None,
                 standby=None, leak=1e-9, flip_read=None, q_glitch=None, preset=None, enables=None):
        self.timeline, self.preset, self.q_preset = schedule.BENCHES[bench]()
        if preset is not None:
            self.preset = preset
        self.tau = tau
        self.access = access or (lambda index, bit: 1.0e-9)
        self.write = write or (lambda row, column: 0.3e-9)
        self.read_charge = read_charge or (lambda index: 1e-12)
        self.standby = standby or {}
        self.leak = leak
        self.flip_read = flip_read or {}
        self.q_glitch = q_glitch
        self.enables = enables

    def vectors(self, with_cells=True):
        timeline = self.timeline
        spans = [(cycle.rise - 1.5e-9, cycle.rise + 10e-9) for cycle in timeline.cycles]
        time = time_grid(timeline, spans)
        clk = ramp(timeline.changes["clk"], time)
        vectors = {"time": time, "clk": clk, "vdd": np.full_like(time, VDD), "vdda": array_supply(timeline, time)}

        # Q of every bit
        steps = {bit: [] for bit in range(schedule.BITS)}
        previous = self.q_preset
        for index, (cycle, data) in enumerate(schedule.expected_reads(timeline, self.preset)):
            data ^= self.flip_read.get(index, 0)
            edge = cycle.rise + schedule.EDGE / 2
            for bit in range(schedule.BITS):
                if (data ^ previous) >> bit & 1:
                    steps[bit].append((edge + self.access(index, bit), VDD * (data >> bit & 1)))
            previous = data
        for bit in range(schedule.BITS):
            wave = rc_steps(time, VDD * (self.q_preset >> bit & 1), steps[bit], self.tau)
            if self.q_glitch and self.q_glitch[0] == bit:
                start, stop = self.q_glitch[1], self.q_glitch[2]
                inside = (time >= start) & (time <= stop)
                wave[inside] = VDD - wave[inside]
            vectors[f"q{bit}"] = wave

        # supply current: leakage and a charge in each read, and each standby
        # window's current from VDD, or from VDD and VDDA where given as a pair
        current = np.full_like(time, -self.leak)
        array = np.zeros_like(time)
        for index, cycle in enumerate(timeline.reads()):
            inside = (time >= cycle.rise + 1e-9) & (time < cycle.rise + 2e-9)
            current[inside] -= self.read_charge(index) / 1e-9
        for window in timeline.windows:
            if window.label in self.standby:
                inside = (time >= window.start - 100e-9) & (time <= window.stop + 10e-9)
                value = self.standby[window.label]
                current[inside], array[inside] = (-value[0], -value[1]) if isinstance(value, tuple) else (-value, 0.0)
        vectors["vvdd#branch"] = current
        vectors["vvdda#branch"] = array
        vectors.update(enable_vectors(timeline, time, self.enables))

        if with_cells:
            self._cells(time, vectors)
        return vectors

    def _cells(self, time, vectors):
        timeline = self.timeline
        ws_events = {column: [(0.0, 0)] for column in range(schedule.BITS)}
        cell_steps = {}
        words = list(self.preset)
        for cycle in timeline.writes():
            for column in range(schedule.BITS):
                if not cycle.mask >> column & 1:
                    continue
                ws_events[column].append((cycle.rise + 1e-9, 1))
                ws_events[column].append((cycle.rise + 4e-9, 0))
                new = cycle.data >> column & 1
                start = cycle.rise + 1e-9 + schedule.EDGE / 2 + self.write(cycle.address, column)
                cell_steps.setdefault((cycle.address, column), []).append((start, VDD * new))
            words[cycle.address] = (words[cycle.address] & ~cycle.mask | cycle.data & cycle.mask) & schedule.ALL
        for column in range(schedule.BITS):
            vectors[f"xcore.ws{column}"] = ramp(ws_events[column], time)
        for row in range(schedule.WORDS):
            for column in range(schedule.BITS):
                initial = VDD * (self.preset[row] >> column & 1)
                vectors[f"xcore.xc{column}.xr{row}.q"] = rc_steps(
                    time, initial, cell_steps.get((row, column), []), self.tau)


def array_supply(timeline, time, scale=VDD):
    """VDDA at scale, lowered to the retention level over each retention span
    with the schedule's ramps."""
    wave = np.full_like(time, scale)
    drop = scale - schedule.RETENTION_VDDA
    for window in timeline.windows:
        if window.label == schedule.RETENTION:
            wave -= drop * np.clip((time - (window.start - schedule.RETENTION_RAMP)) / schedule.RETENTION_RAMP, 0, 1)
            wave += drop * np.clip((time - window.stop) / schedule.RETENTION_RAMP, 0, 1)
    return wave


def expected_access(case_access, tau):
    return case_access + tau * LN10
