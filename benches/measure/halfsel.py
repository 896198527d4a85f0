#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# halfsel.py  Half-select move and write figures of the slice
# ---------------------------------------------------------------------------

import sys

import numpy as np

import macro_bench
import schedule
from report import main
from waves import MeasureError, value_at, window

# Each write cycle is watched whole, from its start with the clock low, so a
# cell that moves before the edge or between writes is seen in its own cycle.


def node(plot, row, column, name="q"):
    return plot[f"xc{column}.xr{row}.{name}"]


def peak_move(plot, wave, reference, start, stop):
    inside = window(plot.time, start, stop)
    return float(np.max(np.abs(wave[inside] - reference)))


def measure(plot):
    timeline, preset, _ = schedule.halfsel()
    columns = (schedule.WRITTEN, schedule.MASKED)
    words = list(preset)
    move = 0.0
    flips = 0
    write_errors = 0

    for index, cycle in enumerate(timeline.writes()):
        vdda = value_at(plot.time, plot["vdda"], cycle.rise)
        before = cycle.start
        new_words = list(words)
        new_words[cycle.address] = (words[cycle.address] & ~cycle.mask | cycle.data & cycle.mask) & 0b11
        for row in range(schedule.WORDS):
            for column in columns:
                written = row == cycle.address and cycle.mask >> column & 1
                expected = new_words[row] >> column & 1
                stored = value_at(plot.time, node(plot, row, column), before) > vdda / 2
                end = value_at(plot.time, node(plot, row, column), cycle.stop) > vdda / 2
                if written:
                    write_errors += int(end != expected)
                    continue
                if index < 2:
                    # preconditioning writes set node n; their half-selects are not the figure
                    if end != stored:
                        write_errors += 1
                    continue
                for name in ("q", "qb"):
                    wave = node(plot, row, column, name)
                    reference = value_at(plot.time, wave, before)
                    move = max(move, peak_move(plot, wave, reference, before, cycle.stop))
                if end != stored:
                    flips += 1
                    move = max(move, vdda)
        words = new_words

    times, incomplete = macro_bench.write_times(
        plot, timeline, preset,
        lambda row, column: node(plot, row, column),
        lambda column: plot[f"ws{column}"])
    if len(times) != len(timeline.writes()):
        raise MeasureError(f"{len(times)} of {len(timeline.writes())} writes flipped their cell")
    return {
        "dv_max_mv": move * 1e3,
        "flips": flips,
        "write_errors": write_errors + incomplete,
        "t_write_ns": max(times) * 1e9,
    }


if __name__ == "__main__":
    sys.exit(main(measure, "halfsel.raw"))
