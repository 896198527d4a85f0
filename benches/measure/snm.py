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

# Series noise of the signed margins, volts
NOISE_STEP = 0.005
NOISE_RESOLUTION = 1e-5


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
    gap = separation(sweep, left, right)
    return float(np.max(gap)), float(np.max(-gap))


def separation(sweep, left, right):
    """The curves' distance across the lines of slope one, over the span of w
    that both cover, scaled to a square's side."""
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
    return (np.interp(grid, wa, ta) - np.interp(grid, wb, tb)) / ROOT2


def noise_margins(sweep, left, right, step=NOISE_STEP, resolution=NOISE_RESOLUTION, lost=None):
    """Static noise margin of each state, signed: the DC noise in series with
    both halves' inputs, against that state, at which the cell loses it. A
    state already lost gets the noise in its favour that brings it back, below
    zero. While the cell holds both states these are the sides of the largest
    squares, and the margin passes through zero as a lobe closes.

    left is Q against QB = sweep and right is QB against Q = sweep. Noise u
    against a stored high Q raises the left half's input to QB + u and lowers
    the right half's to Q - u. A loop with too little gain to hold two states
    under any noise fails, or where lost is given, has that margin for both.
    """
    if len(sweep) < 3 or not (len(sweep) == len(left) == len(right)):
        raise MeasureError("the transfer curves are missing or of unequal length")
    if not np.all(np.isfinite(left)) or not np.all(np.isfinite(right)):
        raise MeasureError("a transfer curve holds a value that is not a number")
    span = sweep[-1] - sweep[0]

    def bistable(noise, sign):
        q = np.interp(sweep + sign * noise, sweep, left)
        loop = np.interp(q - sign * noise, sweep, right) - sweep
        below = np.flatnonzero(loop <= 0)
        above = np.flatnonzero(loop > 0)
        return len(below) > 0 and len(above) > 0 and below[0] < above[-1]

    margins = []
    for sign in (+1, -1):
        # find a noise under which both states are held, nearest to none, then
        # walk up to the top of that span
        steps = int(np.ceil(span / step))
        start = next((k for k in range(steps + 1) for k in ((k, -k) if k else (0,)) if bistable(k * step, sign)),
                     None)
        if start is None:
            if lost is not None:
                return lost, lost
            raise MeasureError("no noise in series with the halves makes the cell hold two states")
        if start < 0:
            low, high = start * step, (start + 1) * step
        else:
            edge = next((k for k in range(start + 1, steps + 1) if not bistable(k * step, sign)), None)
            if edge is None:
                raise MeasureError("the cell holds both states under noise of the whole sweep")
            low, high = (edge - 1) * step, edge * step
        while high - low > resolution:
            middle = (low + high) / 2
            low, high = (middle, high) if bistable(middle, sign) else (low, middle)
        margins.append(float((low + high) / 2))
    return tuple(margins)


def measure(plot):
    first, second = largest_squares(plot["vin"], plot["q"], plot["qb"])
    return {"hold_snm_mv": min(first, second) * 1e3,
            "lobe_high_mv": first * 1e3, "lobe_low_mv": second * 1e3}


if __name__ == "__main__":
    sys.exit(main(measure, "snm.raw", analysis="DC"))
