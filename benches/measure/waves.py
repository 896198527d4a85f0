# ---------------------------------------------------------------------------
# waves.py  Edge, settling and energy measures on sampled waveforms
# ---------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    pass


# slack on the ends of a run, for times summed from cycle lengths
EPSILON = 1e-12


def window(time, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] - EPSILON or stop > time[-1] + EPSILON:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    return (time >= start) & (time <= stop)


def value_at(time, wave, when):
    if when < time[0] - EPSILON or when > time[-1] + EPSILON:
        raise MeasureError(f"time {when:.4g} s lies outside the run")
    return float(np.interp(when, time, wave))


def crossings(time, wave, level, start, stop, direction):
    """Times where wave crosses level inside [start, stop], rising (+1) or falling (-1)."""
    inside = window(time, start, stop)
    index = np.nonzero(inside)[0]
    if len(index) < 2:
        return []
    t = time[index]
    v = wave[index] - level
    if direction > 0:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    result = []
    for hit in hits:
        fraction = v[hit] / (v[hit] - v[hit + 1])
        result.append(float(t[hit] + fraction * (t[hit + 1] - t[hit])))
    return result


def first_crossing(time, wave, level, start, stop, direction):
    hits = crossings(time, wave, level, start, stop, direction)
    return hits[0] if hits else None


def transition(time, wave, low, high, start, stop, direction):
    """Start and end of the first full edge inside [start, stop], rising (+1) from
    low to high or falling (-1) from high to low.

    The edge ends at the first crossing of its far level and starts at the last
    crossing of its near level before that, so a step that turns back short of
    the far level is not taken for the edge. Returns None where there is no full edge.
    """
    near, far = (low, high) if direction > 0 else (high, low)
    end = first_crossing(time, wave, far, start, stop, direction)
    if end is None:
        return None
    begin = [when for when in crossings(time, wave, near, start, stop, direction) if when <= end]
    if not begin:
        return None
    return begin[-1], end


def span_above(time, wave, level, start, stop):
    """Start and end of the first stretch of wave above level inside [start, stop].

    Returns None where the wave does not rise through level and fall back inside the window.
    """
    enter = first_crossing(time, wave, level, start, stop, +1)
    if enter is None or enter >= stop:
        return None
    leave = first_crossing(time, wave, level, enter, stop, -1)
    if leave is None:
        return None
    return enter, leave


def settled_at(time, wave, target, tolerance, start, stop):
    """Earliest time after which wave stays within tolerance of target up to stop.

    Returns None where the wave is not inside the band at stop.
    """
    inside = window(time, start, stop)
    index = np.nonzero(inside)[0]
    t = time[index]
    v = wave[index]
    good = np.abs(v - target) <= tolerance
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    if len(bad) == 0:
        return float(t[0])
    last = bad[-1]
    # interpolate the entry into the band
    edge = target + np.sign(v[last] - target) * tolerance
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave over [start, stop], with interpolated ends."""
    inside = window(time, start, stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    order = np.argsort(t, kind="stable")
    return float(np.trapezoid(v[order], t[order]))


def average(time, wave, start, stop):
    return integral(time, wave, start, stop) / (stop - start)


def supply_energy(time, volts, current, start, stop):
    """Energy drawn from a source whose branch current is negative when it delivers."""
    return integral(time, -volts * current, start, stop)
