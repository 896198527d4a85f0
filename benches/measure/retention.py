#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# retention.py  Read-back after the lowered array supply
# ---------------------------------------------------------------------------

import sys

import macro_bench
import schedule
from report import main
from waves import average


def measure(plot):
    timeline, preset, q_preset = schedule.retention()
    errors, _ = macro_bench.read_checks(plot, timeline, preset, q_preset)
    span = next(window for window in timeline.windows if window.label == schedule.RETENTION)
    return {"bit_errors": errors, "vdda_held_v": average(plot.time, plot["vdda"], span.start, span.stop)}


if __name__ == "__main__":
    sys.exit(main(measure, "retention.raw"))
