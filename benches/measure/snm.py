#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# snm.py  Hold noise margin from the open-loop butterfly
# ---------------------------------------------------------------------------

import sys

import numpy as np

from report import main
from waves import MeasureError

ROOT2 = np.sqrt(2.0)
GRID = 2001


def rotate(x, y):
    """Coordinates along (w) and across (t) the lines of slope one."""
    return (y - x) / ROOT2, (x + y) / ROOT2


def along(w, t):
    order = np.argsort(w)
    w, t = w[order], t[order]
    keep = np.concatenate(([True], np.diff(w) > 0))
    return w[keep], t[keep]


def largest_squares(sweep, left, right):
    """Side of the largest square in each lobe of the butterfly.

    left is Q against QB = sweep, right is QB against Q = sweep, so the two
    curves in the (QB, Q) plane are (sweep, left) and (right, sweep).
    """
    if len(sweep) < 3 or not (len(sweep) == len(left) == len(right)):
        raise MeasureError("the transfer curves are missing or of unequal length")
    if not np.all(np.isfinite(left)) or not np.all(np.isfinite(right)):
        raise MeasureError("a transfer curve holds a value that is not a number")
    wa, ta = along(*rotate(sweep, left))
    wb, tb = along(*rotate(right, sweep))
    low = max(wa[0], wb[0])
    high = min(wa[-1], wb[-1])
    if high <= low:
        raise MeasureError("the transfer curves do not overlap")
    grid = np.linspace(low, high, GRID)
    gap = (np.interp(grid, wa, ta) - np.interp(grid, wb, tb)) / ROOT2
    return float(np.max(gap)), float(np.max(-gap))


def measure(plot):
    first, second = largest_squares(plot["vin"], plot["q"], plot["qb"])
    return {"hold_snm_mv": min(first, second) * 1e3,
            "lobe_high_mv": first * 1e3, "lobe_low_mv": second * 1e3}


if __name__ == "__main__":
    sys.exit(main(measure, "snm.raw", analysis="DC"))
