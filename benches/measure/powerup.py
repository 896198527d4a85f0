#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# powerup.py  Power-up bench figures from the raw file
# ---------------------------------------------------------------------------

import sys
from functools import partial

import numpy as np

import macro_bench
import schedule
from report import main
from waves import MeasureError, crossings, value_at

# A pulse is a line above half of the instantaneous VDD and above PULSE_FLOOR
PULSE_FLOOR = 0.3

# Levels at the end of the settling time, as shares of VDD
LOW = 0.1
PRECHARGED = 0.9

KINDS = {
    "wl": [f"wl{row}" for row in range(schedule.WORDS)],
    "rwl": [f"rwl{row}" for row in range(schedule.WORDS)],
    "ws": [f"xcore.ws{column}" for column in range(schedule.BITS)],
}
BITLINES = [f"rbl{column}" for column in range(schedule.BITS)]
BUSY = ["xctrl.rbusy", "wbusy"]


def phases(timeline):
    windows = {window.label: window for window in timeline.windows}
    if "ramp" not in windows or "settle" not in windows:
        raise MeasureError("the schedule has no ramp and settling windows")
    return windows["ramp"], windows["settle"]


def pulses(time, wave, vdd, start, stop):
    """Every pulse of a line inside [start, stop] as (rise, fall, peak).

    fall is None for a pulse still high at stop.
    """
    margin = wave - np.maximum(0.5 * vdd, PULSE_FLOOR)
    rises = crossings(time, margin, 0.0, start, stop, +1)
    falls = crossings(time, margin, 0.0, start, stop, -1)
    if value_at(time, margin, start) > 0:
        rises = [start] + rises
    result = []
    for rise in rises:
        fall = next((when for when in falls if when > rise), None)
        inside = (time >= rise) & (time <= (stop if fall is None else fall))
        peak = float(wave[inside].max()) if inside.any() else value_at(time, wave, rise)
        result.append((rise, fall, peak))
    return result


def low_from(time, wave, vdd, start, stop):
    """Time from which wave stays below LOW of the instantaneous VDD up to stop.

    Returns None where the wave is above that level at stop.
    """
    inside = (time >= start) & (time <= stop)
    t = time[inside]
    margin = wave[inside] - LOW * vdd[inside]
    above = np.nonzero(margin > 0)[0]
    if len(above) == 0:
        return float(t[0])
    last = above[-1]
    if last == len(t) - 1:
        return None
    fraction = margin[last] / (margin[last] - margin[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def read_errors(plot, timeline):
    """Bit errors of every read, judged only where a write since power-up set the bit."""
    reads = schedule.expected_reads(timeline, [0] * schedule.WORDS)
    if not reads:
        raise MeasureError("the schedule has no read")
    errors = 0
    for cycle, expected in reads:
        judged = 0
        for write in timeline.writes():
            if write.address == cycle.address and write.stop <= cycle.start:
                judged |= write.mask
        if not judged:
            raise MeasureError(f"word {cycle.address} is read at {cycle.rise:.4g} s before any write")
        got = macro_bench.word_at(plot, macro_bench.sample_time(plot, timeline, cycle))
        errors += macro_bench.bit_count((got ^ expected) & judged)
    return errors


def measure(plot, bench=schedule.powerup, log=None):
    timeline, _, _ = bench()
    ramp, settle = phases(timeline)
    time = plot.time
    vdd = plot["vdd"]
    start, stop = ramp.start, settle.stop
    end_vdd = value_at(time, vdd, stop)
    inside = (time >= start) & (time <= stop)

    figures = {}
    fired = []
    open_pulses = 0
    falls = []
    high_names = []
    settled = []
    for kind, names in KINDS.items():
        count = 0
        peak = 0.0
        for name in names:
            wave = plot[name]
            for rise, fall, top in pulses(time, wave, vdd, start, stop):
                count += 1
                fired.append(f"{name} {rise * 1e9:.1f} to "
                             f"{'open' if fall is None else f'{fall * 1e9:.1f}'} ns, peak {top:.3f} V")
                if fall is None:
                    open_pulses += 1
                else:
                    falls.append(fall)
            peak = max(peak, float(wave[inside].max()))
            if value_at(time, wave, stop) > LOW * end_vdd:
                high_names.append(name)
            settled.append((low_from(time, wave, vdd, start, stop), name))
        figures[f"{kind}_pulses"] = count
        figures[f"{kind}_peak_v"] = peak

    low_bitlines = [name for name in BITLINES if value_at(time, plot[name], stop) < PRECHARGED * end_vdd]
    busy = [name for name in BUSY if value_at(time, plot[name], stop) > 0.5 * end_vdd]
    figures["pulses_open"] = open_pulses
    figures["lines_left_high"] = len(high_names)
    figures["rbl_not_precharged"] = len(low_bitlines)
    figures["busy_left"] = len(busy)
    if falls:
        figures["t_last_fall_ns"] = (max(falls) - ramp.stop) * 1e9
    last_low = None
    if all(when is not None for when, _ in settled):
        last_low = max(settled)
        figures["t_lines_low_ns"] = (last_low[0] - ramp.stop) * 1e9
    figures["bit_errors"] = read_errors(plot, timeline)

    if log:
        for line in fired:
            log(f"# fired: {line}")
        if not falls:
            log("# no WL, RWL or WS pulse ended during the ramp and settling, so t_last_fall_ns is not printed")
        if last_low:
            log(f"# last line below {LOW:.0%} of VDD: {last_low[1]} from {last_low[0] * 1e9:.1f} ns")
        for name in high_names + low_bitlines + busy:
            log(f"# at the end of the settling: {name} at {value_at(time, plot[name], stop):.3f} V")
    return figures


if __name__ == "__main__":
    sys.exit(main(partial(measure, log=print), "powerup.raw"))
