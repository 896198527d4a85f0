# ---------------------------------------------------------------------------
# circuits.py  Decks of the sigma bench: sixteen moved cells at a time
# ---------------------------------------------------------------------------
"""Each deck holds one row of sixteen columns around the real periphery, so
the row lines, WSG, WBLE, PCHN and LEN carry their real loads. Each column
holds the drawn far cell with its own gate offsets; the other rows of the
column are one cell sixteen times as wide, less the rows that the deck uses.
"""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import gen_core  # noqa: E402

SLOTS = gen_core.COLUMNS
ROW = gen_core.ROWS - 1          # the far row, where the moved cells sit
OTHER_ROW = ROW - 1              # written in the half-select deck
# The first edge comes once the release of the presets has settled
CLOCK_RISE = 2e-9
SETTLED = 1e-9
PERIOD = 16e-9                   # least clock period
EDGE = 100e-12
STEP = "5p"
MAX_STEP = "50p"

# Run lengths after the clock edge; every sequence ends well inside them
WRITE_SPAN = 10e-9
READ_SPAN = 8e-9

# Estimated wire of the enables, as in the macro's top level
ENABLE_WIRE_FF = 30

# Points of the retention butterflies' sweep
RETENTION_SWEEP_POINTS = 100

CELL_PORTS = ["WL", "RWL", "WS", "WSDN", "WBL", "RBL", "VDDA", "VSS"]
SENSE_PORTS = ["RBL", "PCHN", "LEN", "Q", "VDD", "VSS"]
HALF_PORTS = {"xl": ["QB", "Q", "WSDN", "VDDA", "VSS"], "xr": ["Q", "QB", "VDDA", "VSS"]}
STACK_PORTS = ["Q", "WL", "WS", "WBL", "VSS"]


@dataclass
class Slot:
    """One column: the case it runs and the gate offsets (volts) of its cell
    and sense stage, by parameter name."""
    case: str
    offsets: dict


@dataclass
class Cells:
    """What every deck includes, the offset parameters of the moved cell and
    sense stage, the drawn core's line loads in farads, and the offset
    parameters of each part of the cell that the butterflies place apart: the
    halves by their instance names, and the write stack."""
    includes: list
    cell_params: set
    sense_params: set
    loads: dict
    parts: dict

    def split(self, offsets):
        cell = {key: value for key, value in offsets.items() if key in self.cell_params}
        sense = {key: value for key, value in offsets.items() if key in self.sense_params}
        if len(cell) + len(sense) != len(offsets):
            raise ValueError(f"unknown offsets {sorted(set(offsets) - self.cell_params - self.sense_params)}")
        return cell, sense


# ===========================================================================
# Deck pieces
# ===========================================================================
def source(name, net, level_or_events, stop, cell="sky130_fd_sc_hd__buf_2"):
    """A bench input through a kit buffer, static or as (time, 0/1) events."""
    if isinstance(level_or_events, int):
        text = "{vdd}" if level_or_events else "0"
    else:
        points = []
        level = level_or_events[0][1]
        points.append(f"0 {'{vdd}' if level else '0'}")
        for when, new in level_or_events[1:]:
            points.append(f"{when:.6g} {'{vdd}' if level else '0'}")
            points.append(f"{when + EDGE:.6g} {'{vdd}' if new else '0'}")
            level = new
        points.append(f"{stop:.6g} {'{vdd}' if level else '0'}")
        text = f"pwl({' '.join(points)})"
    return [f"vs{name} s{name} 0 {text}", f"xb{name} s{name} 0 0 vddio vddio {net} {cell}"]


def input_presets(lines):
    """Every bench input at its level at the start, preset with the latches.
    Left free, the kit buffers can settle near half the supply at the
    operating point of so many latches."""
    levels = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0].startswith("vs") and words[1] == "s" + words[0][2:]:
            value = words[4] if words[3] == "pwl(0" else words[3]
            levels.append(f"v({words[0][2:]})={value}")
    return [".ic " + " ".join(levels[index:index + 4]) for index in range(0, len(levels), 4)]


def preset(node, high, rail="{vdda}"):
    """A node and its complement, so that every latch starts defined."""
    return [f"v({node[0]})={rail if high else '0'}", f"v({node[1]})={'0' if high else rail}"]


def offsets_text(offsets):
    return " ".join(f"{name}={value:.6g}" for name, value in sorted(offsets.items()))


def line_pi(name, near, far, ohms, farads):
    return [f"r{name} {near} {far} {ohms:.4g}", f"c{name}a {near} 0 {farads / 2:.4g}", f"c{name}b {far} 0 {farads / 2:.4g}"]


def decoder(write_enable, read_enable):
    """The row decoder, its address from the bench's buffers."""
    return ("xdec a0 a1 a2 a3 " + f"{write_enable} {read_enable} "
            + " ".join(f"wl{row}" for row in range(gen_core.ROWS)) + " "
            + " ".join(f"rwl{row}" for row in range(gen_core.ROWS)) + " vdd 0 krill_rowdec")


def header(title, includes):
    lines = [f"krill-ledger sigma bench, {title}"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [".option reltol=1e-4",
              "vvdd   vdd   0 {vdd}", "vvdda  vdda  0 {vdda}", "vvddio vddio 0 {vdd}"]
    return lines


def control(raw, saves, stop):
    lines = [".control", "set num_threads=1", "set filetype=binary"]
    for index in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[index:index + 8]))
    lines += [f"tran {STEP} {stop:.6g} 0 {MAX_STEP}", "linearize", f"write {raw}", ".endc", ".end", ""]
    return lines


# ===========================================================================
# Write and half-select decks
# ===========================================================================
def write_deck(slots, cases, cells, raw, half_select=False):
    """WS gates, WBL drivers, the write sequence and the row decoder around
    sixteen columns. A write deck writes the far row once; the half-select
    deck first writes the next row with every column unmasked, then the far
    row with every column masked."""
    cycles = [(OTHER_ROW, 1), (ROW, 0)] if half_select else [(ROW, 1)]
    stop = CLOCK_RISE + PERIOD * (len(cycles) - 1) + WRITE_SPAN
    loads = cells.loads
    lines = header("write" if not half_select else "half-select", cells.includes)

    rises = [CLOCK_RISE + PERIOD * index for index in range(len(cycles))]
    clock = [(0.0, 0)]
    for rise in rises:
        clock += [(rise, 1), (rise + PERIOD / 8, 0)]
    lines += source("clk", "clk", clock, stop, "sky130_fd_sc_hd__buf_4")
    lines += source("we", "we", 1, stop)
    for bit in range(4):
        events = [(0.0, cycles[0][0] >> bit & 1)]
        for rise, (row, _) in zip(rises[1:], cycles[1:]):
            events.append((rise - PERIOD / 4, row >> bit & 1))
        lines += source(f"a{bit}", f"a{bit}", events if len(events) > 1 else events[0][1], stop)
    mask = [(0.0, cycles[0][1])] + [(rise - PERIOD / 4, unmasked) for rise, (_, unmasked) in zip(rises[1:], cycles[1:])]
    lines += source("m", "m", mask if len(mask) > 1 else mask[0][1], stop)
    lines += source("d1", "d1", 1, stop)
    lines += source("d0", "d0", 0, stop)

    lines += ["xwsgen clk we wle wsg wble wbusy vdd 0 krill_wsgen", decoder("wle", "0"),
              f"cwle wle 0 {ENABLE_WIRE_FF}f", f"cwsg wsg 0 {ENABLE_WIRE_FF}f", f"cwble wble 0 {ENABLE_WIRE_FF}f",
              "cwbusy wbusy 0 5f"]
    row_ohms = gen_core.ROW_PIECE_OHM * (gen_core.COLUMNS - 1)
    lines += line_pi("wl", f"wl{ROW}", "wlf", row_ohms, loads["WL"])
    lines += line_pi("rwl", f"rwl{ROW}", "rwlf", row_ohms, loads["RWL"])
    if half_select:
        lines += line_pi("wlo", f"wl{OTHER_ROW}", "wlof", row_ohms, loads["WL"])
    quiet = [row for row in range(gen_core.ROWS) if row != ROW and not (half_select and row == OTHER_ROW)]
    for row in quiet:
        lines.append(f"cwl{row} wl{row} 0 {loads['WL']:.4g}")
    for row in range(gen_core.ROWS):
        if row != ROW:
            lines.append(f"crwl{row} rwl{row} 0 {loads['RWL']:.4g}")

    presets = []
    rest = gen_core.ROWS - 1 - int(half_select)
    for index, slot in enumerate(slots):
        case = cases[slot.case]
        data = f"d{case['data']}"
        column = f"c{index}"
        lines.append(f"xw{index} wsg m {data} ws{index} wsdn{index} vdd 0 krill_wsgate")
        lines.append(f"xwb{index} wble m {data} wbl{index} vdd 0 krill_wbldrv")
        lines.append(f"xpc{index} rbl{index} 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 "
                     "ad=0.435 as=0.435 pd=3.58 ps=3.58")
        for net in ("ws", "wsdn", "wbl", "rbl"):
            lines += line_pi(f"{net}{index}", f"{net}{index}", f"{net}f{index}",
                             gen_core.COLUMN_PIECE_OHM * (gen_core.ROWS - 1), loads[net.upper()])
        far = f"{{}}f{index}"
        lines.append(f"x{column} wlf rwlf {far.format('ws')} {far.format('wsdn')} {far.format('wbl')} "
                     f"{far.format('rbl')} vdda 0 sigma_cell {offsets_text(cells.split(slot.offsets)[0])}")
        lines.append(f"xl{index} 0 0 ws{index} wsdn{index} wbl{index} rbl{index} vdda 0 0 sigma_rest{rest}")
        presets += preset((f"x{column}.q", f"x{column}.qb"), case["stored"])
        if half_select:
            lines.append(f"xo{index} wlof rwl{OTHER_ROW} ws{index} wsdn{index} wbl{index} rbl{index} vdda 0 "
                         "krill_bitcell")
            presets += preset((f"xo{index}.q", f"xo{index}.qb"), not case["data"])

    lines += [".ic " + " ".join(presets[index:index + 4]) for index in range(0, len(presets), 4)]
    lines += input_presets(lines)
    saves = ["clk", "vdd", "vdda", "wlf", "wsg"]
    saves += [f"wsf{index}" for index in range(len(slots))]
    saves += [f"xc{index}.{node}" for index in range(len(slots)) for node in ("q", "qb")]
    if half_select:
        saves += ["wlof"] + [f"xo{index}.q" for index in range(len(slots))]
    lines += control(raw, saves, stop)
    return "\n".join(lines), rises, stop


# ===========================================================================
# Read deck
# ===========================================================================
def read_deck(slots, cases, cells, raw):
    """The read sequence, the row decoder and sixteen sense stages, each with
    its own gate offsets, around sixteen columns."""
    stop = CLOCK_RISE + READ_SPAN
    loads = cells.loads
    lines = header("read", cells.includes)
    lines += source("clk", "clk", [(0.0, 0), (CLOCK_RISE, 1), (CLOCK_RISE + PERIOD / 8, 0)], stop,
                    "sky130_fd_sc_hd__buf_4")
    lines += source("ce", "ce", 1, stop)
    lines += source("we", "we", 0, stop)
    for bit in range(4):
        lines += source(f"a{bit}", f"a{bit}", ROW >> bit & 1, stop)

    lines += ["xrd clk ce we rbusy rle pchn len vdd 0 krill_rdseq", decoder("0", "rle"),
              f"crle rle 0 {ENABLE_WIRE_FF}f", f"cpchn pchn 0 {ENABLE_WIRE_FF}f", f"clen len 0 {ENABLE_WIRE_FF}f",
              "crbusy rbusy 0 5f"]
    row_ohms = gen_core.ROW_PIECE_OHM * (gen_core.COLUMNS - 1)
    lines += line_pi("rwl", f"rwl{ROW}", "rwlf", row_ohms, loads["RWL"])
    for row in range(gen_core.ROWS):
        lines.append(f"cwl{row} wl{row} 0 {loads['WL']:.4g}")
        if row != ROW:
            lines.append(f"crwl{row} rwl{row} 0 {loads['RWL']:.4g}")

    presets = []
    rest = gen_core.ROWS - 1
    for index, slot in enumerate(slots):
        case = cases[slot.case]
        lines += line_pi(f"rbl{index}", f"rbl{index}", f"rblf{index}",
                         gen_core.COLUMN_PIECE_OHM * (gen_core.ROWS - 1), loads["RBL"])
        cell, sense = cells.split(slot.offsets)
        lines.append(f"xc{index} 0 rwlf 0 vdd vdd rblf{index} vdda 0 sigma_cell {offsets_text(cell)}")
        lines.append(f"xl{index} 0 0 0 vdd vdd rbl{index} vdda 0 {'vdda' if case['others'] else '0'} sigma_rest{rest}")
        lines.append(f"xs{index} rbl{index} pchn len q{index} vdd 0 sigma_sense {offsets_text(sense)}")
        lines.append(f"xq{index} q{index} 0 0 vddio vddio qn{index} sky130_fd_sc_hd__inv_1")
        lines.append(f"cq{index} q{index} 0 10f")
        presets += preset((f"xc{index}.q", f"xc{index}.qb"), case["stored"])
        presets += preset((f"xs{index}.ql", f"xs{index}.qlb"), not case["stored"], "{vdd}")
        presets += preset((f"q{index}", f"qn{index}"), not case["stored"], "{vdd}")
    lines += [".ic " + " ".join(presets[index:index + 4]) for index in range(0, len(presets), 4)]
    lines += input_presets(lines)
    saves = ["clk", "vdd", "vdda", "len", "pchn", "rwlf"] + [f"q{index}" for index in range(len(slots))]
    lines += control(raw, saves, stop)
    return "\n".join(lines), [CLOCK_RISE], stop


# ===========================================================================
# Hold butterfly
# ===========================================================================
def hold_deck(slots, cells, raw):
    """Both halves of sixteen cells with their loops opened, swept together."""
    lines = ["krill-ledger sigma bench, hold"]
    lines += [f'.include "{path}"' for path in cells.includes]
    lines += ["vvdda vdda 0 {vdda}", "vwsdn wsdn 0 {vdd}", "vsweep vin 0 0"]
    for index, slot in enumerate(slots):
        left = {key: value for key, value in slot.offsets.items() if key in cells.parts["xl"]}
        right = {key: value for key, value in slot.offsets.items() if key in cells.parts["xr"]}
        lines.append(f"xl{index} vin q{index} wsdn vdda 0 sigma_left {offsets_text(left)}")
        lines.append(f"xr{index} vin qb{index} vdda 0 sigma_right {offsets_text(right)}")
    lines += [".dc vsweep 0 {vdda} 0.002", ".control", "set num_threads=1", "set filetype=binary", "run",
              f"write {raw} vin " + " ".join(f"q{index} qb{index}" for index in range(len(slots))),
              ".endc", ".end", ""]
    return "\n".join(lines)


# ===========================================================================
# Retention butterfly
# ===========================================================================
def retention_deck(slots, cells, raw, levels):
    """Retention butterflies, each column with its own array supply from
    levels and the periphery at the corner's supply: WSDN high, and each q
    loaded by its write stack, off, to a write bitline held at VDD. One sweep
    drives every column, scaled to its own supply."""
    top = max(levels)
    lines = ["krill-ledger sigma bench, retention"]
    lines += [f'.include "{path}"' for path in cells.includes]
    lines += ["vwsdn wsdn 0 {vdd}", "vwbl wbl 0 {vdd}", "vsweep sweep 0 0"]
    for index, (slot, level) in enumerate(zip(slots, levels)):
        parts = {half: {key: value for key, value in slot.offsets.items() if key in names}
                 for half, names in cells.parts.items()}
        lines.append(f"vvdda{index} vdda{index} 0 {level:.6g}")
        lines.append(f"ein{index} vin{index} 0 sweep 0 {level / top:.6g}")
        lines.append(f"xl{index} vin{index} q{index} wsdn vdda{index} 0 sigma_left {offsets_text(parts['xl'])}")
        lines.append(f"xr{index} vin{index} qb{index} vdda{index} 0 sigma_right {offsets_text(parts['xr'])}")
        lines.append(f"xs{index} q{index} 0 0 wbl 0 sigma_stack {offsets_text(parts['stack'])}")
    saves = [f"vin{index} q{index} qb{index}" for index in range(len(slots))]
    lines += [f".dc vsweep 0 {top:.6g} {top / RETENTION_SWEEP_POINTS:.6g}", ".control", "set num_threads=1",
              "set filetype=binary", "run", f"write {raw} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)
