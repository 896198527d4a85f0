#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_datasheet.py  Datasheet tables and plots from the last run
# ---------------------------------------------------------------------------

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "measure"))
import rawfile  # noqa: E402
import schedule  # noqa: E402

sys.path.insert(0, str(ROOT / "layout"))
import krill_core  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
PLACEHOLDERS = ("figures", "sigma", "model_parameters", "leakage", "leakage_vdda", "faults", "area", "pending",
                "run")
PLACEHOLDER = re.compile(r"^\s*<!--\s*([A-Za-z_]+)\s*-->\s*$")
IMAGE = re.compile(r"!\[[^\]]*\]\(([^)\s]+)")
PARAMETER = re.compile(r"^localparam\s+real\s+([A-Z][A-Z0-9_]*)\s*=\s*([^;\s]+)\s*;$")
LEAKAGE_COLUMNS = ("process", "vdd", "temp", "i_periphery_ua", "i_array_ua", "i_standby_ua", "library")
LEAKAGE_VDDA_COLUMNS = ("corner", "data", "vdda_v", "i_vdd_ua", "i_vdda_ua")
LEAKAGE_DATA = ("zeros", "ones")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
UNITS = {"_NS": "ns", "_PJ": "pJ", "_UA": "uA", "_V": "V", "_PCT": "%"}
PLOT_SIZE = (6.4, 4.0)
PLOT_DPI = 100

# The netlist column of values.csv follows the configuration's [library] key,
# so it reads "schematic" even where a bench simulates the extracted core.
# The source is therefore set here from the bench that prints the figure.
MACRO_SOURCES = {
    "checker":      "extracted core in the schematic periphery",
    "standby":      "extracted core in the schematic periphery",
    "retention":    "extracted core in the schematic periphery",
    "address":      "extracted core in the schematic periphery",
    "clocks":       "extracted core in the schematic periphery",
    "halfsel":      "extracted far cell in the schematic slice",
    "readcol":      "extracted far cell in the schematic slice",
    "snm":          "schematic",
    "sigma_write":  "extracted far cell, moved, in the schematic periphery",
    "sigma_read":   "extracted far cell and schematic sense stage, moved",
    "sigma_halfsel": "extracted far cell, moved, in the schematic periphery",
    "sigma_hold":   "extracted far cell's halves, moved",
    "sigma_retention": "extracted far cell's halves, moved, at a lowered VDDA",
    "model":        "model (block runs) against the extracted core",
    "model_blocks": "model (block runs)",
    "bist":         "logic (Verilator, Icarus)",
    "flow":         "routed layout of the controller",
}
CORE_SOURCES = {"core": "extracted core"}

# Failure mechanisms of the cell that the sigma benches print, as NAME_sigma
SIGMA_MECHANISMS = (
    ("write1", "Write of 1"),
    ("write0", "Write of 0"),
    ("read1", "Read of 1"),
    ("read0", "Read of 0"),
    ("halfsel_ws0", "Half-select under WS alone, holding 0"),
    ("halfsel_wl0", "Half-select under WL alone, holding 0"),
    ("halfsel_ws1", "Half-select under WS alone, holding 1"),
    ("halfsel_wl1", "Half-select under WL alone, holding 1"),
    ("hold_high", "Hold, lobe of a stored 1"),
    ("hold_low", "Hold, lobe of a stored 0"),
)
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

@dataclass
class Configuration:
    name: str
    config: Path
    run: Path
    sources: dict

    @property
    def values(self):
        return self.run / "spec" / "values.csv"

    @property
    def table(self):
        return self.run / "spec" / "table.md"

    @property
    def report(self):
        return self.run / "report.json"


@dataclass
class Settings:
    root: Path
    template: Path
    output: Path
    plots: Path
    configurations: list
    model: Path
    leakage: Path
    leakage_vdda: Path
    pending: Path
    checker_raw: Path
    run_record: Path
    gds: Path
    area_configuration: str = "krill_core"
    area_figure: str = "krill_core.area_um2"
    corners: tuple = CORNERS
    timing_corner: str = "ss_cold"
    kept_plots: tuple = ()
    drawn_plots: tuple = ("read_write_tt.png", "timing.png", "leakage_temperature.png", "leakage_vdda.png",
                          "core_layout.png")
    parsed: dict = field(default_factory=dict)

    @classmethod
    def default(cls, root=ROOT, build=None):
        root = Path(root)
        build = Path(build) if build else root / "build"
        signoff = build / "signoff"
        return cls(
            root=root,
            template=root / "doc" / "datasheet_template.md",
            output=root / "doc" / "datasheet.md",
            plots=root / "doc" / "plots",
            configurations=[
                Configuration("krill", root / "signoff" / "krill.toml", signoff / "krill", MACRO_SOURCES),
                Configuration("krill_core", root / "signoff" / "krill_core.toml", signoff / "krill_core",
                              CORE_SOURCES),
            ],
            model=build / "model",
            leakage=root / "doc" / "leakage_sweep.csv",
            leakage_vdda=root / "doc" / "leakage_vdda.csv",
            pending=root / "signoff" / "pending",
            checker_raw=signoff / "krill" / "spec" / "checker" / "tt" / "checker.raw",
            run_record=signoff / "run_commit",
            gds=build / "layout" / "krill_core.gds",
        )

    def shown(self, path):
        path = Path(path).resolve()
        try:
            return str(path.relative_to(self.root.resolve()))
        except ValueError:
            return str(path)

    def configuration(self, name):
        for configuration in self.configurations:
            if configuration.name == name:
                return configuration
        raise DatasheetError(f"no configuration named {name}")


# ---------------------------------------------------------------------------
# Formatting
# ---------------------------------------------------------------------------

def number(value):
    """Whole numbers as they are, others to four significant figures and no fewer than three."""
    if value == round(value) and abs(value) < 1e6:
        return str(int(round(value)))
    rounded = float(f"{value:.4g}")
    magnitude = math.floor(math.log10(abs(rounded)))
    if -3 <= magnitude <= 5:
        decimals = max(0, 3 - magnitude)
        text = f"{rounded:.{decimals}f}"
        return text[:-1] if decimals > 0 and text.endswith("0") else text
    mantissa, exponent = f"{value:.3e}".split("e")
    if mantissa.endswith("0"):
        mantissa = mantissa[:-1]
    return f"{mantissa}e{int(exponent)}"


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(cell(name) for name in header) + " |",
             "|" + "---|" * len(header)]
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"table row {row} has {len(row)} cells for {len(header)} columns")
        lines.append("| " + " | ".join(cell(entry) for entry in row) + " |")
    return lines


def first_sentence(text, limit=150):
    match = re.search(r"\.(\s|$)", text)
    sentence = text[:match.start() + 1] if match else text
    if len(sentence) > limit:
        cut = sentence.rfind(" ", 0, limit)
        sentence = sentence[:cut if cut > 0 else limit].rstrip(",;:") + " ..."
    return sentence


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_text(path, settings):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{settings.shown(path)} can't be read ({error.strerror})")


def read_json(path, settings):
    try:
        return json.loads(read_text(path, settings))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{settings.shown(path)} is not valid JSON ({error})")


def read_toml(path, settings):
    try:
        return tomllib.loads(read_text(path, settings))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{settings.shown(path)} is not valid TOML ({error})")


def load_configuration(path, settings, seen=None):
    """Rows, corners and faults of a configuration with its included files."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        raise DatasheetError(f"{settings.shown(path)} is included twice")
    seen.add(path.resolve())
    data = read_toml(path, settings)
    merged = {"spec": list(data.get("spec", [])), "corner": list(data.get("corner", [])),
              "fault": list(data.get("fault", []))}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = load_configuration(settings.root / include, settings, seen)
        for key in merged:
            merged[key] += inner[key]
    return merged


def configuration_rows(configuration, settings):
    key = ("configuration", configuration.name)
    if key not in settings.parsed:
        merged = load_configuration(configuration.config, settings)
        rows = {}
        for spec in merged["spec"]:
            name = spec.get("name")
            if not name or "figure" not in spec:
                raise DatasheetError(f"{settings.shown(configuration.config)}: a [[spec]] row lacks its name or figure")
            if name in rows:
                raise DatasheetError(f"{settings.shown(configuration.config)}: row {name} is given twice")
            rows[name] = spec
        corners = [corner["name"] for corner in merged["corner"]]
        if not corners:
            raise DatasheetError(f"{settings.shown(configuration.config)} names no corner")
        settings.parsed[key] = (rows, corners, merged["fault"])
    return settings.parsed[key]


def read_values(configuration, settings):
    """Values of each row in order of first appearance, as (corner, where, value, unit)."""
    path = configuration.values
    text = read_text(path, settings)
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(entry.strip() for entry in lines[0]) != VALUES_COLUMNS:
        raise DatasheetError(f"{settings.shown(path)}: header is not {','.join(VALUES_COLUMNS)}")
    rows = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        where = f"{settings.shown(path)} line {line_number}"
        if not fields:
            continue
        if len(fields) != len(VALUES_COLUMNS) or not all(entry.strip() for entry in fields[:2]):
            raise DatasheetError(f"{where}: expected {len(VALUES_COLUMNS)} fields, read '{','.join(fields)}'")
        name, place, value, unit, _ = (entry.strip() for entry in fields)
        corner = place.split()[0]
        rows.setdefault(name, []).append((corner, place, finite(value, where), unit))
    if not rows:
        raise DatasheetError(f"{settings.shown(path)} holds no value")
    return rows


def read_run_table(configuration, settings):
    """Description, unit and worst value of each measured row of table.md, in order."""
    path = configuration.table
    lines = [line.strip() for line in read_text(path, settings).splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise DatasheetError(f"{settings.shown(path)} holds no table")

    def cells(line):
        return [entry.strip() for entry in line.strip("|").split("|")]

    header = cells(lines[0])
    for column in ("Row", "Unit", "Worst"):
        if column not in header:
            raise DatasheetError(f"{settings.shown(path)}: table has no column {column}")
    measured = []
    for line in lines[2:]:
        entries = cells(line)
        if len(entries) != len(header):
            raise DatasheetError(f"{settings.shown(path)}: row '{line}' has {len(entries)} of {len(header)} cells")
        entry = dict(zip(header, entries))
        if entry["Worst"]:
            measured.append(entry)
    return measured


def read_params(path, settings):
    parameters = {}
    for index, line in enumerate(read_text(path, settings).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("//"):
            continue
        match = PARAMETER.match(line)
        if not match:
            raise DatasheetError(f"{settings.shown(path)} line {index}: '{line}' is not a localparam real")
        name, value = match.groups()
        if name in parameters:
            raise DatasheetError(f"{settings.shown(path)} line {index}: {name} is given twice")
        parameters[name] = finite(value, f"{settings.shown(path)} line {index}")
    if not parameters:
        raise DatasheetError(f"{settings.shown(path)} holds no parameter")
    return parameters


def model_params(corner, settings):
    key = ("params", corner)
    if key not in settings.parsed:
        path = settings.model / corner / "krill_params.svh"
        if not path.is_file():
            raise DatasheetError(f"model parameters of corner {corner} are missing ({settings.shown(path)})")
        settings.parsed[key] = read_params(path, settings)
    return settings.parsed[key]


def read_leakage(settings):
    if "leakage" not in settings.parsed:
        path = settings.leakage
        lines = read_text(path, settings).splitlines()
        skipped = 0
        while skipped < len(lines) and lines[skipped].startswith("#"):
            skipped += 1
        reader = csv.DictReader(lines[skipped:])
        if tuple(name.strip() for name in reader.fieldnames or ()) != LEAKAGE_COLUMNS:
            raise DatasheetError(f"{settings.shown(path)}: header is not {','.join(LEAKAGE_COLUMNS)}")
        points = {}
        for index, entry in enumerate(reader, start=skipped + 2):
            where = f"{settings.shown(path)} line {index}"
            if None in entry or any(value is None or not value.strip() for value in entry.values()):
                raise DatasheetError(f"{where}: expected {len(LEAKAGE_COLUMNS)} fields")
            process = entry["process"].strip()
            vdd, temp = finite(entry["vdd"], where), finite(entry["temp"], where)
            currents = {name: finite(entry[name], where) for name in LEAKAGE_COLUMNS[3:6]}
            if (process, vdd, temp) in points:
                raise DatasheetError(f"{where}: {process} at {vdd} V and {temp} C is given twice")
            points[(process, vdd, temp)] = dict(currents, library=entry["library"].strip())
        if not points:
            raise DatasheetError(f"{settings.shown(path)} holds no point")
        temps = sorted({temp for _, _, temp in points})
        for process in list(dict.fromkeys(process for process, _, _ in points)):
            for vdd in sorted({vdd for name, vdd, _ in points if name == process}):
                for temp in temps:
                    if (process, vdd, temp) not in points:
                        raise DatasheetError(f"{settings.shown(path)}: no point for {process} at {number(vdd)} V "
                                             f"and {number(temp)} C")
        settings.parsed["leakage"] = points
    return settings.parsed["leakage"]


def read_leakage_vdda(settings):
    """Standby currents of the whole macro by (corner, data, VDDA), as (VDD, VDDA) in uA."""
    if "leakage_vdda" not in settings.parsed:
        path = settings.leakage_vdda
        shown = settings.shown(path)
        lines = read_text(path, settings).splitlines()
        skipped = 0
        while skipped < len(lines) and lines[skipped].startswith("#"):
            skipped += 1
        reader = csv.DictReader(lines[skipped:])
        if tuple(reader.fieldnames or ()) != LEAKAGE_VDDA_COLUMNS:
            raise DatasheetError(f"{shown} line {skipped + 1}: header is not {','.join(LEAKAGE_VDDA_COLUMNS)}")

        # points
        points, lines_of = {}, {}
        for index, entry in enumerate(reader, start=skipped + 2):
            where = f"{shown} line {index}"
            if None in entry or any(value is None or not value.strip() for value in entry.values()):
                raise DatasheetError(f"{where}: expected {len(LEAKAGE_VDDA_COLUMNS)} fields")
            corner, data = entry["corner"].strip(), entry["data"].strip()
            if corner not in CORNERS:
                raise DatasheetError(f"{where}: '{corner}' is not a corner ({', '.join(CORNERS)})")
            if data not in LEAKAGE_DATA:
                raise DatasheetError(f"{where}: data '{data}' is neither zeros nor ones")
            vdda = finite(entry["vdda_v"], where)
            key = (corner, data, vdda)
            if key in points:
                raise DatasheetError(f"{where}: {corner} with all {data} at VDDA {number(vdda)} V is given twice, "
                                     f"first on line {lines_of[key]}")
            points[key] = (finite(entry["i_vdd_ua"], where), finite(entry["i_vdda_ua"], where))
            lines_of[key] = index
        if not points:
            raise DatasheetError(f"{shown} holds no point")

        # same levels for both data
        for (corner, data, vdda), index in lines_of.items():
            other = LEAKAGE_DATA[1 - LEAKAGE_DATA.index(data)]
            if (corner, other, vdda) not in points:
                raise DatasheetError(f"{shown} line {index}: {corner} with all {data} at VDDA {number(vdda)} V "
                                     f"has no row with all {other}")
        for corner in dict.fromkeys(corner for corner, _, _ in points):
            levels = {vdda for name, _, vdda in points if name == corner}
            if len(levels) < 2:
                raise DatasheetError(f"{shown}: {corner} has {len(levels)} level of VDDA, at least 2 are needed")
        settings.parsed["leakage_vdda"] = points
    return settings.parsed["leakage_vdda"]


def leakage_vdda_rows(settings):
    """Each corner's levels, highest first, with the totals of all zeros and
    all ones and the VDD and VDDA shares of the larger of the two."""
    points = read_leakage_vdda(settings)
    rows = {}
    for corner in sorted({corner for corner, _, _ in points}, key=CORNERS.index):
        for vdda in sorted({vdda for name, _, vdda in points if name == corner}, reverse=True):
            zeros, ones = points[(corner, "zeros", vdda)], points[(corner, "ones", vdda)]
            larger = ones if sum(ones) > sum(zeros) else zeros
            rows.setdefault(corner, []).append((vdda, sum(zeros), sum(ones), *larger))
    return rows


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")
    return text + (" (stretch)" if spec.get("stretch") else "")


def worst(values, spec):
    """The value nearest to failing its limit, or furthest past it."""
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise DatasheetError(f"row {spec['name']} has neither min nor max")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values, key=margin)


def expected_count(spec):
    count = int(spec.get("samples", 1))
    for values in spec.get("at", {}).values():
        count *= len(values) if isinstance(values, list) else 1
    return count


def configuration_figures(configuration, settings):
    """One table row for each row of values.csv, worst value at each corner."""
    rows, config_corners, _ = configuration_rows(configuration, settings)
    values = read_values(configuration, settings)
    measured = read_run_table(configuration, settings)
    shown = settings.shown(configuration.values)
    if len(measured) != len(values):
        raise DatasheetError(f"{settings.shown(configuration.table)} lists {len(measured)} measured rows and "
                             f"{shown} {len(values)}")
    result = []
    for (name, entries), record in zip(values.items(), measured):
        if name not in rows:
            raise DatasheetError(f"{shown}: row {name} is not in {settings.shown(configuration.config)}")
        spec = rows[name]
        if "statistic" in spec:
            raise DatasheetError(f"row {name} is judged by its {spec['statistic']}, which the datasheet doesn't take")
        about = spec.get("about", name)
        if record["Row"] != about:
            raise DatasheetError(f"{settings.shown(configuration.table)} describes row {name} as "
                                 f"'{record['Row']}', the configuration as '{about}'")
        bench = spec["figure"].split(".")[0]
        if bench not in configuration.sources:
            raise DatasheetError(f"bench {bench} of row {name} has no source in the datasheet's map")

        unit = spec.get("unit", "")
        units = {entry[3] for entry in entries}
        if units != {unit} or record["Unit"] != unit:
            raise DatasheetError(f"row {name} is in '{unit}' in the configuration, '{record['Unit']}' in "
                                 f"{settings.shown(configuration.table)} and '{', '.join(sorted(units))}' in {shown}")

        judged = spec.get("corners", config_corners)
        for corner in judged:
            if corner not in settings.corners:
                raise DatasheetError(f"row {name} is judged at {corner}, which has no column")
        by_corner = {}
        for corner, place, value, _ in entries:
            if corner not in judged:
                raise DatasheetError(f"{shown}: row {name} has a value at '{place}', where it is not judged")
            by_corner.setdefault(corner, []).append(value)
        count = expected_count(spec)
        for corner in judged:
            found = len(by_corner.get(corner, []))
            if found != count:
                raise DatasheetError(f"{shown}: row {name} has {found} values at {corner}, {count} expected")

        worst_values = {corner: worst(by_corner[corner], spec) for corner in judged}
        overall = worst(list(worst_values.values()), spec)
        recorded = finite(record["Worst"], f"{settings.shown(configuration.table)} row {name}")
        if ("min" in spec) != ("max" in spec) and not math.isclose(overall, recorded, rel_tol=1e-4, abs_tol=1e-12):
            raise DatasheetError(f"row {name}: worst value {number(overall)} differs from "
                                 f"{record['Worst']} in {settings.shown(configuration.table)}")
        columns = [number(worst_values[corner]) if corner in worst_values else "" for corner in settings.corners]
        result.append([name, record["Row"], limit_text(spec), unit, *columns, configuration.sources[bench]])
    return result


def figures_block(settings):
    rows = []
    for configuration in settings.configurations:
        rows += configuration_figures(configuration, settings)
    return table(["Row", "Description", "Limit", "Unit", *settings.corners, "Source"], rows)


def sigma_runs(settings):
    """The figures that each sigma bench printed, by the place it ran.

    A place is a run folder's name, a corner with its conditions
    (ss_cold_temp_85), and each place must print every mechanism once.
    """
    spec = settings.configuration("krill").run / "spec"
    logs = sorted(spec.glob("sigma_*/*/command.log"))
    if not logs:
        raise DatasheetError(f"{settings.shown(spec)} holds no run of a sigma bench")
    places = {}
    for log in logs:
        figures = {}
        for line in read_text(log, settings).splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = finite(match.group(2), f"{settings.shown(log)}: {match.group(1)}")
        place = places.setdefault(log.parent.name, {})
        for name, _ in SIGMA_MECHANISMS:
            if f"{name}_sigma" in figures:
                if name in place:
                    raise DatasheetError(f"{name} is printed twice at {log.parent.name}")
                if f"{name}_reached" not in figures:
                    raise DatasheetError(f"{settings.shown(log)} prints {name}_sigma without {name}_reached")
                place[name] = (figures[f"{name}_sigma"], bool(figures[f"{name}_reached"]))
    return places


def place_label(place):
    corner, _, temperature = place.partition("_temp_")
    return f"{corner}, {temperature} C" if temperature else corner


def sigma_block(settings):
    places = sigma_runs(settings)
    order = sorted(places, key=lambda place: (settings.corners.index(place.split("_temp_")[0])
                                               if place.split("_temp_")[0] in settings.corners else len(CORNERS),
                                               place))
    rows = []
    for name, label in SIGMA_MECHANISMS:
        cells = []
        for place in order:
            if name not in places[place]:
                cells.append("")
                continue
            value, reached = places[place][name]
            cells.append(number(value) if reached else f"> {number(value)}")
        if not any(cells):
            raise DatasheetError(f"no sigma bench printed {name}")
        rows.append([label, *cells])
    return table(["Mechanism", *(place_label(place) for place in order)], rows)


# ---------------------------------------------------------------------------
# Model, leakage, faults, area, pending and run
# ---------------------------------------------------------------------------

def unit_of(parameter):
    for suffix, unit in UNITS.items():
        if parameter.endswith(suffix):
            return unit
    return ""


def model_block(settings):
    params = {corner: model_params(corner, settings) for corner in settings.corners}
    names = list(params[settings.corners[0]])
    for corner, values in params.items():
        if set(values) != set(names):
            extra = sorted(set(values) ^ set(names))
            raise DatasheetError(f"model parameters of {corner} differ from {settings.corners[0]} in "
                                 f"{', '.join(extra)}")
    rows = [[name, unit_of(name), *(number(params[corner][name]) for corner in settings.corners)]
            for name in names]
    return table(["Parameter", "Unit", *settings.corners], rows)


def leakage_block(settings):
    points = read_leakage(settings)
    temps = sorted({temp for _, _, temp in points})
    rows = []
    for process in list(dict.fromkeys(process for process, _, _ in points)):
        for vdd in sorted({vdd for name, vdd, _ in points if name == process}):
            cells = [number(points[(process, vdd, temp)]["i_standby_ua"]) for temp in temps]
            libraries = sorted({points[(process, vdd, temp)]["library"] for temp in temps})
            rows.append([process, number(vdd), *cells, ", ".join(libraries)])
    return table(["Process", "Supply (V)", *(f"{number(temp)} C (uA)" for temp in temps), "Library"], rows)


def leakage_vdda_block(settings):
    rows = []
    for corner, levels in leakage_vdda_rows(settings).items():
        for vdda, zeros, ones, i_vdd, i_vdda in levels:
            rows.append([corner, number(vdda), number(zeros), number(ones), number(i_vdd), number(i_vdda)])
    return table(["Corner", "VDDA (V)", "All zeros (uA)", "All ones (uA)", "VDD of the larger (uA)",
                  "VDDA of the larger (uA)"], rows)


def patch_description(path, settings):
    """The leading paragraph of a fault's patch, which says what the test bug is."""
    lines = []
    for line in read_text(path, settings).splitlines():
        if not line.strip() or line.startswith(("diff ", "--- ", "+++ ", "@@", "Index:")):
            break
        lines.append(line.strip())
    if not lines:
        raise DatasheetError(f"{settings.shown(path)} does not begin with a description of its bug")
    text = " ".join(lines)
    text = re.sub(r"^Deliberate test bug:\s*", "", text)
    return first_sentence(text[:1].upper() + text[1:], limit=400)


def faults_block(settings):
    rows = []
    for configuration in settings.configurations:
        _, _, faults = configuration_rows(configuration, settings)
        if not faults:
            continue
        report = read_json(configuration.report, settings)
        try:
            items = {item["name"]: item for item in report["checks"]["faults"]["items"]}
        except (KeyError, TypeError):
            raise DatasheetError(f"{settings.shown(configuration.report)} has no checks.faults.items")
        for fault in faults:
            if "patch" not in fault or "fails" not in fault:
                raise DatasheetError(f"{settings.shown(configuration.config)}: a [[fault]] lacks its patch or fails")
            patch = settings.root / fault["patch"]
            name = fault.get("name", patch.stem)
            if name not in items:
                raise DatasheetError(f"the last run of {configuration.name} ({settings.shown(configuration.report)}) "
                                     f"did not report fault {name}")
            item = items[name]
            if not item.get("status") or not item.get("text"):
                raise DatasheetError(f"fault {name} of {settings.shown(configuration.report)} lacks its status or text")
            rows.append([configuration.name, patch.name, patch_description(patch, settings), fault["fails"],
                         item["status"], first_sentence(item["text"])])
    if not rows:
        raise DatasheetError("no configuration lists a [[fault]]")
    return table(["Configuration", "Patch", "Planted bug", "Must fail", "Last run", "Result"], rows)


def area_block(settings):
    configuration = settings.configuration(settings.area_configuration)
    report = read_json(configuration.report, settings)
    try:
        area = report["figures"][settings.area_figure]
    except (KeyError, TypeError):
        raise DatasheetError(f"{settings.shown(configuration.report)} has no figure {settings.area_figure}")
    area = finite(area, f"{settings.shown(configuration.report)} figure {settings.area_figure}")
    bits = schedule.WORDS * schedule.BITS
    return table(["Figure", "Value", "Unit"],
                 [["Core area", number(area), "um2"], [f"Area per bit, {bits} bits", number(area / bits), "um2"]])


def pending_block(settings):
    rows = []
    for index, line in enumerate(read_text(settings.pending, settings).splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{settings.shown(settings.pending)} line {index}: '{line}' has no reason")
        rows.append(parts)
    if not rows:
        raise DatasheetError(f"{settings.shown(settings.pending)} holds no row")
    return table(["Key", "Reason"], rows)


def run_record(settings):
    """The commit that make test ran on, as its signoff target recorded it."""
    text = read_text(settings.run_record, settings)
    fields = dict(line.split(" ", 1) for line in text.splitlines() if " " in line)
    commit = fields.get("commit", "").strip()
    changes = fields.get("local_changes", "").strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit) or changes not in ("yes", "no"):
        raise DatasheetError(f"{settings.shown(settings.run_record)} names no commit and no local_changes yes or no")
    return commit, changes == "yes"


def run_block(settings):
    commit, changed = run_record(settings)
    verdicts = []
    for configuration in settings.configurations:
        verdict = read_json(configuration.report, settings).get("verdict")
        if not isinstance(verdict, str) or not verdict:
            raise DatasheetError(f"{settings.shown(configuration.report)} has no verdict")
        verdicts.append(f"`signoff run {settings.shown(configuration.config)}` ended in SIGNOFF {verdict}")
    ended = verdicts[0] if len(verdicts) == 1 else ", ".join(verdicts[:-1]) + " and " + verdicts[-1]
    tree = f"commit {commit}" + (" with local changes" if changed else "")
    return [f"These tables and plots come from the last run of make test, on {tree}, in which {ended}."]


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def new_figure(columns=1):
    return plt.subplots(1, columns, figsize=PLOT_SIZE, dpi=PLOT_DPI, sharey=columns > 1)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_read_write(settings, path):
    if not settings.checker_raw.is_file():
        raise DatasheetError(f"checker raw file {settings.shown(settings.checker_raw)} is missing")
    plot = rawfile.read_plot(settings.checker_raw, "transient")
    traces = (("clk", "CLK"), ("xcore.xc0.xr15.q", "q of word 15, bit 0"), ("xcore.ws0", "WS0"), ("q0", "Q0"))
    timeline, _, _ = schedule.checker()
    word = schedule.WORDS - 1
    cycles = []
    for kind, cycles_of_kind in (("write", timeline.writes()), ("read", timeline.reads())):
        found = [cycle for cycle in cycles_of_kind if cycle.address == word]
        if len(found) != 1:
            raise DatasheetError(f"the checker schedule has {len(found)} {kind} cycles of word {word}")
        cycles.append((kind, found[0]))

    figure, axes = new_figure(2)
    for panel, (kind, cycle) in zip(axes, cycles):
        start, stop = cycle.rise - 2e-9, cycle.rise + 8e-9
        if plot.time[0] > start or plot.time[-1] < stop:
            raise DatasheetError(f"{settings.shown(settings.checker_raw)} does not cover the {kind} of word {word}")
        inside = (plot.time >= start) & (plot.time <= stop)
        time = (plot.time[inside] - cycle.rise) * 1e9
        for vector, label in traces:
            panel.plot(time, plot[vector][inside], label=label, linewidth=1.2)
        panel.set_title(f"{kind.capitalize()} of word {word} at tt", fontsize=9)
        panel.set_xlabel("time from CLK rising (ns)", fontsize=8)
        panel.tick_params(labelsize=8)
        panel.grid(alpha=0.3)
    axes[0].set_ylabel("V", fontsize=8)
    axes[1].legend(fontsize=7, loc="center right")
    save(figure, path)


def bus(axes, level, start, stop, label, valid, edge=0.25):
    """One segment of a bus row, a hexagon when valid and hatched when not."""
    top, bottom = level + 0.3, level - 0.3
    corners = [(start, level), (start + edge, top), (stop - edge, top), (stop, level),
               (stop - edge, bottom), (start + edge, bottom)]
    axes.add_patch(Polygon(corners, closed=True, facecolor="white" if valid else "0.85",
                           edgecolor="black", hatch=None if valid else "///", linewidth=1))
    if label:
        axes.text((start + stop) / 2, level, label, ha="center", va="center", fontsize=7)


def span(axes, start, stop, level, label, side="above"):
    axes.annotate("", xy=(start, level), xytext=(stop, level),
                  arrowprops=dict(arrowstyle="<->", linewidth=0.8, shrinkA=0, shrinkB=0))
    if side == "right":
        axes.text(stop + 0.3, level, label, ha="left", va="center", fontsize=7)
    else:
        offset = 0.1 if side == "above" else -0.1
        axes.text((start + stop) / 2, level + offset, label, ha="center",
                  va="bottom" if side == "above" else "top", fontsize=7)


def plot_timing(settings, path):
    params = model_params(settings.timing_corner, settings)
    for name in ("T_ACCESS_ONE_NS", "T_WS_NS", "T_WRITE_NS"):
        if name not in params:
            raise DatasheetError(f"model parameters of {settings.timing_corner} lack {name}")
    setup, hold = schedule.T_SETUP * 1e9, schedule.T_HOLD * 1e9
    high, low = schedule.T_HIGH_MIN * 1e9, schedule.T_LOW_MIN * 1e9
    access = params["T_ACCESS_ONE_NS"]
    ws = params["T_WS_NS"]
    write = ws + params["T_WRITE_NS"]
    read = high + low
    begin, end = -4.0, read + 9.0
    rows = {"CLK": 5.2, "CE WE A D M": 3.8, "Q": 2.4, "cell q": 1.0}
    clock, inputs, data, node = rows.values()
    edge = 0.15

    figure, axes = new_figure()

    # clock
    times = [begin, 0, edge, high, high + edge, read, read + edge, read + high, read + high + edge, end]
    levels = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0]
    axes.plot(times, [clock - 0.3 + 0.6 * level for level in levels], color="black", linewidth=1.2)
    span(axes, 0, high, clock + 0.5, f"high {number(high)} ns")
    span(axes, high, read, clock + 0.5, f"low {number(low)} ns")

    # inputs
    marks = [begin, -setup, hold, read - setup, read + hold, end]
    labels = [("", False), ("write", True), ("", False), ("read", True), ("", False)]
    for (start, stop), (label, valid) in zip(zip(marks, marks[1:]), labels):
        bus(axes, inputs, start, stop, label, valid, edge=min(0.25, (stop - start) / 3))
    for rise in (0, read):
        span(axes, rise - setup, rise, inputs - 0.5, f"setup {number(setup)} ns", side="below")
        span(axes, rise, rise + hold, inputs + 0.5, f"hold {number(hold)} ns", side="right")

    # read data
    bus(axes, data, begin, read + access, "last data read", True)
    bus(axes, data, read + access, end, "word read", True)
    span(axes, read, read + access, data - 0.5, f"access {number(access)} ns", side="below")

    # written cell, past 90% at the end of the write time
    rise = (write - ws) / 0.9
    axes.plot([begin, ws, ws + rise, end], [node - 0.3, node - 0.3, node + 0.3, node + 0.3],
              color="tab:blue", linewidth=1.2)
    span(axes, 0, write, node + 0.5, f"write {number(write)} ns")

    for rise in (0, read):
        axes.axvline(rise, color="0.5", linestyle=":", linewidth=0.8)
    axes.set_xlim(begin, end)
    axes.set_ylim(node - 0.6, clock + 1.0)
    axes.set_yticks(list(rows.values()))
    axes.set_yticklabels(list(rows), fontsize=8)
    axes.tick_params(axis="x", labelsize=8)
    axes.set_xlabel(f"time from the write's CLK rising (ns), access and write at {settings.timing_corner}",
                    fontsize=8)
    for side in ("top", "right", "left"):
        axes.spines[side].set_visible(False)
    save(figure, path)


def plot_leakage(settings, path):
    points = read_leakage(settings)
    processes = list(dict.fromkeys(process for process, _, _ in points))
    supplies = sorted({vdd for _, vdd, _ in points})
    figure, axes = new_figure()
    styles = ("-", "--", ":", "-.")
    for index, process in enumerate(processes):
        for vdd in sorted({vdd for name, vdd, _ in points if name == process}):
            temps = sorted(temp for name, supply, temp in points if name == process and supply == vdd)
            currents = [points[(process, vdd, temp)]["i_standby_ua"] for temp in temps]
            label = f"{process}, {number(vdd)} V" if len(processes) > 1 else f"{number(vdd)} V"
            axes.plot(temps, currents, styles[index % len(styles)], color=f"C{supplies.index(vdd)}",
                      marker="o", markersize=3, label=label)
    if min(point["i_standby_ua"] for point in points.values()) > 0:
        axes.set_yscale("log")
        labels = ticker.FuncFormatter(lambda value, _: f"{value:g}")
        axes.yaxis.set_major_formatter(labels)
        axes.yaxis.set_minor_formatter(labels)
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("standby leakage (uA)", fontsize=8)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, path)


def plot_leakage_vdda(settings, path):
    rows = leakage_vdda_rows(settings)
    figure, axes = new_figure()
    for index, (corner, levels) in enumerate(rows.items()):
        vdda = [level[0] for level in levels]
        axes.plot(vdda, [max(level[1], level[2]) for level in levels], "-", color=f"C{index}", marker="o",
                  markersize=3, label=corner)
        axes.plot(vdda, [level[3] for level in levels], "--", color=f"C{index}", linewidth=1,
                  label=f"{corner}, VDD alone")
    shown = [value for levels in rows.values() for level in levels for value in (max(level[1:3]), level[3])]
    if min(shown) > 0:
        axes.set_yscale("log")
        labels = ticker.FuncFormatter(lambda value, _: f"{value:g}")
        axes.yaxis.set_major_formatter(labels)
        axes.yaxis.set_minor_formatter(labels)

    # retention level
    axes.axvline(schedule.RETENTION_VDDA, color="0.4", linewidth=0.8)
    axes.text(schedule.RETENTION_VDDA, 0.98, " retention", transform=axes.get_xaxis_transform(),
              ha="left", va="top", fontsize=7, color="0.3")

    axes.set_xlabel("VDDA (V), clock stopped low", fontsize=8)
    axes.set_ylabel("standby current (uA)", fontsize=8)
    axes.tick_params(which="both", labelsize=7)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    save(figure, path)


def plot_layout(settings, path):
    """The drawn core as signoff checked it, rendered by the layout script."""
    if not settings.gds.is_file():
        raise DatasheetError(f"layout {settings.shown(settings.gds)} is missing")
    cells = [cell for cell in krill_core.gdstk.read_gds(str(settings.gds)).top_level() if cell.name == "krill_core"]
    if len(cells) != 1:
        raise DatasheetError(f"{settings.shown(settings.gds)} holds no top cell krill_core")
    krill_core.render(settings.gds, "krill_core", path, krill_core.CORE_LAYERS)


PLOTTERS = {
    "read_write_tt.png": plot_read_write,
    "timing.png": plot_timing,
    "leakage_temperature.png": plot_leakage,
    "leakage_vdda.png": plot_leakage_vdda,
    "core_layout.png": plot_layout,
}


# ---------------------------------------------------------------------------
# Template
# ---------------------------------------------------------------------------

def placeholders(text, settings):
    found = {}
    for index, line in enumerate(text.splitlines()):
        match = PLACEHOLDER.match(line)
        if not match:
            continue
        name = match.group(1)
        if name not in PLACEHOLDERS:
            raise DatasheetError(f"{settings.shown(settings.template)} line {index + 1}: unknown placeholder {name}")
        if name in found:
            raise DatasheetError(f"{settings.shown(settings.template)}: placeholder {name} is given twice")
        found[name] = index
    missing = [name for name in PLACEHOLDERS if name not in found]
    if missing:
        raise DatasheetError(f"{settings.shown(settings.template)} lacks the placeholders "
                             + ", ".join(f"<!-- {name} -->" for name in missing))
    return found


def check_images(text, settings):
    linked = IMAGE.findall(text)
    names = {Path(link).name for link in linked}
    for name in settings.kept_plots + settings.drawn_plots:
        if name not in names:
            raise DatasheetError(f"{settings.shown(settings.template)} does not show {name}")
    for link in linked:
        if not (settings.output.parent / link).is_file():
            raise DatasheetError(f"{settings.shown(settings.template)} shows {link}, "
                                 f"which is not in {settings.shown(settings.output.parent)}")


def header(settings):
    inputs = [settings.shown(configuration.run) for configuration in settings.configurations]
    inputs += [settings.shown(settings.model), settings.shown(settings.leakage), settings.shown(settings.leakage_vdda),
               settings.shown(settings.pending)]
    return [f"<!-- Generated by doc/make_datasheet.py from {settings.shown(settings.template)} and the run outputs "
            f"in {', '.join(inputs)}. -->",
            "<!-- Do not edit by hand: change the template or run again, then make datasheet. -->", ""]


BLOCKS = {
    "figures": figures_block,
    "sigma": sigma_block,
    "model_parameters": model_block,
    "leakage": leakage_block,
    "leakage_vdda": leakage_vdda_block,
    "faults": faults_block,
    "area": area_block,
    "pending": pending_block,
    "run": run_block,
}


def generate(settings):
    text = read_text(settings.template, settings)
    found = placeholders(text, settings)
    blocks = {name: BLOCKS[name](settings) for name in PLACEHOLDERS}
    for name in settings.kept_plots:
        if not (settings.plots / name).is_file():
            raise DatasheetError(f"{settings.shown(settings.plots / name)} is missing")

    settings.plots.mkdir(parents=True, exist_ok=True)
    for name in settings.drawn_plots:
        PLOTTERS[name](settings, settings.plots / name)
    check_images(text, settings)

    lines = text.splitlines()
    slots = {index: name for name, index in found.items()}
    result = header(settings)
    for index, line in enumerate(lines):
        result += blocks[slots[index]] if index in slots else [line]
    settings.output.write_text("\n".join(result) + "\n")
    return settings.output


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet and its plots from the last signoff run.")
    parser.add_argument("--root", type=Path, default=ROOT, help="project root (configurations, pending, template)")
    parser.add_argument("--build", type=Path, help="build folder of the run (default ROOT/build)")
    parser.add_argument("--model", type=Path, help="model parameters by corner (default BUILD/model)")
    parser.add_argument("--leakage", type=Path, help="leakage sweep (default ROOT/doc/leakage_sweep.csv)")
    parser.add_argument("--leakage-vdda", type=Path,
                        help="standby current against VDDA (default ROOT/doc/leakage_vdda.csv)")
    parser.add_argument("--template", type=Path, help="template (default ROOT/doc/datasheet_template.md)")
    parser.add_argument("--output", type=Path, help="datasheet (default ROOT/doc/datasheet.md)")
    parser.add_argument("--plots", type=Path, help="plot folder (default ROOT/doc/plots)")
    arguments = parser.parse_args(argv)

    settings = Settings.default(arguments.root, arguments.build)
    for name in ("model", "leakage", "leakage_vdda", "template", "output", "plots"):
        if getattr(arguments, name) is not None:
            setattr(settings, name, getattr(arguments, name))
    try:
        output = generate(settings)
    except (DatasheetError, rawfile.RawError) as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"make_datasheet: wrote {settings.shown(output)} and "
          + ", ".join(settings.shown(settings.plots / name) for name in settings.drawn_plots))
    return 0


if __name__ == "__main__":
    sys.exit(main())
