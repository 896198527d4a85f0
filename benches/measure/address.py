#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# address.py  Address bench figures from the raw file
# ---------------------------------------------------------------------------

import sys

import macro_bench
import schedule
from report import main


def measure(plot, bench=schedule.address):
    timeline, preset, q_preset = bench()
    errors, _ = macro_bench.read_checks(plot, timeline, preset, q_preset)
    hold = macro_bench.hold_errors(plot, timeline, preset, q_preset)
    return {"bit_errors": errors, "q_hold_errors": hold}


if __name__ == "__main__":
    sys.exit(main(measure, "address.raw"))
