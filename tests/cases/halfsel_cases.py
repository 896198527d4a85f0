# ---------------------------------------------------------------------------
# halfsel_cases.py  Synthetic slice waveforms with known figures
# ---------------------------------------------------------------------------

import numpy as np

import schedule
from macro_cases import VDD, ramp, rc_steps, time_grid


class HalfselCase:
    """Two columns of 16 cells; bumps are (write index, row, column, node, height),
    a triangle of that height on the node inside that write's cycle."""

    def __init__(self, tau=0.2e-9, write=None, bumps=(), flip=None, lost_write=None, flip_offset=2e-9):
        self.timeline, self.preset, _ = schedule.halfsel()
        self.tau = tau
        self.write = write or (lambda index: 0.3e-9)
        self.bumps = bumps
        self.flip = flip
        self.lost_write = lost_write
        self.flip_offset = flip_offset

    def vectors(self):
        timeline = self.timeline
        spans = [(cycle.rise - 1.5e-9, cycle.rise + 10e-9) for cycle in timeline.cycles]
        time = time_grid(timeline, spans)
        vectors = {"time": time, "clk": ramp(timeline.changes["clk"], time),
                   "vdd": np.full_like(time, VDD), "vdda": np.full_like(time, VDD)}
        ws_events = {0: [(0.0, 0)], 1: [(0.0, 0)]}
        steps = {}
        for index, cycle in enumerate(timeline.writes()):
            for column in (0, 1):
                if not cycle.mask >> column & 1:
                    continue
                ws_events[column] += [(cycle.rise + 1e-9, 1), (cycle.rise + 4e-9, 0)]
                if index == self.lost_write:
                    continue
                start = cycle.rise + 1e-9 + schedule.EDGE / 2 + self.write(index)
                steps.setdefault((cycle.address, column), []).append((start, VDD * (cycle.data >> column & 1)))
        if self.flip:
            index, row, column = self.flip
            cycle = timeline.writes()[index]
            old = self.preset[row] >> column & 1
            steps.setdefault((row, column), []).append((cycle.rise + self.flip_offset, VDD * (1 - old)))
        for column in (0, 1):
            vectors[f"ws{column}"] = ramp(ws_events[column], time)
        for row in range(schedule.WORDS):
            for column in (0, 1):
                initial = VDD * (self.preset[row] >> column & 1)
                q = rc_steps(time, initial, sorted(steps.get((row, column), [])), self.tau)
                vectors[f"xc{column}.xr{row}.q"] = q
                vectors[f"xc{column}.xr{row}.qb"] = VDD - q
        for index, row, column, node, height in self.bumps:
            cycle = timeline.writes()[index]
            middle = cycle.rise + 2e-9
            shape = np.clip(1 - np.abs(time - middle) / 0.5e-9, 0, None) * height
            vectors[f"xc{column}.xr{row}.{node}"] = vectors[f"xc{column}.xr{row}.{node}"] + shape
        return vectors
