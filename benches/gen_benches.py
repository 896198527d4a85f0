#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_benches.py  Types out the stimulus decks of the macro benches
# ---------------------------------------------------------------------------
"""Writes the decks of benches/ from the cycle sequences in
benches/measure/schedule.py. Run from the project root:
python3 benches/gen_benches.py
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "measure"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
import gen_core  # noqa: E402
import schedule  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RULE = "* " + "-" * 75

TITLES = {
    "checker": "Checkerboard written, held in retention and read back",
    "address": "Masked address-unique writes and reads at the input limits",
    "clocks": "Writes and reads at the least CLK high and low times",
    "standby": "Standby and retention current, clock high and low",
    "retention": "Read-back after the array supply held at vret",
    "leakage_sweep": "Standby current with VDDA stepped down from VDD",
    "powerup": "Supplies ramped from 0 V in 1 us, then written and read",
    "powerup_slow": "Supplies ramped from 0 V in 10 us, then written and read",
    "halfsel": "Half-select slice of two drawn columns and 16 rows",
    "readcol": "One read column of drawn cells with its read sequence",
    "core": "Writes and reads of the core's far and near cells",
    "model_slice": "One column of the macro written and read, then stopped",
    "model_cells": "Cell leakage holding 0 and 1 at each array supply",
    "model_read": "Two words written and read back for the model",
}

# One step control for every macro and slice bench. Gear's method and KLU are
# set in the sign-off configuration. The saved vectors are linearized to the
# output step, which keeps the raw file small; 20 ps still resolves a 100 ps
# edge to a few per cent. The largest internal step is set apart, because
# ngspice otherwise caps it at the output step. The interp option is not used:
# it stops writing points after the first long step in ngspice 45.
STEP = "20p"
MAX_STEP = "0.25n"

# The run goes on a little past the last cycle
TAIL = 2e-9

# Gate loads of the columns left out of a slice, per line
WL_GATE = ("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15)      # MNA of krill_bitcell
RWL_GATE = ("sky130_fd_pr__nfet_01v8", 0.42, 0.15)        # MNW of krill_bitcell
WSG_GATE_P = ("sky130_fd_pr__pfet_01v8_hvt", 1.84, 0.15)   # XMPA and XMPE of krill_wsgate
WSG_GATE_N = ("sky130_fd_pr__nfet_01v8", 2.34, 0.15)       # XMNA and XMNE of krill_wsgate
WBLE_GATE_P = ("sky130_fd_pr__pfet_01v8_hvt", 1.26, 0.15)  # XMPE of krill_wbldrv
WBLE_GATE_N = ("sky130_fd_pr__nfet_01v8", 0.84, 0.15)      # XMNE of krill_wbldrv
PCHN_GATE_P = ("sky130_fd_pr__pfet_01v8_hvt", 1.92, 0.15)  # XMPC and XMPB of krill_sense
PCHN_GATE_N = ("sky130_fd_pr__nfet_01v8", 0.42, 0.18)      # XMNB of krill_sense
LEN_GATE_P = ("sky130_fd_pr__pfet_01v8_hvt", 0.84, 0.15)   # XMPE and XMPK2 of krill_sense
LEN_GATE_N = ("sky130_fd_pr__nfet_01v8", 0.84, 0.18)       # XMNE and XMNI2 of krill_sense

# Estimated wire of the enables, as in macro/krill_macro.spice
ENABLE_WIRE_FF = 30

# A column taken out of the drawn core, typed out with its wire estimate
WIRED_COLUMN = "krill_col_wired"

# The far cell of the extracted core, written by benches/drawn.py when a
# slice runs, so that the slices carry the drawn cell's own loads
DRAWN_CELL = "krill_bitcell_drawn"

# Sense latch node that follows Q
Q_LATCH = "ql"

# Cell presets per .ic line
PRESETS_PER_LINE = 2

# Read enables, timed by the read-column and checker measures
ENABLES = ["rle", "pchn", "len"]

# Sequence nets saved by the power-up benches, to trace a pulse that fires
POWERUP_TRACE = ["xctrl.xrd.rrun", "xctrl.xrd.rrunb", "xctrl.xrd.setb", "xctrl.xrd.pch_offb", "xctrl.xrd.x",
                 "xctrl.rbusy", "xwsgen.wrun", "xwsgen.wrunb", "xwsgen.setb", "xwsgen.wsg_offb", "xwsgen.x",
                 "wbusy", "xctrl.open", "xctrl.cel", "xctrl.wel", "wen_l", "wle", "wsg", "wble"] + ENABLES


# ===========================================================================
# Deck pieces
# ===========================================================================
def pwl(events, stop):
    """PWL text of a 0/1 event list, with EDGE-long ramps at {vdd} scale."""
    points = []
    level = events[0][1]
    points.append(("0", level))
    for when, new in events[1:]:
        points.append((f"{when:.6g}", level))
        points.append((f"{when + schedule.EDGE:.6g}", new))
        level = new
    if stop > events[-1][0] + schedule.EDGE:
        points.append((f"{stop:.6g}", level))
    text = " ".join(f"{t} {'{vdd}' if v else '0'}" for t, v in points)
    return f"pwl({text})"


def stimulus(timeline, names, stop):
    lines = [RULE, "* Stimulus through kit buffers", RULE]
    for name in names:
        events = timeline.changes.get(name, [(0.0, 0)])
        cell = "sky130_fd_sc_hd__buf_4" if name == "clk" else "sky130_fd_sc_hd__buf_2"
        lines.append(f"vs{name} s{name} 0 {pwl(events, stop)}")
        lines.append(f"xb{name} s{name} 0 0 vddio vddio {name} {cell}")
    return lines


def bus(name, count=schedule.BITS):
    return " ".join(f"{name}{bit}" for bit in range(count))


def header(name):
    return [
        f"krill-ledger {name} bench",
        RULE,
        f"* {name}.sp  {TITLES[name]}",
        "* Generated by benches/gen_benches.py from benches/measure/schedule.py.",
        "* Do not edit by hand.",
        RULE,
        "",
    ]


def supplies(vdda="vvdda  vdda  0 {vdda}"):
    return [RULE, "* Supplies", RULE, "vvdd   vdd   0 {vdd}", vdda, "vvddio vddio 0 {vdd}", ""]


def sweep_supply(timeline):
    """VDDA stepped from {vdda} down to each level of the sweep's windows,
    each step SWEEP_STEP long and ending a settling time before its window."""
    points = ["0 {vdda}"]
    level = "{vdda}"
    for window in timeline.windows[1:]:
        settled = window.start - schedule.sweep_settle(window.label)
        points += [f"{settled - schedule.SWEEP_STEP:.6g} {level}", f"{settled:.6g} {window.label}"]
        level = window.label
    return f"vvdda  vdda  0 pwl({' '.join(points)})"


def array_supply(timeline, stop):
    """VDDA at {vdda}, lowered to {vret} over each retention span of the
    schedule with ramps of RETENTION_RAMP."""
    spans = [window for window in timeline.windows if window.label == schedule.RETENTION]
    points = ["0 {vdda}"]
    for span in spans:
        points += [f"{span.start - schedule.RETENTION_RAMP:.6g} {{vdda}}", f"{span.start:.6g} {{vret}}",
                   f"{span.stop:.6g} {{vret}}", f"{span.stop + schedule.RETENTION_RAMP:.6g} {{vdda}}"]
    points.append(f"{stop:.6g} {{vdda}}")
    return f"vvdda  vdda  0 pwl({' '.join(points)})"


def ramped_supplies(ramp):
    """Every supply raised together from 0 V, linearly over ramp."""
    def source(name, level):
        return f"v{name:<6} {name:<5} 0 pwl(0 0 {ramp:.6g} {{{level}}})"
    return [RULE, "* Supplies, raised from 0 V", RULE,
            source("vdd", "vdd"), source("vdda", "vdda"), source("vddio", "vdd"), ""]


def cell_presets(words, prefix, columns, level=None):
    """One .ic node per cell, on q; the cell's own inverter sets qb.

    Every preset node adds a row search to each Newton step of the operating
    point, so qb is left to the cell.
    """
    level = level or (lambda bit: "{vdda}" if bit else "0")
    nodes = [f"v({prefix}xc{column}.xr{row}.q)={level(words[row] >> column & 1)}"
             for row in range(schedule.WORDS) for column in columns]
    return [".ic " + " ".join(nodes[index:index + PRESETS_PER_LINE])
            for index in range(0, len(nodes), PRESETS_PER_LINE)]


def q_presets(prefix, word, bits):
    nodes = [f"v({prefix}xsa{bit}.{Q_LATCH})={'{vdd}' if word >> bit & 1 else '0'}" for bit in bits]
    return [".ic " + " ".join(nodes[index:index + PRESETS_PER_LINE])
            for index in range(0, len(nodes), PRESETS_PER_LINE)]


def gate_load(name, net, count, model, width, length):
    """A device whose gate stands for count gates, source and drain on its own rail."""
    wide = width * count
    rail = "vdd" if "pfet" in model else "0"
    return (f"{name} {rail} {net} {rail} {rail} {model} w={wide:.3g} l={length} "
            f"ad={wide * 0.29:.3g} as={wide * 0.29:.3g} pd={2 * (wide + 0.29):.3g} ps={2 * (wide + 0.29):.3g}")


def row_line(net, far, other_columns, gate):
    """A row line as a pi of its whole wire, the other columns' gates at the driver end."""
    wire_ff = gen_core.ROW_PIECE_FF * gen_core.COLUMNS
    ohms = gen_core.ROW_PIECE_OHM * (gen_core.COLUMNS - 1)
    return [f"r{net} {net} {far} {ohms:.3g}",
            f"c{net} {net} 0 {wire_ff / 2:.3g}f",
            f"c{far} {far} 0 {wire_ff / 2:.3g}f",
            gate_load(f"xg{net}", net, other_columns, *gate)]


def control(raw, saves, stop):
    """Control block: saves, the transient, linearized output to the raw file."""
    lines = ["", ".control", "set num_threads=1", "set filetype=binary"]
    for index in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[index:index + 8]))
    lines.append(f"tran {STEP} {stop:.6g} 0 {MAX_STEP}")
    lines.append("linearize")
    lines.append(f"write {raw}")
    lines += [".endc", ".end", ""]
    return lines


# ===========================================================================
# Whole macro
# ===========================================================================
def macro_body():
    """The lines inside krill_macro, its ports named as the bench's nets.

    signoff renames the inner nets of an extracted block only below an instance
    that the deck itself holds, so the macro's top level is typed into each
    deck rather than included: XCORE is then an instance of the deck.
    """
    text = (ROOT / "macro" / "krill_macro.spice").read_text()
    body = text[text.index(".subckt krill_macro"):text.index(".ends krill_macro")].split("\n")
    start = next(index for index, line in enumerate(body) if index and not line.startswith("+"))
    lines = []
    for line in body[start:]:
        words = ["0" if word.upper() == "VSS" else word for word in line.split()]
        lines.append(" ".join(words) if words else "")
    return lines


def macro_deck(name, timeline, presets=(), saves=(), ramp=None, vdda=None):
    stop = timeline.time + TAIL
    lines = header(name)
    if ramp:
        lines += ramped_supplies(ramp)
    elif vdda:
        lines += supplies(vdda)
    elif any(window.label == schedule.RETENTION for window in timeline.windows):
        lines += [f".param vret={schedule.RETENTION_VDDA}", ""]
        lines += supplies(array_supply(timeline, stop))
    else:
        lines += supplies()

    names = ["clk", "ce", "we"] + [f"a{bit}" for bit in range(4)]
    names += [f"d{bit}" for bit in range(schedule.BITS)] + [f"m{bit}" for bit in range(schedule.BITS)]
    lines += stimulus(timeline, names, stop)
    lines += ["", RULE, "* Macro, its top level typed in from macro/krill_macro.spice", RULE]
    lines += macro_body()
    lines += ["", RULE, "* Output loads", RULE]
    for bit in range(schedule.BITS):
        lines.append(f"xlq{bit} q{bit} 0 0 vddio vddio qn{bit} sky130_fd_sc_hd__inv_1")

    lines += ["", RULE, "* Presets", RULE]
    lines += list(presets)

    saves = ["clk", "vdd", "vdda", "i(vvdd)", "i(vvdda)"] + [f"q{bit}" for bit in range(schedule.BITS)] + list(saves)
    lines += control(f"{name}.raw", saves, stop)
    return "\n".join(lines)


def read_rows(timeline):
    """The RWL lines of the rows that the schedule reads."""
    return [f"rwl{row}" for row in sorted({cycle.address for cycle in timeline.reads()})]


def macro_benches():
    decks = {}
    macro_core = "xcore."
    every_bit = range(schedule.BITS)

    timeline, preset, q_preset = schedule.checker()
    cells = [f"{macro_core}ws{column}" for column in every_bit]
    cells += [f"{macro_core}xc{column}.xr{row}.q" for row in range(schedule.WORDS) for column in every_bit]
    cells += ENABLES + read_rows(timeline)
    decks["checker"] = macro_deck("checker", timeline, saves=cells,
                                  presets=cell_presets(preset, macro_core, every_bit)
                                  + q_presets("", q_preset, every_bit))

    timeline, preset, q_preset = schedule.address()
    decks["address"] = macro_deck("address", timeline,
                                  presets=cell_presets(preset, macro_core, every_bit)
                                  + q_presets("", q_preset, every_bit))

    timeline, _, q_preset = schedule.clocks()
    decks["clocks"] = macro_deck("clocks", timeline, presets=q_presets("", q_preset, every_bit))

    timeline, preset, q_preset = schedule.standby()
    decks["standby"] = macro_deck("standby", timeline,
                                  presets=cell_presets(preset, macro_core, every_bit)
                                  + q_presets("", q_preset, every_bit))

    timeline, preset, q_preset = schedule.retention()
    decks["retention"] = macro_deck("retention", timeline,
                                    presets=cell_presets(preset, macro_core, every_bit)
                                    + q_presets("", q_preset, every_bit))

    # every cell holds the value of the parameter ones, which the sweep's
    # configuration sets at each corner
    timeline, preset, q_preset = schedule.leakage_sweep()
    saves = [f"{macro_core}xc{column}.xr{row}.q" for row in range(schedule.WORDS) for column in every_bit]
    decks["leakage_sweep"] = macro_deck("leakage_sweep", timeline, saves=saves, vdda=sweep_supply(timeline),
                                        presets=cell_presets(preset, macro_core, every_bit, lambda bit: "{ones*vdda}")
                                        + q_presets("", q_preset, every_bit))

    # No presets: every node starts at 0 V with the supplies, so the operating
    # point needs no .ic and the latches and cells choose their own states.
    for name, bench in (("powerup", schedule.powerup), ("powerup_slow", schedule.powerup_slow)):
        timeline, _, _ = bench()
        saves = [f"wl{row}" for row in range(schedule.WORDS)] + [f"rwl{row}" for row in range(schedule.WORDS)]
        saves += [f"{macro_core}ws{column}" for column in every_bit] + [f"rbl{column}" for column in every_bit]
        saves += POWERUP_TRACE
        saves += [f"{macro_core}xc{column}.xr{row}.q" for row in schedule.POWERUP_WORDS for column in every_bit]
        decks[name] = macro_deck(name, timeline, saves=saves, ramp=timeline.windows[0].stop,
                                 presets=["* none, every node starts at 0 V with the supplies"])
    return decks


# ===========================================================================
# Half-select slice
# ===========================================================================
def halfsel_deck(timeline, preset):
    stop = timeline.time + TAIL
    lines = header("halfsel")
    lines += supplies()
    names = ["clk", "we", "a0", "a1", "a2", "a3", "d0", "d1", "m0", "m1"]
    lines += stimulus(timeline, names, stop)

    lines += ["", RULE, "* Column of drawn cells with its estimated wire", RULE]
    lines += gen_core.wired_column(WIRED_COLUMN, DRAWN_CELL)
    lines += ["", RULE, "* Slice: decoder, write timing, two columns at the far end of the rows", RULE]
    lines.append("xdec a0 a1 a2 a3 wle 0")
    lines.append(f"+ {bus('wl')}")
    lines.append(f"+ {bus('rwl')}")
    lines.append("+ vdd 0 krill_rowdec")
    lines.append("xwsgen clk we wle wsg wble wbusy vdd 0 krill_wsgen")
    for column in (0, 1):
        lines.append(f"xw{column} wsg m{column} d{column} ws{column} wsdn{column} vdd 0 krill_wsgate")
        lines.append(f"xwb{column} wble m{column} d{column} wbl{column} vdd 0 krill_wbldrv")
        lines.append(f"xc{column} {bus('wlf')}")
        lines.append(f"+ {bus('rwlf')}")
        lines.append(f"+ ws{column} wsdn{column} wbl{column} rbl{column} vdda 0 {WIRED_COLUMN}")
        lines.append(f"xsa{column} rbl{column} 0 0 out{column} vdd 0 krill_sense")

    others = gen_core.COLUMNS - 2
    lines += ["", RULE, f"* Other {others} columns as gate loads and the enables' wire", RULE]
    lines.append("* one gate per line, as wide as the gates it stands for")
    for net, gate in (("wsg", WSG_GATE_P), ("wsg", WSG_GATE_N), ("wble", WBLE_GATE_P), ("wble", WBLE_GATE_N)):
        lines.append(gate_load(f"xg{net}{gate[0][-3:]}", net, others, *gate))
    for net in ("wle", "wsg", "wble"):
        lines.append(f"c{net} {net} 0 {ENABLE_WIRE_FF}f")
    lines.append("cwbusy wbusy 0 5f")
    lines.append("* each row line as a pi, the two columns at its far end")
    for row in range(schedule.WORDS):
        lines += row_line(f"wl{row}", f"wlf{row}", others, WL_GATE)
        lines += row_line(f"rwl{row}", f"rwlf{row}", others, RWL_GATE)

    lines += ["", RULE, "* Presets", RULE]
    lines += cell_presets(preset, "", (0, 1))
    lines += q_presets("", 0, (0, 1))

    saves = ["clk", "vdd", "vdda", "ws0", "ws1"]
    saves += [f"xc{column}.xr{row}.{node}" for column in (0, 1)
              for row in range(schedule.WORDS) for node in ("q", "qb")]
    lines += control("halfsel.raw", saves, stop)
    return "\n".join(lines)


# ===========================================================================
# One read column
# ===========================================================================
def readcol_deck(timeline, preset, q_preset):
    stop = timeline.time + TAIL
    lines = header("readcol")
    lines += supplies()
    lines += stimulus(timeline, ["clk", "ce", "we", "a0", "a1", "a2", "a3"], stop)

    lines += ["", RULE, "* Column of drawn cells with its estimated wire", RULE]
    lines += gen_core.wired_column(WIRED_COLUMN, DRAWN_CELL)
    lines += ["", RULE, "* Read sequence, decoder and the column farthest from it", RULE]
    lines.append("* The bench drives the latched CE and WE straight, settled before each edge.")
    lines.append("xrd clk ce we rbusy rle pchn len vdd 0 krill_rdseq")
    lines.append("xdec a0 a1 a2 a3 0 rle")
    lines.append(f"+ {bus('wl')}")
    lines.append(f"+ {bus('rwl')}")
    lines.append("+ vdd 0 krill_rowdec")
    lines.append("* write side at rest: WSG and WBLE low, the column's mask high")
    lines.append("xw 0 vdd 0 ws wsdn vdd 0 krill_wsgate")
    lines.append("xwb 0 vdd 0 wbl vdd 0 krill_wbldrv")
    lines.append(f"xc0 {bus('wl')}")
    lines.append(f"+ {bus('rwlf')}")
    lines.append(f"+ ws wsdn wbl rbl vdda 0 {WIRED_COLUMN}")
    lines.append("xsa0 rbl pchn len q vdd 0 krill_sense")
    lines.append("xlq q 0 0 vddio vddio qn sky130_fd_sc_hd__inv_1")
    lines.append("cq q 0 10f")

    others = gen_core.COLUMNS - 1
    lines += ["", RULE, f"* Other {others} columns as gate loads and the enables' wire", RULE]
    for net, gate in (("pchn", PCHN_GATE_P), ("pchn", PCHN_GATE_N), ("len", LEN_GATE_P), ("len", LEN_GATE_N)):
        lines.append(gate_load(f"xg{net}{gate[0][-3:]}", net, others, *gate))
    for net in ("rle", "len", "pchn"):
        lines.append(f"c{net} {net} 0 {ENABLE_WIRE_FF}f")
    lines.append("crbusy rbusy 0 5f")
    for row in range(schedule.WORDS):
        lines.append(gate_load(f"xgw{row}", f"wl{row}", others + 1, *WL_GATE))
        lines += row_line(f"rwl{row}", f"rwlf{row}", others, RWL_GATE)

    lines += ["", RULE, "* Presets", RULE]
    lines += cell_presets(preset, "", (0,))
    lines.append(f".ic v(xsa0.{Q_LATCH})={'{vdd}' if q_preset & 1 else '0'}")

    # The read enables' edges and the capture margin move by up to 40% and 7% at
    # ngspice's default reltol against a run at 1e-4 with a quarter of the step
    # cap, so this slice keeps its own tolerance.
    lines += ["", RULE, "* Tolerance", RULE, ".option reltol=1e-4"]

    saves = ["clk", "vdd", "vdda", "q", "rbl", "i(vvdd)", "i(vvdda)"] + ENABLES + read_rows(timeline)
    lines += control("readcol.raw", saves, stop)
    return "\n".join(lines)


# ===========================================================================
# Core alone
# ===========================================================================
def core_deck():
    accesses, events, preset, end = schedule.core()
    stop = end + TAIL
    lines = header("core")
    lines += supplies()

    lines += [RULE, "* Line drivers: kit buffers sized as the periphery's drivers", RULE]
    drivers = {"wsg": "buf_8", "pchn": "buf_2"}
    for net in sorted(events):
        cell = drivers.get(net, "buf_4" if net.startswith(("wl", "rwl", "wbl")) else "buf_2")
        lines.append(f"vs{net} s{net} 0 {pwl(events[net], stop)}")
        lines.append(f"xb{net} s{net} 0 0 vdd vdd {net} sky130_fd_sc_hd__{cell}")

    used = set(schedule.CORE_COLUMNS)
    lines += ["", RULE, "* Core, its far and near columns written and read", RULE]
    rows = [f"wl{row}" if f"wl{row}" in events else "0" for row in range(schedule.WORDS)]
    read_rows = [f"rwl{row}" if f"rwl{row}" in events else "0" for row in range(schedule.WORDS)]
    lines.append("xcore " + " ".join(rows))
    lines.append("+ " + " ".join(read_rows))
    lines.append("+ wsg")
    lines.append("+ " + " ".join("vdd" if column in used else "0" for column in range(schedule.BITS)))
    lines.append("+ " + " ".join(f"d{column}" if column in used else "0" for column in range(schedule.BITS)))
    lines.append("+ " + " ".join(f"wbl{column}" if column in used else "vdd" for column in range(schedule.BITS)))
    lines.append("+ " + " ".join(f"rbl{column}" if column in used else "vdd" for column in range(schedule.BITS)))
    lines.append("+ vdd vdda 0 krill_core")
    lines.append("* The masked columns' bitlines are held at their standby level, high. A kit")
    lines.append("* three-state buffer precharges each bitline used, and a kit inverter loads it")
    lines.append("* as the sense inverter would.")
    for column in sorted(used):
        lines.append(f"xpc{column} vdd pchn 0 0 vdd vdd rbl{column} sky130_fd_sc_hd__ebufn_2")
        lines.append(f"xsi{column} rbl{column} 0 0 vdd vdd so{column} sky130_fd_sc_hd__inv_1")
    lines.append(f"cwsg wsg 0 {ENABLE_WIRE_FF}f")

    lines += ["", RULE, "* Presets", RULE]
    words = [0] * schedule.WORDS
    for row, word in preset.items():
        for index, column in enumerate(schedule.CORE_COLUMNS):
            words[row] |= (word >> index & 1) << column
    nodes = [f"v(xcore.xc{column}.xr{row}.q)={'{vdda}' if words[row] >> column & 1 else '0'}"
             for row in preset for column in schedule.CORE_COLUMNS]
    lines += [".ic " + " ".join(nodes[index:index + PRESETS_PER_LINE]) for index in range(0, len(nodes), PRESETS_PER_LINE)]

    # The write time of a 1 rests near the write stack's pass level and moved by
    # 10% between ngspice's default reltol and 1e-4, so this bench keeps its own.
    lines += ["", RULE, "* Tolerance", RULE, ".option reltol=1e-4"]

    saves = ["vdd", "vdda", "wsg"] + [f"rbl{column}" for column in sorted(used)]
    saves += [f"xcore.ws{column}" for column in sorted(used)]
    saves += [f"xcore.xc{column}.xr{row}.q" for row in preset for column in sorted(used)]
    lines += control("core.raw", saves, stop)
    return "\n".join(lines)


# ===========================================================================
# Model characterisation
# ===========================================================================
def model_slice_deck(timeline, preset, q_preset):
    """The macro cut to its far column: control, write timing and decoder on
    VDD, the column's gate, driver and sense on VDDC, its cells on VDDA."""
    stop = timeline.time + TAIL
    lines = header("model_slice")
    lines += supplies() + ["vvddc  vddc  0 {vdd}", ""]
    names = ["clk", "ce", "we"] + [f"a{bit}" for bit in range(4)] + ["d0", "m0"]
    lines += stimulus(timeline, names, stop)

    lines += ["", RULE, "* Column of the core with its estimated wire", RULE]
    lines += gen_core.wired_column(WIRED_COLUMN)
    lines += ["", RULE, "* Control, write timing and decoder, as in the macro", RULE]
    lines.append(f"xctrl clk ce we a0 a1 a2 a3 d0 {' '.join(['0'] * (schedule.BITS - 1))}")
    lines.append(f"+ m0 {' '.join(['0'] * (schedule.BITS - 1))}")
    lines.append("+ al0 al1 al2 al3")
    lines.append(f"+ {bus('dl')}")
    lines.append(f"+ {bus('ml')}")
    lines.append("+ wen_l wbusy rle pchn len vdd 0 krill_ctrl")
    lines.append("xwsgen clk wen_l wle wsg wble wbusy vdd 0 krill_wsgen")
    lines.append("xdec al0 al1 al2 al3 wle rle")
    lines.append(f"+ {bus('wl')}")
    lines.append(f"+ {bus('rwl')}")
    lines.append("+ vdd 0 krill_rowdec")

    lines += ["", RULE, "* The far column", RULE]
    lines.append("xw0 wsg ml0 dl0 ws wsdn vddc 0 krill_wsgate")
    lines.append("xwb0 wble ml0 dl0 wbl vddc 0 krill_wbldrv")
    lines.append(f"xc0 {bus('wlf')}")
    lines.append(f"+ {bus('rwlf')}")
    lines.append(f"+ ws wsdn wbl rbl vdda 0 {WIRED_COLUMN}")
    lines.append("xsa0 rbl pchn len q0 vddc 0 krill_sense")
    lines.append("xlq0 q0 0 0 vddio vddio qn0 sky130_fd_sc_hd__inv_1")
    lines.append("cq0 q0 0 10f")

    others = gen_core.COLUMNS - 1
    lines += ["", RULE, f"* Other {others} columns as gate loads, and the macro's wire estimates", RULE]
    lines.append("* one gate per line, as wide as the gates it stands for")
    for net, gate in (("wsg", WSG_GATE_P), ("wsg", WSG_GATE_N), ("wble", WBLE_GATE_P), ("wble", WBLE_GATE_N),
                      ("pchn", PCHN_GATE_P), ("pchn", PCHN_GATE_N), ("len", LEN_GATE_P), ("len", LEN_GATE_N)):
        lines.append(gate_load(f"xg{net}{gate[0][-3:]}", net, others, *gate))
    for net in ("wle", "wsg", "wble", "rle", "len", "pchn"):
        lines.append(f"c{net} {net} 0 {ENABLE_WIRE_FF}f")
    lines += ["cwen_l wen_l 0 5f", "cwbusy wbusy 0 5f"]
    lines += [f"cal{bit} al{bit} 0 5f" for bit in range(4)]
    lines += [f"c{name}{bit} {name}{bit} 0 8f" for name in ("dl", "ml") for bit in range(schedule.BITS)]
    lines.append("* each row line as a pi, the column at its far end")
    for row in range(schedule.WORDS):
        lines += row_line(f"wl{row}", f"wlf{row}", others, WL_GATE)
        lines += row_line(f"rwl{row}", f"rwlf{row}", others, RWL_GATE)

    lines += ["", RULE, "* Presets", RULE]
    lines += cell_presets(preset, "", (0,))
    lines += q_presets("", q_preset, (0,))

    saves = ["clk", "vdd", "vddc", "vdda", "q0", "ws", f"xc0.xr{schedule.MODEL_ROW}.q",
             "i(vvdd)", "i(vvddc)", "i(vvdda)"]
    lines += control("model_slice.raw", saves, stop)
    return "\n".join(lines)


# Output step and largest step of the cells' leakage run, which switches nothing
MODEL_CELLS_STEP = "5n"
MODEL_CELLS_MAX_STEP = "20n"


def model_cells_deck():
    """Two columns at standby levels, one holding 0 and one holding 1, each
    with its own array supply, write bitline and read bitline. Beside them a
    cell holding 0 and one holding 1 at each array supply of the leakage
    table, each on its own supply with its bitlines on VDD."""
    supplies = ["{vdda}"] + [f"{level:g}" for level in schedule.MODEL_CELLS_LEVELS]
    lines = header("model_cells")
    lines += [RULE, "* Supplies and standby levels", RULE, "vvdd   vdd   0 {vdd}"]
    for column in (0, 1):
        lines.append(f"vvdda{column} vdda{column} 0 {{vdda}}")
        lines.append(f"vwbl{column}  wbl{column}  0 {{vdd}}")
        lines.append(f"vrbl{column}  rbl{column}  0 {{vdd}}")
    for index, supply in enumerate(supplies):
        for name in ("zero", "one"):
            lines.append(f"vvdda{name}{index:<{5 - len(name)}} vdda{name}{index:<{5 - len(name)}} 0 {supply}")
    lines.append("* WSDN is high in standby, so every footer is on")

    lines += ["", RULE, "* Columns", RULE]
    for column in (0, 1):
        lines.append(f"xc{column} {' '.join(['0'] * schedule.WORDS)}")
        lines.append(f"+ {' '.join(['0'] * schedule.WORDS)}")
        lines.append(f"+ 0 vdd wbl{column} rbl{column} vdda{column} 0 krill_col")
    lines += ["", RULE, "* One cell of each value at each level of the table", RULE]
    for index in range(len(supplies)):
        for name in ("zero", "one"):
            lines.append(f"x{name}{index:<{5 - len(name)}} 0 0 0 vdd vdd vdd vdda{name}{index} 0 krill_bitcell")

    lines += ["", RULE, "* Presets", RULE]
    lines += cell_presets([0b10] * schedule.WORDS, "", (0, 1))
    lines += [f".ic v(xzero{index}.q)=0 v(xone{index}.q)={supply}" for index, supply in enumerate(supplies)]

    # A stored 1 at the lowest levels is held by a PMOS far below its threshold,
    # so its q relaxes from the preset over microseconds while the cell draws a
    # few pA. The run is long and coarse, device bypass is off and the current
    # tolerance is a thousandth of ngspice's default.
    lines += ["", RULE, "* Tolerance", RULE, ".option abstol=1e-15 bypass=0"]

    saves = ["vdd"] + [f"i(v{name}{column})" for column in (0, 1) for name in ("vdda", "wbl", "rbl")]
    saves += [f"xc{column}.xr0.q" for column in (0, 1)]
    cells = [f"{name}{index}" for index in range(len(supplies)) for name in ("zero", "one")]
    saves += [f"vdda{cell}" for cell in cells] + [f"i(vvdda{cell})" for cell in cells]
    saves += [f"x{cell}.q" for cell in cells]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary"]
    lines += ["save " + " ".join(saves[index:index + 8]) for index in range(0, len(saves), 8)]
    lines += [f"tran {MODEL_CELLS_STEP} {schedule.MODEL_CELLS_TIME:.6g} 0 {MODEL_CELLS_MAX_STEP}", "linearize",
              "write model_cells.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def decks():
    """Every deck that this script types out, by bench name."""
    result = macro_benches()
    timeline, preset, _ = schedule.halfsel()
    result["halfsel"] = halfsel_deck(timeline, preset)
    result["readcol"] = readcol_deck(*schedule.readcol())
    result["core"] = core_deck()
    result["model_slice"] = model_slice_deck(*schedule.model_slice())
    result["model_cells"] = model_cells_deck()
    timeline, _, q_preset = schedule.model_read()
    result["model_read"] = macro_deck("model_read", timeline, presets=q_presets("", q_preset, range(schedule.BITS)))
    return result


def main():
    for name, deck in decks().items():
        (ROOT / "benches" / f"{name}.sp").write_text(deck)


if __name__ == "__main__":
    main()
