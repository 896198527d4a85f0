#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# address.py  Address bench figures from the raw file
# ---------------------------------------------------------------------------

import sys

import macro_bench
import schedule
from report import main


def measure(plot):
    timeline, preset, q_preset = schedule.address()
    errors, _ = macro_bench.read_checks(plot, timeline, preset, q_preset)

    # Q before every rising edge must hold the last data read
    hold_errors = 0
    held = q_preset
    reads = dict((id(cycle), data) for cycle, data in schedule.expected_reads(timeline, preset))
    for cycle in timeline.cycles:
        got = macro_bench.word_at(plot, cycle.rise - macro_bench.SAMPLE_AHEAD)
        hold_errors += macro_bench.bit_count(got ^ held)
        if id(cycle) in reads:
            held = reads[id(cycle)]
    final = macro_bench.word_at(plot, timeline.cycles[-1].stop - macro_bench.SAMPLE_AHEAD)
    hold_errors += macro_bench.bit_count(final ^ held)
    return {"bit_errors": errors, "q_hold_errors": hold_errors}


if __name__ == "__main__":
    sys.exit(main(measure, "address.raw"))
