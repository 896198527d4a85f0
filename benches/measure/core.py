#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core.py  Write and read figures of the core bench
# ---------------------------------------------------------------------------

import sys

import schedule
from report import main
from waves import MeasureError, first_crossing, value_at

# Q and the cells are judged this long before the next access starts
SAMPLE_AHEAD = 1e-9


def measure(plot):
    """Bit errors of the reads, from the bitline as LEN would close, write
    errors, and the write time from WS rising 50% to q past 90% of its swing."""
    accesses, _, preset, end = schedule.core()
    words = dict(preset)
    bit_errors = 0
    write_errors = 0
    times = []
    for index, access in enumerate(accesses):
        sample = min(access.stop, end) - SAMPLE_AHEAD
        vdd = value_at(plot.time, plot["vdd"], sample)
        for bit, column in enumerate(schedule.CORE_COLUMNS):
            if access.kind == "read":
                # a stored 1 discharges the bitline
                got = value_at(plot.time, plot[f"rbl{column}"], access.sample) < vdd / 2
                bit_errors += got != bool(words[access.row] >> bit & 1)
                continue
            new = access.data >> bit & 1
            node = plot[f"xcore.xc{column}.xr{access.row}.q"]
            vdda = value_at(plot.time, plot["vdda"], sample)
            start = first_crossing(plot.time, plot[f"xcore.ws{column}"], vdd / 2, access.start, access.stop, +1)
            if start is None:
                raise MeasureError(f"WS of column {column} never rises in the write at {access.start:.4g} s")
            done = first_crossing(plot.time, node, (0.9 if new else 0.1) * vdda, start, access.stop,
                                  +1 if new else -1)
            if done is None or (value_at(plot.time, node, sample) > vdda / 2) != bool(new):
                write_errors += 1
            times.append((done if done is not None else access.stop) - start)
        if access.kind == "write":
            words[access.row] = access.data
    return {"bit_errors": bit_errors, "write_errors": write_errors, "t_write_ns": max(times) * 1e9}


if __name__ == "__main__":
    sys.exit(main(measure, "core.raw"))
