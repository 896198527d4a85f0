#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# clocks.py  Figures of the least-clock bench from the raw file
# ---------------------------------------------------------------------------

import sys

import address
import schedule
from report import main


def measure(plot):
    return address.measure(plot, schedule.clocks)


if __name__ == "__main__":
    sys.exit(main(measure, "clocks.raw"))
