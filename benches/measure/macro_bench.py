# ---------------------------------------------------------------------------
# macro_bench.py  Read, write and supply measures of the whole macro
# ---------------------------------------------------------------------------

import numpy as np

import schedule
from waves import MeasureError, average, first_crossing, settled_at, span_above, supply_energy, transition, value_at

# Q is sampled this long before a rising edge
SAMPLE_AHEAD = 1e-9

# Read enables at the output of krill_rdseq
ENABLES = ("rle", "pchn", "len")

# Array supply in retention against the schedule's level, volts
RETENTION_TOLERANCE = 0.02


def q_vector(plot, bit):
    return plot[f"q{bit}"]


def cell_vector(plot, row, column):
    return plot[f"xcore.xc{column}.xr{row}.q"]


def clock_rise(plot, cycle):
    vdd = value_at(plot.time, plot["vdd"], cycle.rise)
    when = first_crossing(plot.time, plot["clk"], vdd / 2, cycle.start, cycle.stop, +1)
    if when is None:
        raise MeasureError(f"no clock edge in the cycle starting at {cycle.start:.4g} s")
    return when


def word_at(plot, when):
    """Q as a 16-bit word, each bit decided at half the periphery supply."""
    vdd = value_at(plot.time, plot["vdd"], when)
    word = 0
    for bit in range(schedule.BITS):
        if value_at(plot.time, q_vector(plot, bit), when) > vdd / 2:
            word |= 1 << bit
    return word


def bit_count(word):
    return bin(word).count("1")


def next_rise(timeline, cycle):
    """The next cycle's rising edge, or the end of the schedule."""
    index = timeline.cycles.index(cycle)
    if index + 1 < len(timeline.cycles):
        return timeline.cycles[index + 1].rise
    return timeline.time


def sample_time(plot, timeline, cycle):
    """Q is read SAMPLE_AHEAD before the next rising edge, or before the run ends."""
    if cycle is timeline.cycles[-1]:
        return plot.time[-1] - SAMPLE_AHEAD
    return next_rise(timeline, cycle) - SAMPLE_AHEAD


def read_results(plot, timeline, preset, q_preset):
    """Every read as its cycle, clock edge, bit errors and the times at which
    the bits that move settle within 10% of their final rail.

    A bit that is wrong is not timed, and a bit right by half supply but
    outside its band is timed to the sample.
    """
    results = []
    previous = q_preset
    for cycle, expected in schedule.expected_reads(timeline, preset):
        sample = sample_time(plot, timeline, cycle)
        got = word_at(plot, sample)
        edge = clock_rise(plot, cycle)
        vdd = value_at(plot.time, plot["vdd"], sample)
        settles = []
        for bit in range(schedule.BITS):
            if ((got ^ expected) >> bit & 1) or not ((previous ^ expected) >> bit & 1):
                continue
            target = vdd if expected >> bit & 1 else 0.0
            settled = settled_at(plot.time, q_vector(plot, bit), target, 0.1 * vdd, edge, sample)
            settles.append(settled if settled is not None else sample)
        results.append((cycle, edge, bit_count(got ^ expected), settles))
        previous = got
    return results


def read_checks(plot, timeline, preset, q_preset):
    """Bit errors and access time of every read.

    Access runs from the clock's rising 50% to Q within 10% of its final rail,
    taken on every bit that moves in that read.
    """
    return errors_and_access(read_results(plot, timeline, preset, q_preset))


def errors_and_access(results):
    errors = 0
    access = []
    for _, edge, wrong, settles in results:
        errors += wrong
        access += [max(settled - edge, 0.0) for settled in settles]
    return errors, access


def write_times(plot, timeline, preset, cell, ws):
    """Write time of every written cell, WS rising 50% to q past 90% of its swing.

    A write whose node never crosses before the next rising edge is counted and
    timed to that edge, so the figure can only be too small by being absent.
    """
    words = list(preset)
    times = []
    incomplete = 0
    for cycle in timeline.writes():
        edge_vdd = value_at(plot.time, plot["vdd"], cycle.rise)
        vdda = value_at(plot.time, plot["vdda"], cycle.rise)
        for column in range(schedule.BITS):
            if not cycle.mask >> column & 1:
                continue
            new = cycle.data >> column & 1
            old = words[cycle.address] >> column & 1
            if new == old:
                continue
            end = next_rise(timeline, cycle)
            start = first_crossing(plot.time, ws(column), edge_vdd / 2, cycle.rise, end, +1)
            if start is None:
                raise MeasureError(f"WS of column {column} never rises in the write at {cycle.rise:.4g} s")
            level = 0.9 * vdda if new else 0.1 * vdda
            node = cell(cycle.address, column)
            done = first_crossing(plot.time, node, level, start, end, +1 if new else -1)
            if done is None:
                incomplete += 1
                done = end
            times.append(done - start)
        words[cycle.address] = (words[cycle.address] & ~cycle.mask | cycle.data & cycle.mask) & schedule.ALL
    return times, incomplete


def read_energy(plot, timeline):
    """Energy from VDD and VDDA over each read, from its rising edge to the next."""
    energies = []
    for cycle in timeline.reads():
        start = cycle.rise
        stop = cycle.rise + cycle.period
        energy = supply_energy(plot.time, plot["vdd"], plot["vvdd#branch"], start, stop)
        energy += supply_energy(plot.time, plot["vdda"], plot["vvdda#branch"], start, stop)
        energies.append(energy)
    return energies


def hold_errors(plot, timeline, preset, q_preset):
    """Bits of Q, sampled before every rising edge and at the end of the run,
    that differ from the data of the last read."""
    errors = 0
    held = q_preset
    reads = dict((id(cycle), data) for cycle, data in schedule.expected_reads(timeline, preset))
    for cycle in timeline.cycles:
        errors += bit_count(word_at(plot, cycle.rise - SAMPLE_AHEAD) ^ held)
        if id(cycle) in reads:
            held = reads[id(cycle)]
    final = word_at(plot, plot.time[-1] - SAMPLE_AHEAD)
    return errors + bit_count(final ^ held)


def retention_span(plot, timeline):
    """The one span of the schedule at the retention level, and the array
    supply held over it, which must be the retention level."""
    spans = [window for window in timeline.windows if window.label == schedule.RETENTION]
    if len(spans) != 1:
        raise MeasureError(f"the schedule holds {len(spans)} retention spans, not one")
    held = average(plot.time, plot["vdda"], spans[0].start, spans[0].stop)
    if abs(held - schedule.RETENTION_VDDA) > RETENTION_TOLERANCE:
        raise MeasureError(f"VDDA is held at {held:.4g} V in retention, not {schedule.RETENTION_VDDA:.4g} V")
    return spans[0], held


def retention_figures(plot, timeline, reads):
    """Bit errors of the reads after the retention span and the access of the
    first of them, from read_results."""
    span, held = retention_span(plot, timeline)
    after = [(edge, wrong, settles) for cycle, edge, wrong, settles in reads if cycle.rise > span.stop]
    if not after:
        raise MeasureError("no read follows the retention span")
    edge, _, settles = after[0]
    if not settles:
        raise MeasureError("the first read after retention moved no bit, so it can't be timed")
    return {"vdda_held_v": held, "retention_bit_errors": sum(wrong for _, wrong, _ in after),
            "t_first_read_ns": max(settled - edge for settled in settles) * 1e9}


def supply_currents(plot, window):
    i_vdd = -average(plot.time, plot["vvdd#branch"], window.start, window.stop)
    i_vdda = -average(plot.time, plot["vvdda#branch"], window.start, window.stop)
    return i_vdd, i_vdda


# ===========================================================================
# Read enables
# ===========================================================================
def enable_figures(plot, timeline, settles):
    """Edges and timing of the read enables, each the worst over the reads.

    settles holds (cycle, Q settle times) of every read. An edge is 10% to
    90% of VDD. The precharge overlap runs from RWL of the read row crossing
    10% to PCHN reaching 90%, and is given with its sign turned as the lead
    of PCHN, positive when PCHN was there first. LEN's width is its time above
    90%, and the capture margin runs from Q settled to LEN falling through 50%.
    """
    edges = {f"t_{name}_{way}_ns": [] for name in ENABLES for way in ("rise", "fall")}
    lead, width, capture = [], [], []
    for cycle, times in settles:
        edge = clock_rise(plot, cycle)
        stop = min(next_rise(timeline, cycle), plot.time[-1])
        vdd = value_at(plot.time, plot["vdd"], edge)
        low, high = 0.1 * vdd, 0.9 * vdd
        for name in ENABLES:
            rise = transition(plot.time, plot[name], low, high, edge, stop, +1)
            if rise is None:
                raise MeasureError(f"{name.upper()} never rises to 90% in the read at {cycle.rise:.4g} s")
            fall = transition(plot.time, plot[name], low, high, rise[1], stop, -1)
            if fall is None:
                raise MeasureError(f"{name.upper()} never falls to 10% in the read at {cycle.rise:.4g} s")
            edges[f"t_{name}_rise_ns"].append(rise[1] - rise[0])
            edges[f"t_{name}_fall_ns"].append(fall[1] - fall[0])

        rwl = first_crossing(plot.time, plot[f"rwl{cycle.address}"], low, edge, stop, +1)
        if rwl is None:
            raise MeasureError(f"RWL{cycle.address} never rises in the read at {cycle.rise:.4g} s")
        precharge_off = first_crossing(plot.time, plot["pchn"], high, edge, stop, +1)
        lead.append(rwl - precharge_off)

        above = span_above(plot.time, plot["len"], high, edge, stop)
        if above is None:
            raise MeasureError(f"LEN is never above 90% and back in the read at {cycle.rise:.4g} s")
        width.append(above[1] - above[0])
        close = first_crossing(plot.time, plot["len"], 0.5 * vdd, above[0], stop, -1)
        capture += [close - settled for settled in times]

    if not capture:
        raise MeasureError("no read moved Q, so the capture margin can't be taken")
    figures = {name: max(values) * 1e9 for name, values in edges.items()}
    figures["t_pchn_lead_ns"] = min(lead) * 1e9
    figures["t_len_width_ns"] = min(width) * 1e9
    figures["t_capture_margin_ns"] = min(capture) * 1e9
    return figures
