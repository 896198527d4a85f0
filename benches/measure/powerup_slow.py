#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# powerup_slow.py  Power-up figures of the 10 us supply ramp
# ---------------------------------------------------------------------------

import sys
from functools import partial

import powerup
import schedule
from report import main

if __name__ == "__main__":
    sys.exit(main(partial(powerup.measure, bench=schedule.powerup_slow, log=print), "powerup_slow.raw"))
