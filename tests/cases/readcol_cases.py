# ---------------------------------------------------------------------------
# readcol_cases.py  Synthetic read-column waveforms with known figures
# ---------------------------------------------------------------------------

import numpy as np

import schedule
from macro_cases import VDD, enable_vectors, ramp, rc_steps, time_grid


class ReadcolCase:
    """Q of the column moves delay(read index) after each rising edge, as an
    RC step of tau; wrong(read index) reads the other value. enables(read
    index) may replace entries of ENABLE_TIMING for that read."""

    def __init__(self, tau=0.2e-9, delay=None, wrong=(), enables=None):
        self.timeline, self.preset, self.q_preset = schedule.readcol()
        self.tau = tau
        self.delay = delay or (lambda index: 1.0e-9)
        self.wrong = wrong
        self.enables = enables

    def vectors(self):
        timeline = self.timeline
        spans = [(cycle.rise - 1.5e-9, cycle.rise + 10e-9) for cycle in timeline.cycles]
        time = time_grid(timeline, spans)
        steps = []
        for index, (cycle, data) in enumerate(schedule.expected_reads(timeline, self.preset)):
            value = (data & 1) ^ (index in self.wrong)
            steps.append((cycle.rise + schedule.EDGE / 2 + self.delay(index), VDD * value))
        vectors = {"time": time, "clk": ramp(timeline.changes["clk"], time), "vdd": np.full_like(time, VDD),
                   "vdda": np.full_like(time, VDD), "q": rc_steps(time, VDD * (self.q_preset & 1), steps, self.tau)}
        vectors.update(enable_vectors(timeline, time, self.enables))
        return vectors
