# ---------------------------------------------------------------------------
# powerup_cases.py  Synthetic power-up waveforms with known figures
# ---------------------------------------------------------------------------

import numpy as np

import schedule

VDD = 1.8
FINE = 10e-12
COARSE = 0.5e-9
EDGE = 10e-12
ACCESS = 2e-9


class PowerupCase:
    """The vectors of the power-up bench for a macro whose lines stay low.

    pulses maps a saved line to (start, stop) spans, each a pulse to the
    instantaneous VDD, or (start, stop, level) for a fixed level; a stop past
    the run leaves it high. levels maps a line to a level held from a time
    on, (start, level). flip_read maps a read index to bits of Q turned over.
    """

    def __init__(self, bench=schedule.powerup, pulses=None, levels=None, flip_read=None, masked_q=0xFFFF):
        self.timeline, _, _ = bench()
        self.pulses = pulses or {}
        self.levels = levels or {}
        self.flip_read = flip_read or {}
        self.masked_q = masked_q

    def grid(self):
        end = self.timeline.time
        pieces = [np.arange(0.0, end, COARSE), [end]]
        edges = [span[0] for spans in self.pulses.values() for span in spans]
        edges += [span[1] for spans in self.pulses.values() for span in spans]
        edges += [start for start, _ in self.levels.values()]
        edges += [cycle.rise for cycle in self.timeline.cycles]
        for when in edges:
            pieces.append(np.arange(max(when - 0.2e-9, 0.0), min(when + 0.2e-9, end), FINE))
        return np.unique(np.concatenate(pieces))

    def vectors(self):
        ramp = self.timeline.windows[0].stop
        time = self.grid()
        vdd = np.interp(time, [0.0, ramp], [0.0, VDD])
        vectors = {"time": time, "vdd": vdd, "vdda": vdd.copy()}

        lines = [f"wl{row}" for row in range(schedule.WORDS)] + [f"rwl{row}" for row in range(schedule.WORDS)]
        lines += [f"xcore.ws{column}" for column in range(schedule.BITS)]
        lines += ["xctrl.rbusy", "wbusy"]
        for name in lines:
            vectors[name] = np.zeros_like(time)
        for column in range(schedule.BITS):
            vectors[f"rbl{column}"] = vdd.copy()

        for name, spans in self.pulses.items():
            for span in spans:
                start, stop = span[0], span[1]
                gate = np.clip((time - start) / EDGE, 0.0, 1.0) - np.clip((time - stop) / EDGE, 0.0, 1.0)
                level = vdd if len(span) == 2 else span[2]
                vectors[name] = vectors[name] + gate * level
        for name, (start, level) in self.levels.items():
            vectors[name] = np.where(time >= start, level, vectors[name])

        q = np.zeros((schedule.BITS, len(time)))
        for index, (cycle, data) in enumerate(schedule.expected_reads(self.timeline, [0] * schedule.WORDS)):
            word = (data & cycle_mask(self.timeline, cycle) | self.masked_q & ~cycle_mask(self.timeline, cycle))
            word ^= self.flip_read.get(index, 0)
            after = time >= cycle.rise + ACCESS
            for bit in range(schedule.BITS):
                q[bit, after] = VDD * (word >> bit & 1)
        for bit in range(schedule.BITS):
            vectors[f"q{bit}"] = q[bit]
        return vectors


def cycle_mask(timeline, read):
    mask = 0
    for write in timeline.writes():
        if write.address == read.address and write.stop <= read.start:
            mask |= write.mask
    return mask
