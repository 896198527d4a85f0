#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py  Model parameters from block runs, checked on transistors
# ---------------------------------------------------------------------------
"""Run by signoff as the command of the model bench, once for each corner:
python3 model/characterise.py [--blocks-only] [--out DIR]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "measure"))
sys.path.insert(0, str(ROOT / "benches" / "sigma"))

import macro_bench  # noqa: E402
import schedule  # noqa: E402
import sigma  # noqa: E402
import spice  # noqa: E402
from rawfile import RawError, read_plot  # noqa: E402
from report import emit, signoff_file  # noqa: E402
from waves import MeasureError, average, first_crossing, settled_at, supply_energy, value_at  # noqa: E402

MODEL = ROOT / "model" / "krill_macro_model.sv"
REPLAY_BENCH = ROOT / "tb" / "krill_model_replay_tb.sv"
RECORDS_BENCH = ROOT / "tb" / "krill_model_records_tb.sv"
RECORDS = ("inverse", "walking_one", "walking_zero", "random")
VIOLATION_CHECKS = ("clock", "setup", "hold")
RETENTION_FLAGS = ("retention_loss_flagged", "retention_access_flagged")
SAMPLE_AHEAD = macro_bench.SAMPLE_AHEAD

# A cell's leakage has settled once the two halves of its window agree within
# SETTLED or within the floor, 0.1 pA a cell or 26 pA over the whole array.
SETTLED = 0.02
SETTLED_FLOOR_UA = 1e-7
LEVEL_TOLERANCE_V = 1e-3

# the single cell of each value must stand for its column's cells
CELL_AGREEMENT = 0.01


class CharacteriseError(Exception):
    pass


# ===========================================================================
# Runs
# ===========================================================================
def simulate(name, folder, header, netlist):
    """The committed deck behind the corner's header and the bench's netlist."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text().split("\n")
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    text = [deck[0], f'.include "{header}"', f'.include "{netlist}"'] + deck[1:]
    (run / f"{name}.sp").write_text("\n".join(text))
    with open(run / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    log_text = (run / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", log_text, re.M):
        raise CharacteriseError(f"ngspice failed on {name}; see {run / (name + '.log')}")
    try:
        return read_plot(run / f"{name}.raw", "transient")
    except RawError as error:
        raise CharacteriseError(f"{name}: {error}") from error


def verilog(name, folder, sources, params, defines=()):
    """Icarus run of a bench around the model; its printed `name = value` lines."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    binary = run / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), f"-I{params}", f"-I{run}"]
    command += [f"-D{define}" for define in defines] + [str(source) for source in sources]
    for step in (command, ["vvp", "-n", str(binary)]):
        with open(run / f"{name}.log", "a") as log:
            result = subprocess.run(step, cwd=run, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise CharacteriseError(f"{step[0]} failed on {name}; see {run / (name + '.log')}")
    text = (run / f"{name}.log").read_text(errors="replace")
    if re.search(r"^(ERROR|FATAL|Error)", text, re.M):
        raise CharacteriseError(f"{name} reported an error; see {run / (name + '.log')}")
    return text


# ===========================================================================
# Block measures
# ===========================================================================
def cycle_energy(plot, cycle, rails):
    """Energy from the given rails over one cycle, rising edge to rising edge."""
    start = cycle.rise
    stop = cycle.rise + cycle.period
    return sum(supply_energy(plot.time, plot[rail], plot[f"v{rail}#branch"], start, stop) for rail in rails)


def slice_figures(plot):
    timeline, preset, q_preset = schedule.model_slice()
    row = schedule.MODEL_ROW
    cell = plot[f"xc0.xr{row}.q"]
    figures = {}

    # write sequence: clock to WS, WS to the node past 90%
    ws_delay, write_time = [], {}
    for cycle in timeline.writes():
        if not cycle.mask & 1:
            continue
        edge = macro_bench.clock_rise(plot, cycle)
        vdd = value_at(plot.time, plot["vdd"], edge)
        vdda = value_at(plot.time, plot["vdda"], edge)
        end = macro_bench.next_rise(timeline, cycle)
        ws = first_crossing(plot.time, plot["ws"], vdd / 2, edge, end, +1)
        if ws is None:
            raise MeasureError(f"WS never rises in the write at {cycle.rise:.4g} s")
        new = cycle.data & 1
        done = first_crossing(plot.time, cell, (0.9 if new else 0.1) * vdda, ws, end, +1 if new else -1)
        if done is None:
            raise MeasureError(f"the far cell never takes the {new} written at {cycle.rise:.4g} s")
        ws_delay.append(ws - edge)
        write_time[new] = done - ws
    figures["t_ws_ns"] = max(ws_delay) * 1e9
    figures["t_write_one_ns"] = write_time[1] * 1e9
    figures["t_write_zero_ns"] = write_time[0] * 1e9

    # reads: clock to Q within 10% of its rail. A read that is wrong, or that
    # finds Q already at its data after a wrong read, is timed to the sample.
    errors, access = 0, {}
    previous = q_preset & 1
    for cycle, expected in schedule.expected_reads(timeline, preset):
        expected &= 1
        sample = macro_bench.sample_time(plot, timeline, cycle)
        vdd = value_at(plot.time, plot["vdd"], sample)
        got = int(value_at(plot.time, plot["q0"], sample) > vdd / 2)
        errors += got != expected
        edge = macro_bench.clock_rise(plot, cycle)
        settled = settled_at(plot.time, plot["q0"], vdd * expected, 0.1 * vdd, edge, sample)
        timed = settled if settled is not None and got == expected and previous != expected else sample
        access[expected] = max(access.get(expected, 0.0), timed - edge)
        previous = got
    if set(access) != {0, 1}:
        raise MeasureError("the slice must read a 1 and a 0")
    figures["slice_read_errors"] = errors
    figures["t_access_one_ns"] = access[1] * 1e9
    figures["t_access_zero_ns"] = access[0] * 1e9

    # energy per access: shared periphery on VDD, the column on VDDC and VDDA
    shared = {"read": [], "write": []}
    column = {}
    words = list(preset)
    for cycle in timeline.cycles:
        if cycle.kind == "idle":
            continue
        shared[cycle.kind].append(cycle_energy(plot, cycle, ["vdd"]))
        if cycle.kind == "read":
            key = ("read", words[cycle.address] & 1)
        else:
            key = ("write", cycle.data & 1 if cycle.mask & 1 else "masked")
            words[cycle.address] = words[cycle.address] & ~cycle.mask | cycle.data & cycle.mask
        column[key] = cycle_energy(plot, cycle, ["vddc", "vdda"])
    for kind in shared:
        figures[f"e_{kind}_shared_pj"] = sum(shared[kind]) / len(shared[kind]) * 1e12
    for (kind, value), energy in column.items():
        figures[f"e_{kind}_column_{value}_pj"] = energy * 1e12

    # standby with the clock stopped at each level
    for window in timeline.windows:
        level = "high" if window.clock else "low"
        figures[f"i_shared_{level}_ua"] = -average(plot.time, plot["vvdd#branch"], window.start, window.stop) * 1e6
        figures[f"i_column_{level}_ua"] = -average(plot.time, plot["vvddc#branch"], window.start, window.stop) * 1e6
    figures["slice_column_ones"] = bin(sum((word & 1) << row for row, word in enumerate(words))).count("1")
    return figures


def level_name(level):
    """0.6 V as 0v6, for figure names."""
    return f"{level:.1f}".replace(".", "v")


def cell_figures(plot):
    """Leakage of one cell by state: its array supply at each level of the
    table, and both bitlines at the operating level.

    The table runs from the lowest level up to the operating one; a level of
    the schedule at or above the operating one is left out, since VDDA is
    never above VDD.
    """
    start, stop = schedule.MODEL_CELLS_WINDOW
    middle = (start + stop) / 2
    figures = {}
    for column, state in ((0, "zero"), (1, "one")):
        q = value_at(plot.time, plot[f"xc{column}.xr0.q"], stop)
        vdd = value_at(plot.time, plot["vdd"], stop)
        if (q > vdd / 2) != bool(column):
            raise MeasureError(f"the column preset to {column} lost its data")
        for part, source in (("cell", "vvdda"), ("wbl", "vwbl"), ("rbl", "vrbl")):
            current = -average(plot.time, plot[f"{source}{column}#branch"], start, stop) / schedule.WORDS
            figures[f"i_{part}_{state}_ua"] = current * 1e6

    # one cell of each value at each level
    levels, currents = {}, {0: {}, 1: {}}
    for index, planned in enumerate((None,) + schedule.MODEL_CELLS_LEVELS):
        for value, state in ((0, "zero"), (1, "one")):
            cell = f"{state}{index}"
            names = (f"vdda{cell}", f"vvdda{cell}#branch", f"x{cell}.q")
            if any(name not in plot for name in names):
                raise MeasureError(f"the run holds no cell {cell} for the level {planned or 'VDDA'}")
            level = value_at(plot.time, plot[f"vdda{cell}"], stop)
            if planned is not None and abs(level - planned) > LEVEL_TOLERANCE_V:
                raise MeasureError(f"cell {cell} sits at {level:.4g} V, not at its level {planned:g} V")
            q = value_at(plot.time, plot[f"x{cell}.q"], stop)
            if (q > level / 2) != bool(value):
                raise MeasureError(f"the cell preset to {value} at {level:.3g} V lost its data")
            branch = plot[f"vvdda{cell}#branch"]
            first = -average(plot.time, branch, start, middle) * 1e6
            second = -average(plot.time, branch, middle, stop) * 1e6
            if abs(second - first) > max(SETTLED * abs(second), SETTLED_FLOOR_UA):
                raise MeasureError(f"the leakage of cell {cell} at {level:.3g} V moves from {first:.4g} to "
                                   f"{second:.4g} uA across its window")
            levels[index] = level
            currents[value][index] = -average(plot.time, branch, start, stop) * 1e6

    for value, state in ((0, "zero"), (1, "one")):
        column = figures[f"i_cell_{state}_ua"]
        if abs(currents[value][0] - column) > CELL_AGREEMENT * abs(column):
            raise MeasureError(f"a single cell holding {value} leaks {currents[value][0]:.4g} uA at the "
                               f"operating level, its column's cells {column:.4g} uA each")
    lower = [index for index in levels if index and levels[index] < levels[0]]
    order = sorted(lower, key=levels.get) + [0]
    figures["levels_v"] = tuple(levels[index] for index in order)
    figures["i_array_zero_ua"] = tuple(currents[0][index] for index in order)
    figures["i_array_one_ua"] = tuple(currents[1][index] for index in order)
    return figures


def table_figures(cells):
    """The leakage table as printed figures, the operating level named vdd."""
    figures = {}
    last = len(cells["levels_v"]) - 1
    for index, level in enumerate(cells["levels_v"]):
        name = "vdd" if index == last else level_name(level)
        for state in ("zero", "one"):
            figures[f"i_cell_{state}_{name}_ua"] = cells[f"i_array_{state}_ua"][index]
    return figures


# ===========================================================================
# Parameters
# ===========================================================================
def parameters(slice_, cells, vdd, v_retain):
    """The model's localparams, each as its equation of the block figures, and
    the retention voltage of the drawn cell at the corner."""
    columns = schedule.BITS
    ones = slice_["slice_column_ones"]
    bitlines = ones * (cells["i_wbl_one_ua"] + cells["i_rbl_one_ua"]) \
        + (schedule.WORDS - ones) * (cells["i_wbl_zero_ua"] + cells["i_rbl_zero_ua"])
    values = {
        "VDD_V": vdd,
        "T_ACCESS_ONE_NS": slice_["t_access_one_ns"],
        "T_ACCESS_ZERO_NS": slice_["t_access_zero_ns"],
        "T_WS_NS": slice_["t_ws_ns"],
        "T_WRITE_NS": max(slice_["t_write_one_ns"], slice_["t_write_zero_ns"]),
        "T_HIGH_MIN_NS": schedule.T_HIGH_MIN * 1e9,
        "T_LOW_MIN_NS": schedule.T_LOW_MIN * 1e9,
        "T_SETUP_NS": schedule.T_SETUP * 1e9,
        "T_HOLD_NS": schedule.T_HOLD * 1e9,
        "T_RECOVER_NS": schedule.RETENTION_RECOVERY * 1e9,
        "V_RETAIN_V": v_retain,
        # every column reads a 0 at the base energy, a 1 costs its bitline and sense more
        "E_READ_BASE_PJ": slice_["e_read_shared_pj"] + columns * slice_["e_read_column_0_pj"],
        "E_READ_ONE_PJ": slice_["e_read_column_1_pj"] - slice_["e_read_column_0_pj"],
        # a masked column spends the base energy, a written one its data's energy more
        "E_WRITE_BASE_PJ": slice_["e_write_shared_pj"] + columns * slice_["e_write_column_masked_pj"],
        "E_WRITE_ONE_PJ": slice_["e_write_column_1_pj"] - slice_["e_write_column_masked_pj"],
        "E_WRITE_ZERO_PJ": slice_["e_write_column_0_pj"] - slice_["e_write_column_masked_pj"],
        # the column supply of the slice also feeds its 16 cells' bitline leakage
        "I_PERIPHERY_LOW_UA": slice_["i_shared_low_ua"] + columns * (slice_["i_column_low_ua"] - bitlines),
        "I_PERIPHERY_HIGH_UA": slice_["i_shared_high_ua"] + columns * (slice_["i_column_high_ua"] - bitlines),
        # each cell's write and read bitlines leak from VDD, its own devices from VDDA
        "I_BITLINE_ONE_UA": cells["i_wbl_one_ua"] + cells["i_rbl_one_ua"],
        "I_BITLINE_ZERO_UA": cells["i_wbl_zero_ua"] + cells["i_rbl_zero_ua"],
    }
    return values


def leakage_table(cells):
    """The cell's leakage from VDDA at each level, for the model's table."""
    return {
        "VDDA_LEVEL_V": cells["levels_v"],
        "I_ARRAY_ZERO_UA": cells["i_array_zero_ua"],
        "I_ARRAY_ONE_UA": cells["i_array_one_ua"],
    }


def banner(name, title):
    return ["// " + "-" * 75, f"// {name}  {title}", "// " + "-" * 75,
            "// Generated by model/characterise.py from this corner's block runs.", "// Do not edit by hand.", ""]


def write_parameters(values, table, folder, corner):
    """krill_params.svh, the scalar localparams, and krill_leakage.svh, the table."""
    lines = banner("krill_params.svh", "Model parameters at corner " + corner)
    width = max(len(name) for name in values)
    lines += [f"localparam real {name:<{width}} = {value:.6g};" for name, value in values.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "krill_params.svh").write_text("\n".join(lines) + "\n")

    lines = banner("krill_leakage.svh", "Cell leakage from VDDA at corner " + corner)
    lines += ["// Icarus takes no unpacked array parameter, so the table is held in variables.",
              f"localparam int VDDA_LEVELS = {len(table['VDDA_LEVEL_V'])};", ""]
    width = max(len(name) for name in table)
    for name, points in table.items():
        lines.append(f"real {name:<{width}} [VDDA_LEVELS] = '{{{', '.join(f'{value:.6g}' for value in points)}}};")
    (folder / "krill_leakage.svh").write_text("\n".join(lines) + "\n")


# ===========================================================================
# Model runs
# ===========================================================================
def replay_stimulus(timeline, path):
    """The timeline's input changes as timed assignments, one initial block."""
    events = sorted((when, name, level) for name, changes in timeline.changes.items()
                    for when, level in changes[1:])
    lines = ["// Generated by model/characterise.py from benches/measure/schedule.py.", "initial begin"]
    for name, changes in sorted(timeline.changes.items()):
        lines.append(f"    {signal(name)} = 1'b{changes[0][1]};")
    # whole picoseconds, so the delays add up to the schedule's times exactly
    now = 0
    for when, name, level in events:
        # the 50% point of the source edge, where the transistor bench times from
        at = round((when + schedule.EDGE / 2) * 1e12)
        lines.append(f"    #({(at - now) / 1000:.3f}) {signal(name)} = 1'b{level};")
        now = at
    lines.append(f"    #({(round(timeline.time * 1e12) - now) / 1000:.3f}) $finish;")
    lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def signal(name):
    match = re.fullmatch(r"([adm])(\d+)", name)
    if match:
        return f"{match.group(1)}[{match.group(2)}]"
    return name


def model_access(log, timeline):
    """Edge to the last bit of Q that settles, for every read of the model.

    A read whose word is not on Q by the next edge, or by the end of the
    replay, counts as an error and is timed to that point.
    """
    changes = [(float(when), int(word, 16)) for when, word in re.findall(r"^q (\S+) ([0-9a-fA-F]{4})$", log, re.M)]
    if not changes:
        raise CharacteriseError("the model's replay printed no Q")
    access, errors = [], 0
    for cycle, expected in schedule.expected_reads(timeline, [0] * schedule.WORDS):
        rise = (cycle.rise + schedule.EDGE / 2) * 1e9
        stop = (macro_bench.next_rise(timeline, cycle) + schedule.EDGE / 2) * 1e9
        inside = [(when, word) for when, word in changes if rise <= when < stop]
        if inside and inside[-1][1] == expected:
            access.append(inside[-1][0] - rise)
        else:
            errors += 1
            access.append(stop - rise)
    return max(access), errors


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.M)
    if not match:
        raise CharacteriseError(f"the model run printed no {name}")
    return float(match.group(1))


def records_figures(log):
    figures = {}
    for record in RECORDS:
        figures[f"{record}_errors"] = figure(log, f"{record}_errors")
        figures[f"{record}_energy_nj"] = figure(log, f"{record}_energy_nj")
    figures["random_accesses"] = figure(log, "random_accesses")
    for check in VIOLATION_CHECKS:
        figures[f"{check}_violations_flagged"] = figure(log, f"{check}_violations_flagged")
    figures["e_read_pj"] = figure(log, "e_read_checker_pj")
    figures["i_standby_ua"] = figure(log, "i_standby_ua")
    figures["retention_errors"] = figure(log, "retention_errors")
    figures["i_retention_ua"] = figure(log, "i_retention_ua")
    for flag in RETENTION_FLAGS:
        figures[flag] = figure(log, flag)
    return figures


# ===========================================================================
# Retention
# ===========================================================================
def retention_voltage(netlist, header, folder, vdd):
    """The nominal drawn cell's data-retention voltage at the corner, and the
    CPU seconds that its butterflies took, ngspice's included. The model is a
    nominal macro, as its delays are; the datasheet's retention level holds
    the cell at 6 sigma."""
    start = time.process_time()
    children = os.times()
    level = sigma.retention_voltage(netlist, header, folder, vdd, radius=0.0)
    after = os.times()
    cpu = time.process_time() - start + (after.children_user - children.children_user) \
        + (after.children_system - children.children_system)
    return level, cpu


def retention_defines():
    """The records bench's retention standby, from the datasheet's figures."""
    return [f"RETENTION_VDDA={schedule.RETENTION_VDDA:g}",
            f"RETENTION_SLEW_V_NS={schedule.RETENTION_SLEW * 1e-9:g}",
            f"RETENTION_HOLD_NS={schedule.RETENTION_HOLD * 1e9:g}",
            f"RETENTION_RECOVERY_NS={schedule.RETENTION_RECOVERY * 1e9:g}"]


# ===========================================================================
# Command
# ===========================================================================
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--blocks-only", action="store_true", help="parameters only, no model or macro run")
    parser.add_argument("--no-macro", action="store_true", help="parameters and model runs, no macro run")
    parser.add_argument("--out", help="folder of the parameter include (default build/model/CORNER)")
    args = parser.parse_args()

    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = Path(args.out) if args.out else ROOT / "build" / "model" / corner

    slice_ = slice_figures(simulate("model_slice", folder, header, netlist))
    cells = cell_figures(simulate("model_cells", folder, header, netlist))
    v_retain, cpu = retention_voltage(netlist, header, folder / "retention", vdd)
    values = parameters(slice_, cells, vdd, v_retain)
    write_parameters(values, leakage_table(cells), params, corner)
    for name in ("krill_params.svh", "krill_leakage.svh"):
        shutil.copy(params / name, folder / name)
    figures = {"slice_read_errors": slice_["slice_read_errors"], "v_retain_v": v_retain, "v_retain_cpu_s": cpu}
    figures.update(table_figures(cells))
    if args.blocks_only:
        emit(figures)
        return

    # the model on the transistor read's own sequence
    timeline, _, q_preset = schedule.model_read()
    replay = folder / "replay"
    replay.mkdir(parents=True, exist_ok=True)
    replay_stimulus(timeline, replay / "stimulus.svh")
    log = verilog("replay", folder, [REPLAY_BENCH, MODEL], params, [f"Q_PRESET=16'h{q_preset:04x}"])
    figures["t_access_ns"], figures["replay_errors"] = model_access(log, timeline)

    # long records on the model alone
    figures.update(records_figures(verilog("records", folder, [RECORDS_BENCH, MODEL], params, retention_defines())))
    figures["t_write_ns"] = values["T_WRITE_NS"]
    figures["i_periphery_ua"] = max(values["I_PERIPHERY_LOW_UA"], values["I_PERIPHERY_HIGH_UA"])
    # the array at VDD, every cell holding its leakier value
    one = values["I_BITLINE_ONE_UA"] + cells["i_array_one_ua"][-1]
    zero = values["I_BITLINE_ZERO_UA"] + cells["i_array_zero_ua"][-1]
    figures["i_array_ua"] = schedule.WORDS * schedule.BITS * max(one, zero)
    if args.no_macro:
        emit(figures)
        return

    # the same reads on transistors, with the extracted core
    plot = simulate("model_read", folder, header, netlist)
    errors, access = macro_bench.read_checks(plot, timeline, [0] * schedule.WORDS, q_preset)
    if errors:
        # a wrong bit is timed to the sample, as on the slice
        access += [macro_bench.sample_time(plot, timeline, cycle) - macro_bench.clock_rise(plot, cycle)
                   for cycle in timeline.reads()]
    elif len(access) != 2 * schedule.BITS:
        raise MeasureError(f"{len(access)} of {2 * schedule.BITS} read bits were timed on the macro")
    transistor = max(access) * 1e9
    figures["macro_read_errors"] = errors
    figures["macro_access_ns"] = transistor
    figures["access_error_pct"] = abs(figures["t_access_ns"] - transistor) / transistor * 100
    emit(figures)


if __name__ == "__main__":
    try:
        main()
    except (CharacteriseError, MeasureError, RawError, KeyError, sigma.SigmaError, spice.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
