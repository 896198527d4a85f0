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
    """The largest current of the standby windows with VDDA at VDD, and apart
    of those in retention standby, each with its two supplies' shares."""
    timeline, preset, q_preset = schedule.standby()
    errors, _ = macro_bench.read_checks(plot, timeline, preset, q_preset)
    figures = {}
    worst = {"standby": None, schedule.RETENTION: None}
    for window in timeline.windows:
        if window.label == schedule.RETENTION:
            continue
        i_vdd, i_vdda = macro_bench.supply_currents(plot, window)
        total = i_vdd + i_vdda
        if total <= 0:
            raise MeasureError(f"standby current in {window.label} is {total:.3g} A, not drawn from the supplies")
        figures[f"i_{window.label}_ua"] = total * 1e6
        kind = schedule.RETENTION if f"_{schedule.RETENTION}_" in window.label else "standby"
        if worst[kind] is None or total > worst[kind][0]:
            worst[kind] = (total, i_vdd, i_vdda)
    for kind, prefix in (("standby", "i"), (schedule.RETENTION, f"i_{schedule.RETENTION}")):
        if worst[kind] is None:
            raise MeasureError(f"the schedule has no {kind} window")
        total, i_vdd, i_vdda = worst[kind]
        figures[f"i_{kind}_ua"] = total * 1e6
        figures[f"{prefix}_vdd_ua"] = i_vdd * 1e6
        figures[f"{prefix}_vdda_ua"] = i_vdda * 1e6
    figures["read_errors"] = errors
    return figures


if __name__ == "__main__":
    sys.exit(main(measure, "standby.raw"))
