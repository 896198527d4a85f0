#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# checker.py  Checkerboard bench figures from the raw file
# ---------------------------------------------------------------------------

import sys

import macro_bench
import schedule
from report import main
from waves import MeasureError


def measure(plot):
    timeline, preset, q_preset = schedule.checker()
    reads = macro_bench.read_results(plot, timeline, preset, q_preset)
    errors, access = macro_bench.errors_and_access(reads)
    if not access:
        raise MeasureError("no read moved a bit, so access can't be timed")
    writes, incomplete = macro_bench.write_times(
        plot, timeline, preset,
        lambda row, column: macro_bench.cell_vector(plot, row, column),
        lambda column: plot[f"xcore.ws{column}"])
    if len(writes) != schedule.WORDS * schedule.BITS:
        raise MeasureError(f"{len(writes)} of {schedule.WORDS * schedule.BITS} cells were written")
    energies = macro_bench.read_energy(plot, timeline)
    figures = macro_bench.retention_figures(plot, timeline, reads)
    figures.update({
        "bit_errors": errors,
        "t_access_ns": max(access) * 1e9,
        "t_write_ns": max(writes) * 1e9,
        "write_incomplete": incomplete,
        "e_read_pj": max(energies) * 1e12,
        "e_read_mean_pj": sum(energies) / len(energies) * 1e12,
    })
    figures.update(macro_bench.enable_figures(plot, timeline, [(cycle, settles) for cycle, _, _, settles in reads]))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure, "checker.raw"))
