#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# standby.py  Standby current of the whole macro from the raw file
# ---------------------------------------------------------------------------

import sys

import macro_bench
import schedule
from report import main
from waves import MeasureError


def measure(plot):
    timeline, preset, q_preset = schedule.standby()
    errors, _ = macro_bench.read_checks(plot, timeline, preset, q_preset)
    figures = {}
    worst = None
    for window in timeline.windows:
        i_vdd, i_vdda = macro_bench.supply_currents(plot, window)
        total = i_vdd + i_vdda
        if total <= 0:
            raise MeasureError(f"standby current in {window.label} is {total:.3g} A, not drawn from the supplies")
        figures[f"i_{window.label}_ua"] = total * 1e6
        if worst is None or total > worst[0]:
            worst = (total, i_vdd, i_vdda)
    if worst is None:
        raise MeasureError("the schedule has no standby window")
    figures["i_standby_ua"] = worst[0] * 1e6
    figures["i_vdd_ua"] = worst[1] * 1e6
    figures["i_vdda_ua"] = worst[2] * 1e6
    figures["read_errors"] = errors
    return figures


if __name__ == "__main__":
    sys.exit(main(measure, "standby.raw"))
