#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sigma.py  Distance in sigma to each failure of the cell
# ---------------------------------------------------------------------------
"""Run by signoff as the command of the sigma benches, once for each corner:
python3 benches/sigma/sigma.py [--kinds write,read,halfsel,hold] [--nominal]
[--cell COLUMN,ROW]

With --nominal it prints each case's figures with no gate offset, which under
signoff's mismatch samples gives the spread that the search predicts. --cell
takes another cell of the extracted core in place of the far cell.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches" / "measure"))
sys.path.insert(0, str(HERE))

import circuits  # noqa: E402
import schedule  # noqa: E402
import spice  # noqa: E402
from circuits import SLOTS, Slot  # noqa: E402
from rawfile import RawError, read_plot  # noqa: E402
from report import emit, signoff_file  # noqa: E402
from snm import noise_margins  # noqa: E402
from waves import MeasureError, first_crossing, settled_at, value_at, window  # noqa: E402

TABLE = HERE / "device_sigma.csv"
WRITE_LIMIT = 2e-9
MOVE_LIMIT = 0.150
FAIL = -1.0                       # margin of a case that never completes, in its own unit

# Search along the worst direction, in sigma
COARSE = (1.5, 3.0, 4.5, 6.0, 8.0, 11.0, 15.0, 20.0)
FINE = 8

# The read stack of the cell, moved with the sense stage in a read. Every other
# device of the cell is moved in a write and a half-select, and the halves'
# devices in hold and retention. The write stack leaks onto q in retention,
# unmoved: its devices moved the margin by under 0.1 mV a sigma.
READ_CELL = ("XMNG", "XMNW")
WRITE_STACK = ("XMNA", "XMNB")

# Decks swept in DC rather than run in time. A retention deck's columns share
# no load, so one holds a whole step of the walks.
DC_KINDS = ("hold", "retention")
DC_SLOTS = 256

# Data-retention voltage: the least array supply at which both lobes of the
# butterfly stay open for every shift of the cell within RETENTION_SIGMA
RETENTION_SIGMA = 6.0
RETENTION_COARSE = 0.2          # volts, grid from VDD down to the foot
RETENTION_FOOT = 0.1            # the nominal cell at fs_hot holds down to 0.19 V
RETENTION_FINE = 4               # levels inside the coarse step that fails
SPHERE_STEPS = 12
SPHERE_SETTLED = 0.2             # sigma, move of the worst point that ends its walk
# A walk whose margin lies this far from zero, in volts, after one or two
# steps keeps its sign: later steps have moved the margin by a few millivolts
SPHERE_DECIDED = {1: 0.1, 2: 0.03}
SPHERE_PROBE = 0.5               # sigma, shift of each device for the gradient
SPHERE_DAMPING = 0.5             # part of the way to the gradient's point taken each step


class SigmaError(Exception):
    pass


# ===========================================================================
# Cases and mechanisms
# ===========================================================================
# A case is how one column is set up; every case of one deck kind can share
# a deck. A mechanism is one failure of a case, judged by a margin that is
# positive while the cell works.
CASES = {
    "write1":  {"data": 1, "stored": 0},
    "write0":  {"data": 0, "stored": 1},
    "read1":   {"stored": 1, "others": 0},
    "read0":   {"stored": 0, "others": 1},
    "select0": {"data": 1, "stored": 0},
    "select1": {"data": 0, "stored": 1},
    "hold":    {},
}

MECHANISMS = {
    "write1": ("write1", "margin"),
    "write0": ("write0", "margin"),
    "read1": ("read1", "margin"),
    "read0": ("read0", "margin"),
    "halfsel_ws0": ("select0", "ws"),
    "halfsel_wl0": ("select0", "wl"),
    "halfsel_ws1": ("select1", "ws"),
    "halfsel_wl1": ("select1", "wl"),
    "hold_high": ("hold", "high"),
    "hold_low": ("hold", "low"),
}


# ===========================================================================
# Cells
# ===========================================================================
def device_sigmas():
    """Threshold sigma in volts by (model, w, l), from the generated table."""
    if not TABLE.is_file():
        raise SigmaError(f"{TABLE} is missing: run benches/sigma/device_sigma.py")
    rows = [line for line in TABLE.read_text().splitlines() if line and not line.startswith("#")]
    table = {}
    for row in csv.DictReader(rows):
        table[(row["model"], float(row["w_um"]), float(row["l_um"]))] = float(row["sigma_mv"]) * 1e-3
    return table


def build_cells(netlist, folder, place=spice.FAR_CELL):
    """The moved cell and sense stage, their halves and the lumped rows,
    written to one include beside the netlist's own subcircuits. place is
    the (column, row) of the extracted cell."""
    blocks = spice.read_netlist(netlist)
    schematic = spice.flat(blocks, "krill_bitcell")
    if "krill_core" not in blocks:
        raise SigmaError("the netlist has no krill_core, so the drawn cell's loads are unknown")
    cell, capacitors = spice.drawn_cell(blocks["krill_core"], schematic, *place)
    sense = spice.flat(blocks, "krill_sense")

    lines = []
    lines += spice.moved("sigma_cell", circuits.CELL_PORTS, cell, capacitors)
    lines += spice.moved("sigma_sense", circuits.SENSE_PORTS, sense, prefix="s")
    rename = {"q": "Q", "qb": "QB", "xl_f": "f"}

    def renamed(items):
        return [spice.Device(item.name, *[rename.get(net, net) for net in (item.drain, item.gate, item.source,
                                                                            item.bulk)], item.model, item.params)
                for item in items]

    for half, ports in circuits.HALF_PORTS.items():
        lines += spice.moved("sigma_left" if half == "xl" else "sigma_right", ports,
                             renamed(item for item in cell if item.owner == half))
    lines += spice.moved("sigma_stack", circuits.STACK_PORTS, renamed(item for item in cell if item.name in WRITE_STACK))
    for count in (circuits.gen_core.ROWS - 1, circuits.gen_core.ROWS - 2):
        lines += spice.lumped(f"sigma_rest{count}", circuits.CELL_PORTS, schematic, count)
    own = folder / "sigma_cells.spice"
    own.write_text("\n".join(lines) + "\n")

    library = folder / "sigma_library.spice"
    library.write_text(spice.cell_text(blocks, [
        "krill_bitcell_left", "krill_bitcell_right", "krill_bitcell", "krill_wsgen", "krill_rowdec",
        "krill_wsgate", "krill_wbldrv", "krill_rdseq",
        "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__inv_1"]))

    sigmas = device_sigmas()
    devices = {}
    for prefix, items in (("d", cell), ("s", sense)):
        for item in items:
            if item.size not in sigmas:
                raise SigmaError(f"no sigma for {item.size}: run benches/sigma/device_sigma.py again")
            devices[spice.offset_name(item, prefix)] = (sigmas[item.size], item.pmos)
    parts = {half: {spice.offset_name(item) for item in cell if item.owner == half} for half in circuits.HALF_PORTS}
    parts["stack"] = {spice.offset_name(item) for item in cell if item.name in WRITE_STACK}
    loads = line_loads(blocks["krill_core"], place)
    cells = circuits.Cells([library, own], {spice.offset_name(item) for item in cell},
                           {spice.offset_name(item, "s") for item in sense}, loads, parts)
    sets = {
        "write": [spice.offset_name(item) for item in cell if item.name not in READ_CELL],
        "read": [spice.offset_name(item) for item in cell if item.name in READ_CELL]
                + [spice.offset_name(item, "s") for item in sense],
        "hold": [spice.offset_name(item) for item in cell if item.owner],
        "retention": [spice.offset_name(item) for item in cell if item.owner],
    }
    return cells, devices, sets


def line_loads(core, place=spice.FAR_CELL):
    """Wire capacitance of the cell's lines in the drawn core, without the
    couplings to the cell's own nets, which the moved cell carries."""
    column, row = place
    nets = {"WL": f"wl{row}", "RWL": f"rwl{row}", "WS": f"ws{column}", "WSDN": f"wsdn{column}",
            "WBL": f"wbl{column}", "RBL": f"rbl{column}"}
    own = f"xc{column}_xr{row}_"
    loads = {key: 0.0 for key in nets}
    for line in core.lines:
        words = line.split()
        if not words[0].upper().startswith("C") or len(words) < 4:
            continue
        ends = [word.lower() for word in words[1:3]]
        for key, net in nets.items():
            if net in ends and not any(end.startswith(own) for end in ends):
                loads[key] += float(words[3])
    for key, value in loads.items():
        if value <= 0:
            raise SigmaError(f"the drawn core gives no capacitance on its {key} line")
    return loads


# ===========================================================================
# Runs
# ===========================================================================
class Runner:
    """Writes each deck behind the corner's header and runs ngspice on it.

    The operating point of sixteen columns of latches has been seen to end,
    after gmin stepping, with every input buffer near half the supply. A run
    whose start fails the check is run again with the stepping of spice3, and
    a deck that neither starts right is an error.
    """

    AIDS = ("", ".option gminsteps=20")

    def __init__(self, folder, header, cells):
        self.folder = folder
        self.header = header
        self.cells = cells
        self.count = 0
        self.retries = 0

    def deck(self, kind, slots, raw, levels=None):
        if kind == "hold":
            return circuits.hold_deck(slots, self.cells, raw), [], None
        if kind == "retention":
            return circuits.retention_deck(slots, self.cells, raw, levels), [], None
        if kind == "read":
            return circuits.read_deck(slots, CASES, self.cells, raw)
        return circuits.write_deck(slots, CASES, self.cells, raw, half_select=kind == "halfsel")

    def run(self, kind, slots, check, levels=None):
        """The deck of kind for slots; levels are the array supplies of a
        retention deck's columns."""
        self.count += 1
        for attempt, aid in enumerate(self.AIDS):
            name = f"{kind}{self.count}" + (f"_{attempt}" if attempt else "")
            raw = f"{name}.raw"
            text, rises, stop = self.deck(kind, slots, raw, levels)
            lines = text.split("\n")
            extra = [aid] if aid else []
            path = self.folder / f"{name}.sp"
            path.write_text("\n".join([lines[0], f'.include "{self.header}"'] + extra + lines[1:]))
            with open(self.folder / f"{name}.log", "w") as log:
                result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=log,
                                        stderr=subprocess.STDOUT)
            log = (self.folder / f"{name}.log").read_text(errors="replace")
            if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", log, re.M):
                raise SigmaError(f"ngspice failed on {path}")
            try:
                plot = read_plot(self.folder / raw, "DC" if kind in DC_KINDS else "transient")
            except RawError as error:
                raise SigmaError(f"{name}: {error}") from error
            try:
                check(plot)
                return plot, rises, stop
            except MeasureError as error:
                print(f"# {name}: {error}; run again", file=sys.stderr)
                self.retries += 1
        raise SigmaError(f"no aid gives the {kind} deck {self.count} its preset start")


# ===========================================================================
# Margins of one column
# ===========================================================================
def write_margin(plot, index, data, rise, stop):
    """WS rising at the cell to q past 90% (10%) within the limit, and q past
    qb before the cell's WL falls."""
    vdd = value_at(plot.time, plot["vdd"], rise)
    vdda = value_at(plot.time, plot["vdda"], rise)
    ws = first_crossing(plot.time, plot[f"wsf{index}"], vdd / 2, rise, stop, +1)
    if ws is None:
        raise MeasureError(f"WS of column {index} never rises")
    wl = first_crossing(plot.time, plot["wlf"], vdd / 2, ws, stop, -1)
    if wl is None:
        raise MeasureError("WL does not fall after WS rises")
    q, qb = plot[f"xc{index}.q"], plot[f"xc{index}.qb"]
    direction = +1 if data else -1
    done = first_crossing(plot.time, q, (0.9 if data else 0.1) * vdda, ws, stop, direction)
    flip = first_crossing(plot.time, q - qb, 0.0, ws, stop, direction)
    if done is None or flip is None:
        return {"margin": FAIL, "time": None}
    return {"margin": min(WRITE_LIMIT - (done - ws), wl - flip), "time": done - ws}


def read_margin(plot, index, stored, rise, stop):
    """Q settled within 10% of its rail before LEN falls through 50%."""
    vdd = value_at(plot.time, plot["vdd"], rise)
    edge = first_crossing(plot.time, plot["clk"], vdd / 2, 0.0, stop, +1)
    opened = first_crossing(plot.time, plot["len"], vdd / 2, edge, stop, +1)
    if opened is None:
        raise MeasureError("LEN never opens")
    closed = first_crossing(plot.time, plot["len"], vdd / 2, opened, stop, -1)
    if closed is None:
        raise MeasureError("LEN never closes")
    settled = settled_at(plot.time, plot[f"q{index}"], vdd * stored, 0.1 * vdd, edge, stop)
    if settled is None:
        return {"margin": FAIL, "time": None}
    return {"margin": closed - settled, "time": settled - edge}


def halfsel_margin(plot, index, rises, stop):
    """The largest move of q in each cycle from its level before that cycle:
    under WS alone (the next row written), then under WL alone (its own row
    written with its column masked)."""
    q = plot[f"xc{index}.q"]
    vdd = value_at(plot.time, plot["vdd"], rises[0])
    written = plot[f"xo{index}.q"]
    before, after = (value_at(plot.time, written, when) for when in (rises[0], rises[1]))
    if abs(after - before) < vdd / 2:
        raise MeasureError(f"the next row's cell of column {index} was not written")
    # each cycle is watched from a nanosecond before its edge, which leaves out
    # the settling of the presets at the start of the run
    moves = []
    for start, end in zip(rises, list(rises[1:]) + [stop]):
        start -= circuits.SETTLED
        level = value_at(plot.time, q, start)
        inside = window(plot.time, start, end)
        moves.append(float(np.max(np.abs(q[inside] - level))))
    return {"ws": MOVE_LIMIT - moves[0], "wl": MOVE_LIMIT - moves[1], "move_ws": moves[0], "move_wl": moves[1]}


def retention_margin(plot, index):
    """Static noise margin of each stored value of a retention column, whose
    sweep is scaled to its own supply. A cell with too little gain to hold two
    states under any noise is given the whole supply below zero for both."""
    sweep = plot[f"vin{index}"]
    high, low = noise_margins(sweep, plot[f"q{index}"], plot[f"qb{index}"], lost=-float(sweep[-1]))
    return {"high": high, "low": low}


def hold_margin(plot, index):
    """Static noise margin of each stored value, below zero once it is lost."""
    high, low = noise_margins(plot["vin"], plot[f"q{index}"], plot[f"qb{index}"])
    return {"high": high, "low": low}


def check_start(plot, kind, slots):
    """The clock low and every moved cell at its preset level when the run
    starts, so a failed operating point is never measured."""
    vdd = value_at(plot.time, plot["vdd"], 0.0)
    if value_at(plot.time, plot["clk"], 0.0) > 0.1 * vdd:
        raise MeasureError(f"the {kind} deck starts with the clock at {value_at(plot.time, plot['clk'], 0.0):.3g} V")
    if kind == "read":
        return
    for index, slot in enumerate(slots):
        q = value_at(plot.time, plot[f"xc{index}.q"], 0.0)
        if abs(q - vdd * CASES[slot.case]["stored"]) > 0.1 * vdd:
            raise MeasureError(f"cell {index} of the {kind} deck starts at {q:.3g} V")


def margins(runner, kind, slots):
    """Every margin of every slot of one deck."""
    plot, rises, stop = runner.run(kind, slots, lambda plot: kind == "hold" or check_start(plot, kind, slots))
    results = []
    for index, slot in enumerate(slots):
        case = CASES[slot.case]
        if kind == "write":
            results.append(write_margin(plot, index, case["data"], rises[0], stop))
        elif kind == "read":
            results.append(read_margin(plot, index, case["stored"], rises[0], stop))
        elif kind == "halfsel":
            results.append(halfsel_margin(plot, index, rises, stop))
        else:
            results.append(hold_margin(plot, index))
    return results


# ===========================================================================
# Search
# ===========================================================================
class Search:
    """First-order sensitivities give each mechanism's worst direction, and a
    search along it the distance to its failure."""

    def __init__(self, runner, devices):
        self.runner = runner
        self.devices = devices

    def offsets(self, shift):
        """Gate offsets in volts of a threshold shift in sigma by device.
        A positive shift weakens the device."""
        result = {}
        for name, sigmas in shift.items():
            sigma, pmos = self.devices[name]
            result[name] = sigmas * sigma * (1 if pmos else -1)
        return result

    def evaluate(self, kind, requests, anchors=()):
        """Margins of (case, shift) requests, packed into decks of SLOTS.

        Each deck also runs every case of anchors with no shift, and each
        result comes with the anchor of its case from its own deck, so a
        difference never mixes two decks' integration. Spare columns of a
        transient deck run the first request again, so every deck has its full
        load; the columns of a hold deck share no load.
        """
        size = SLOTS - len(anchors) if kind != "hold" else SLOTS
        results, own = [], []
        for start in range(0, len(requests), size):
            chunk = [(case, {}) for case in anchors] + requests[start:start + size]
            slots = [Slot(case, self.offsets(shift)) for case, shift in chunk]
            if kind != "hold":
                slots += [slots[0]] * (SLOTS - len(slots))
            found = margins(self.runner, kind, slots)
            base = dict(zip(anchors, found))
            results += found[len(anchors):len(chunk)]
            own += [base.get(case) for case, _ in chunk[len(anchors):]]
        return (results, own) if anchors else results

    def directions(self, kind, mechanisms, device_sets):
        """Nominal margins and the gradient of each mechanism's margin, per
        sigma of each device, taken against the same deck's nominal column."""
        cases = sorted({MECHANISMS[name][0] for name in mechanisms})
        requests = [(case, {device: 1.0}) for case in cases for device in device_sets[case]]
        results, anchors = self.evaluate(kind, requests, anchors=cases)
        nominal, gradients = {}, {}
        for name in mechanisms:
            case, metric = MECHANISMS[name]
            pairs = [(request, result, anchor) for request, result, anchor in zip(requests, results, anchors)
                     if request[0] == case]
            nominal[name] = pairs[0][2]
            if nominal[name][metric] <= 0:
                raise SigmaError(f"{name} fails with no offset: margin {nominal[name][metric]:.4g}")
            gradients[name] = {next(iter(request[1])): result[metric] - anchor[metric]
                               for request, result, anchor in pairs}
        return nominal, gradients

    def distances(self, kind, mechanisms, nominal, gradients):
        """Distance along each worst direction, from a coarse grid and then a
        fine one inside the first bracket that fails."""
        units = {}
        for name in mechanisms:
            norm = math.sqrt(sum(value * value for value in gradients[name].values()))
            if norm == 0:
                raise SigmaError(f"no device moves the margin of {name}")
            units[name] = {device: -value / norm for device, value in gradients[name].items()}

        def along(name, k):
            return MECHANISMS[name][0], {device: k * value for device, value in units[name].items()}

        points = {name: [(0.0, nominal[name][MECHANISMS[name][1]])] for name in mechanisms}
        results = self.evaluate(kind, [along(name, k) for name in mechanisms for k in COARSE])
        for index, name in enumerate(mechanisms):
            metric = MECHANISMS[name][1]
            points[name] += [(k, result[metric]) for k, result in
                             zip(COARSE, results[index * len(COARSE):(index + 1) * len(COARSE)])]

        brackets = {name: bracket(points[name]) for name in mechanisms}
        open_ = [name for name in mechanisms if brackets[name]]
        fine = {name: list(np.linspace(*brackets[name], FINE + 2)[1:-1]) for name in open_}
        results = self.evaluate(kind, [along(name, k) for name in open_ for k in fine[name]])
        for index, name in enumerate(open_):
            metric = MECHANISMS[name][1]
            points[name] += [(k, result[metric]) for k, result in
                             zip(fine[name], results[index * FINE:(index + 1) * FINE])]
        return {name: crossing(points[name]) for name in mechanisms}, units


class Retention:
    """The worst point of each lobe of the retention butterfly on the sphere of
    radius sigma at each array supply, and the least supply above which both
    lobes stay open there.

    Each walk on the sphere steps to the point against the margin's gradient at
    its last point, so it ends at the sphere's least margin (the most probable
    failure point once that margin is zero), not on the first-order line. The
    walks of every supply asked for run side by side in one deck per step.
    """

    def __init__(self, runner, devices, sigmas, mechanisms, radius=RETENTION_SIGMA):
        self.runner = runner
        self.devices = devices
        self.sigmas = sigmas
        self.mechanisms = mechanisms
        self.radius = radius
        self.unsettled = 0

    def offsets(self, shift):
        return {name: value * self.sigmas[name][0] * (1 if self.sigmas[name][1] else -1)
                for name, value in shift.items()}

    def evaluate(self, columns):
        """Margins of (level, shift) columns, DC_SLOTS to a deck."""
        results = []
        for start in range(0, len(columns), DC_SLOTS):
            chunk = columns[start:start + DC_SLOTS]
            slots = [Slot("hold", self.offsets(shift)) for _, shift in chunk]
            plot, _, _ = self.runner.run("retention", slots, lambda plot: None, [level for level, _ in chunk])
            results += [retention_margin(plot, index) for index in range(len(chunk))]
        return results

    def worst(self, levels, starts=None, whole=False):
        """Least margin of each mechanism on the sphere at each level, volts,
        with the worst points; starts gives each walk's first point. A walk
        whose sign is decided stops there, unless whole asks for its end."""
        points = {(level, name): dict((starts or {}).get((level, name), {}))
                  for level in levels for name in self.mechanisms}
        margins, walking = {}, set(points)
        for step in range(SPHERE_STEPS):
            columns, index = [], {}
            for key in sorted(walking):
                level, _ = key
                for device in [None] + (list(self.devices) if self.radius else []):
                    shift = dict(points[key])
                    if device:
                        shift[device] = shift.get(device, 0.0) + SPHERE_PROBE
                    column = (level, tuple(sorted(shift.items())))
                    if column not in index:
                        index[column] = len(columns)
                        columns.append((level, shift))
            results = self.evaluate(columns)
            for key in sorted(walking):
                level, name = key
                metric = MECHANISMS[name][1]

                def margin(device):
                    shift = dict(points[key])
                    if device:
                        shift[device] = shift.get(device, 0.0) + SPHERE_PROBE
                    return results[index[(level, tuple(sorted(shift.items())))]][metric]

                base = margin(None)
                margins[key] = base
                if not self.radius:
                    # nominal: the one point of a sphere of no radius
                    walking.discard(key)
                    continue
                gradient = {device: (margin(device) - base) / SPHERE_PROBE for device in self.devices}
                norm = math.sqrt(sum(value * value for value in gradient.values()))
                if norm == 0:
                    if base > 0:
                        raise SigmaError(f"no device moves the margin of {name} at VDDA {level:.3g} V")
                    # a cell that holds one state only around this point: failed, nowhere to walk
                    walking.discard(key)
                    continue
                # half way to the gradient's point, back on the sphere: the
                # margin bends enough that a full step can swing between two points
                target = {device: -self.radius * value / norm for device, value in gradient.items()}
                change = math.sqrt(sum((target[device] - points[key].get(device, 0.0)) ** 2
                                       for device in self.devices))
                decided = not whole and any(step >= after and abs(base) > volts
                                            for after, volts in SPHERE_DECIDED.items())
                if change <= SPHERE_SETTLED or decided:
                    walking.discard(key)
                    continue
                if points[key]:
                    middle = {device: points[key].get(device, 0.0)
                              + SPHERE_DAMPING * (target[device] - points[key].get(device, 0.0))
                              for device in self.devices}
                    length = math.sqrt(sum(value * value for value in middle.values()))
                    target = {device: self.radius * value / length for device, value in middle.items()}
                points[key] = target
            if not walking:
                break
        self.unsettled += len(walking)
        least = {level: min(margins[(level, name)] for name in self.mechanisms) for level in levels}
        return least, points

    def voltage(self, high):
        """The least VDDA above which every mechanism keeps a positive margin on
        the sphere up to high: the highest failing level of a coarse grid below
        high, then of a fine grid above it, and between that level and the next
        the crossing of the least margin. The margin need not rise with the
        supply below its first failure, so nothing below it counts. Returns
        the voltage, or None where high itself fails, and the worst points."""
        coarse = [high] + [level for level in np.arange(high - RETENTION_COARSE, RETENTION_FOOT + 1e-9,
                                                        -RETENTION_COARSE)]
        if coarse[-1] > RETENTION_FOOT + 1e-9:
            coarse.append(RETENTION_FOOT)
        least, points = self.worst(coarse)
        crossing = self.highest_failure(coarse, least)
        if crossing is None:
            raise SigmaError(f"the cell keeps both lobes open down to {coarse[-1]:.3g} V, the foot of the search")
        failing, passing = crossing
        if failing == high:
            return None, points
        fine = [failing + step * (passing - failing) for step in np.linspace(0, 1, RETENTION_FINE + 2)[1:-1]]
        starts = {(level, name): points[(passing, name)] for level in fine for name in self.mechanisms}
        fine_least, fine_points = self.worst(fine, starts)
        least.update(fine_least)
        points.update(fine_points)
        levels = sorted(set(coarse) | set(fine), reverse=True)
        failing, passing = self.highest_failure(levels, least)
        top, bottom = least[passing], least[failing]
        level = failing + (passing - failing) * (-bottom) / (top - bottom)
        return level, {name: points[(passing, name)] for name in self.mechanisms}

    @staticmethod
    def highest_failure(levels, least):
        """The highest level, of levels in falling order, whose margin fails,
        with the level above it; None where none fails."""
        for index, level in enumerate(levels):
            if least[level] <= 0:
                return level, levels[index - 1] if index else level
        return None


def bracket(points):
    """The first pair of grid points between which the margin turns negative."""
    ordered = sorted(points)
    for (k1, m1), (k2, m2) in zip(ordered, ordered[1:]):
        if m1 > 0 >= m2:
            return k1, k2
    return None


def crossing(points):
    """Distance where the margin first turns negative; the grid's end where it
    never does. Interpolated between the bracketing points, or their middle
    where the failing point never completed."""
    ordered = sorted(points)
    for (k1, m1), (k2, m2) in zip(ordered, ordered[1:]):
        if m1 > 0 >= m2:
            if m2 == FAIL:
                return (k1 + k2) / 2, True
            return k1 + (k2 - k1) * m1 / (m1 - m2), True
    return ordered[-1][0], False


# ===========================================================================
# Command
# ===========================================================================
DECKS = {
    "write": ("write1", "write0"),
    "read": ("read1", "read0"),
    "halfsel": ("halfsel_ws0", "halfsel_wl0", "halfsel_ws1", "halfsel_wl1"),
    "hold": ("hold_high", "hold_low"),
    "retention": ("hold_high", "hold_low"),
}

# Figures of a case with no offset, in the units they are printed in
NOMINAL = {
    "write1": (("time", "t_write1_ns", 1e9),),
    "write0": (("time", "t_write0_ns", 1e9),),
    "read1": (("margin", "capture1_ns", 1e9),),
    "read0": (("margin", "capture0_ns", 1e9),),
    "select0": (("move_ws", "move_ws0_mv", 1e3), ("move_wl", "move_wl0_mv", 1e3)),
    "select1": (("move_ws", "move_ws1_mv", 1e3), ("move_wl", "move_wl1_mv", 1e3)),
    "hold": (("high", "lobe_high_mv", 1e3), ("low", "lobe_low_mv", 1e3)),
}

# Printed unit of each mechanism's margin
MARGIN_SCALE = {"write1": 1e9, "write0": 1e9, "read1": 1e9, "read0": 1e9}


def device_sets(sets):
    """The moved devices of each case."""
    return {"write1": sets["write"], "write0": sets["write"], "select0": sets["write"], "select1": sets["write"],
            "read1": sets["read"], "read0": sets["read"], "hold": sets["hold"]}


def nominal_run(search, kinds):
    """Each case with no offset, half a deck each; the first column's figures."""
    figures = {}
    for kind in kinds:
        mechanisms = DECKS[kind]
        cases = sorted({MECHANISMS[name][0] for name in mechanisms})
        per = SLOTS // len(cases) if kind != "hold" else 1
        results = search.evaluate(kind, [(case, {}) for case in cases for _ in range(per)])
        for position, case in enumerate(cases):
            result = results[position * per]
            for key, name, scale in NOMINAL[case]:
                if result[key] is None:
                    raise SigmaError(f"{case} did not complete with no offset")
                figures[name] = result[key] * scale
    return figures


def sigma_run(search, sets, kinds):
    figures = {}
    for kind in kinds:
        mechanisms = DECKS[kind]
        nominal, gradients = search.directions(kind, mechanisms, sets)
        distances, units = search.distances(kind, mechanisms, nominal, gradients)
        for name in mechanisms:
            case, metric = MECHANISMS[name]
            distance, failed = distances[name]
            figures[f"{name}_sigma"] = distance
            figures[f"{name}_reached"] = int(failed)
            # the margin's spread per sigma of every moved device, to first order
            scale = MARGIN_SCALE.get(case, 1e3)
            spread = math.sqrt(sum(value * value for value in gradients[name].values()))
            figures[f"{name}_spread"] = spread * scale
            # the first-order distance, which ranks the corners of a case that the grid does not reach
            figures[f"{name}_linear"] = nominal[name][metric] / spread
            worst = max(units[name], key=lambda device: abs(units[name][device]))
            print(f"# {name}: {distance:.2f} sigma, worst device {worst} at {units[name][worst]:+.2f}, "
                  "direction " + " ".join(f"{device} {value:+.2f}" for device, value in
                                           sorted(units[name].items()) if abs(value) >= 0.05))
        for case in sorted({MECHANISMS[name][0] for name in mechanisms}):
            for key, name, scale in NOMINAL[case]:
                value = nominal[next(n for n in mechanisms if MECHANISMS[n][0] == case)][key]
                if value is None:
                    raise SigmaError(f"{case} did not complete with no offset")
                figures[name] = value * scale
        figures[f"{kind}_sigma"] = min(figures[f"{name}_sigma"] for name in mechanisms)
    if "halfsel" in kinds:
        for line in ("ws", "wl"):
            figures[f"halfsel_{line}_sigma"] = min(figures[f"halfsel_{line}{data}_sigma"] for data in (0, 1))
    return figures


def retention_voltage(netlist, header, folder, vdd, radius=RETENTION_SIGMA):
    """The data-retention voltage of the drawn far cell within radius sigma,
    with the periphery at vdd, from the signoff netlist and corner header of
    a command bench; its decks go in folder. A radius of 0 gives the nominal
    cell's, from two decks."""
    folder.mkdir(parents=True, exist_ok=True)
    cells, devices, sets = build_cells(netlist, folder)
    retention = Retention(Runner(folder, header, cells), sets["retention"], devices, DECKS["retention"], radius)
    level, _ = retention.voltage(vdd)
    if level is None:
        raise SigmaError(f"a lobe closes within {radius:g} sigma even with VDDA at VDD, {vdd:.3g} V")
    return level


def retention_run(runner, devices, sigmas):
    """The corner's data-retention voltage at RETENTION_SIGMA, and the least
    lobe at nominal and at RETENTION_SIGMA with the array at the datasheet's
    retention level."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    retention = Retention(runner, devices, sigmas, DECKS["retention"])
    level, points = retention.voltage(vdd)
    if level is None:
        raise SigmaError(f"a lobe closes within {RETENTION_SIGMA:g} sigma even with VDDA at VDD, {vdd:.3g} V")
    for lobe, point in points.items():
        worst = max(point, key=lambda device: abs(point[device]))
        print(f"# {lobe} at {level:.3f} V: worst device {worst} at {point[worst]:+.2f} sigma, point "
              + " ".join(f"{device} {value:+.2f}" for device, value in sorted(point.items()) if abs(value) >= 0.05))
    stated = schedule.RETENTION_VDDA
    margin, _ = retention.worst([stated], whole=True)
    nominal, _ = Retention(runner, devices, sigmas, DECKS["retention"], 0.0).worst([stated])
    return {"drv_v": level, "retention_vdda_v": stated, "retention_lobe_mv": margin[stated] * 1e3,
            "retention_lobe_nominal_mv": nominal[stated] * 1e3, "retention_walks_unsettled": retention.unsettled}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", action="store_true", help="figures with no offset, for mismatch samples")
    parser.add_argument("--kinds", default=",".join(DECKS), help="decks to run, of " + ", ".join(DECKS))
    parser.add_argument("--cell", default="{},{}".format(*spice.FAR_CELL), help="COLUMN,ROW of the extracted cell")
    args = parser.parse_args()
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    start = time.process_time()
    children = os.times()

    kinds = args.kinds.split(",")
    if not kinds or any(kind not in DECKS for kind in kinds):
        raise SigmaError(f"--kinds takes {', '.join(DECKS)}")
    place = tuple(int(value) for value in args.cell.split(","))
    if len(place) != 2:
        raise SigmaError("--cell takes COLUMN,ROW")
    cells, devices, sets = build_cells(netlist, folder, place)
    search = Search(Runner(folder, header, cells), devices)
    if args.nominal:
        figures = nominal_run(search, [kind for kind in kinds if kind != "retention"])
    else:
        figures = sigma_run(search, device_sets(sets), [kind for kind in kinds if kind != "retention"])
    if "retention" in kinds:
        figures.update(retention_run(search.runner, sets["retention"], devices))

    after = os.times()
    figures["decks"] = search.runner.count
    figures["reruns"] = search.runner.retries
    figures["cpu_s"] = (time.process_time() - start) + (after.children_user - children.children_user) \
        + (after.children_system - children.children_system)
    emit(figures)


if __name__ == "__main__":
    try:
        main()
    except (SigmaError, MeasureError, spice.NetlistError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
