#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# leakage_sweep.py  Standby current at each VDDA of the sweep
# ---------------------------------------------------------------------------

import os
import sys
from dataclasses import replace

import macro_bench
import schedule
from report import main
from waves import MeasureError, value_at

# Each current of a window must agree between its two halves within this share
# or this many amperes, or the array was still settling from the last step.
SETTLED_SHARE = 0.1
SETTLED_FLOOR = 20e-12


def settled(plot, window):
    middle = (window.start + window.stop) / 2
    first = macro_bench.supply_currents(plot, replace(window, stop=middle))
    second = macro_bench.supply_currents(plot, replace(window, start=middle))
    for supply, early, late in zip(("VDD", "VDDA"), first, second):
        if abs(early - late) > max(SETTLED_SHARE * abs(late), SETTLED_FLOOR):
            raise MeasureError(f"the {supply} current of the {window.label} window moved from {early * 1e9:.4g} "
                               f"to {late * 1e9:.4g} nA between its halves")


def measure(plot, ones=None):
    """VDD and VDDA currents in each window, each settled, and the cells that
    left the preset value of the parameter ones by the end of the run."""
    ones = int(float(os.environ.get("SIGNOFF_ONES", "nan"))) if ones is None else ones
    if ones not in (0, 1):
        raise MeasureError("SIGNOFF_ONES must be 0 or 1, the data the sweep preset")
    timeline, _, _ = schedule.leakage_sweep()
    figures = {"ones": ones}
    for window in timeline.windows:
        i_vdd, i_vdda = macro_bench.supply_currents(plot, window)
        level = value_at(plot.time, plot["vdda"], window.stop)
        if window.label != "vdd" and abs(level - float(window.label)) > macro_bench.RETENTION_TOLERANCE:
            raise MeasureError(f"VDDA is {level:.4g} V in the window of {window.label} V")
        name = window.label.replace(".", "v")
        settled(plot, window)
        figures[f"vdda_{name}_v"] = level
        figures[f"i_vdd_{name}_ua"] = i_vdd * 1e6
        figures[f"i_vdda_{name}_ua"] = i_vdda * 1e6
    end = plot.time[-1]
    lost = 0
    for row in range(schedule.WORDS):
        for column in range(schedule.BITS):
            q = value_at(plot.time, macro_bench.cell_vector(plot, row, column), end)
            lost += int((q > value_at(plot.time, plot["vdda"], end) / 2) != bool(ones))
    figures["lost_bits"] = lost
    return figures


if __name__ == "__main__":
    sys.exit(main(measure, "leakage_sweep.raw"))
