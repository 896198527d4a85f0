#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# readcol.py  Read errors, access and read enables of one read column
# ---------------------------------------------------------------------------

import sys

import schedule
from macro_bench import clock_rise, enable_figures, sample_time
from report import main
from waves import MeasureError, settled_at, value_at


def measure(plot):
    """Q of the column before the next edge, access from the clock's rising
    50% to Q within 10% of its rail, and the read enables of every read."""
    timeline, preset, q_preset = schedule.readcol()
    errors = 0
    access = []
    settles = []
    previous = q_preset & 1
    for cycle, expected in schedule.expected_reads(timeline, preset):
        expected &= 1
        sample = sample_time(plot, timeline, cycle)
        vdd = value_at(plot.time, plot["vdd"], sample)
        got = int(value_at(plot.time, plot["q"], sample) > vdd / 2)
        errors += got != expected
        edge = clock_rise(plot, cycle)
        settled = settled_at(plot.time, plot["q"], vdd * expected, 0.1 * vdd, edge, sample)
        if expected == previous:
            raise MeasureError("a read of the column must move Q")
        settled = settled if settled is not None else sample
        access.append(settled - edge)
        settles.append((cycle, [settled]))
        previous = expected
    figures = {"read_errors": errors, "t_access_ns": max(access) * 1e9}
    figures.update(enable_figures(plot, timeline, settles))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure, "readcol.raw"))
