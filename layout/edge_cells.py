#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# edge_cells.py  Extracted loads of cells at the array's edges
# ---------------------------------------------------------------------------
"""python3 layout/edge_cells.py [EXTRACTED]

Prints, for cells at the array's edges, beside a strap and inside, the
capacitance on each inner net with its largest couplings, and the extracted
geometry of every device. EXTRACTED defaults to the full extraction.
"""

import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "measure"))

import spice  # noqa: E402

EXTRACTED = ROOT / "build/extracted/krill_core.spice"
SCHEMATIC = ROOT / "cells/krill_bitcell.spice"

ROWS = 16
COLUMNS = 16
STRAP_EVERY = 4
INNER = ("q", "qb", "n", "r", "xl_f")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
SHOWN = 7

# Places compared, by (column, row). The cell's left side carries RBL and the
# pull-ups, its right side WBL and WS, so a strap on the left and one on the
# right are different neighbours. Even rows share VSS below, odd rows VSS above.
PLACES = (
    ("inner, even row",              (1, 8)),
    ("inner, odd row",               (2, 7)),
    ("strap on the left",            (4, 8)),
    ("strap on the right",           (3, 8)),
    ("array edge, left",             (0, 8)),
    ("array edge, right",            (15, 8)),
    ("bottom row, above the gates",  (1, 0)),
    ("top row",                      (2, 15)),
    ("corner, bottom left",          (0, 0)),
    ("far cell, top right",          (15, 15)),
)


def place_of(column, row):
    """The kind of place a cell has, from its neighbours."""
    sides = []
    if column % STRAP_EVERY == 0:
        sides.append("array edge left" if column == 0 else "strap left")
    if column % STRAP_EVERY == STRAP_EVERY - 1:
        sides.append("array edge right" if column == COLUMNS - 1 else "strap right")
    if row == 0:
        sides.append("bottom")
    if row == ROWS - 1:
        sides.append("top")
    return ", ".join(sides) or "inner"


# ===========================================================================
# Extraction
# ===========================================================================
def local(net, column, row):
    """A net of cell (column, row) by its cell name; others as they are."""
    prefix = f"xc{column}_xr{row}_"
    lower = net.lower()
    if lower.startswith(prefix):
        return lower[len(prefix):]
    named = {f"wl{row}": "WL", f"rwl{row}": "RWL", f"ws{column}": "WS", f"wsdn{column}": "WSDN",
             f"wbl{column}": "WBL", f"rbl{column}": "RBL", "vss": "VSS", "vdda": "VDDA", "vdd": "VDD"}
    return named.get(lower, net)


def couplings(core):
    """Capacitors by net pair, in farads, over the whole core."""
    pairs = defaultdict(float)
    for line in core.lines:
        words = line.split()
        if words[0].upper().startswith("C") and len(words) >= 4:
            pairs[(words[1].lower(), words[2].lower())] += float(words[3])
    return pairs


def node_loads(pairs, column, row):
    """Total capacitance and each coupling of the cell's inner nets."""
    prefix = f"xc{column}_xr{row}_"
    loads = {net: defaultdict(float) for net in INNER}
    for (first, second), farads in pairs.items():
        for near, far in ((first, second), (second, first)):
            if near.startswith(prefix) and near[len(prefix):] in loads:
                loads[near[len(prefix):]][local(far, column, row)] += farads
    for net, found in loads.items():
        if not found:
            raise spice.NetlistError(f"no capacitor on {prefix}{net}: the extraction does not hold this cell")
    return loads


def geometry(core, schematic, column, row):
    """Extracted geometry by device, the fingers of one device as a sorted set,
    because Magic lists them in no fixed order."""
    devices, _ = spice.drawn_cell(core, schematic, column, row)
    found = defaultdict(list)
    for item in devices:
        found[item.name.rstrip("0123456789")].append(tuple(float(item.params[key]) for key in GEOMETRY))
    return {name: sorted(fingers) for name, fingers in found.items()}


# ===========================================================================
# Report
# ===========================================================================
def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else EXTRACTED
    blocks = spice.read_netlist(path)
    if "krill_core" not in blocks:
        raise spice.NetlistError(f"{path} has no krill_core")
    core = blocks["krill_core"]
    schematic = spice.flat(spice.read_netlist(SCHEMATIC), "krill_bitcell")
    pairs = couplings(core)
    reference_loads = node_loads(pairs, *PLACES[0][1])

    print(f"Extraction {path}")
    print()
    print("Capacitance on the inner nets (fF), and the change against the inner cell of an even row")
    print(f"{'place':30s} {'cell':>8s}" + "".join(f" {net:>14s}" for net in INNER))
    for name, (column, row) in PLACES:
        loads = node_loads(pairs, column, row)
        cells = []
        for net in INNER:
            total = sum(loads[net].values())
            reference = sum(reference_loads[net].values())
            cells.append(f"{total * 1e15:7.3f} {100 * (total / reference - 1):+5.1f}%")
        print(f"{name:30s} {f'c{column} r{row}':>8s}" + "".join(f" {cell:>14s}" for cell in cells))

    print()
    print(f"Largest {SHOWN} couplings of q and qb (aF); nets of other cells keep their extracted names")
    for name, (column, row) in PLACES:
        loads = node_loads(pairs, column, row)
        for net in ("q", "qb"):
            largest = sorted(loads[net].items(), key=lambda item: -item[1])[:SHOWN]
            text = ", ".join(f"{other} {farads * 1e18:.0f}" for other, farads in largest)
            print(f"{f'c{column} r{row}':>8s} {net:3s} {text}")

    print()
    print(f"Device geometry (um, um2) of {PLACES[0][0]} c{PLACES[0][1][0]} r{PLACES[0][1][1]}, "
          "and every cell that differs")
    reference = geometry(core, schematic, *PLACES[0][1])
    print(f"{'device':8s}" + "".join(f" {key:>7s}" for key in GEOMETRY))
    for device, fingers in sorted(reference.items()):
        for finger in fingers:
            print(f"{device:8s}" + "".join(f" {value:7g}" for value in finger))
    differing = 0
    for column in range(COLUMNS):
        for row in range(ROWS):
            for device, fingers in sorted(geometry(core, schematic, column, row).items()):
                if fingers != reference[device]:
                    differing += 1
                    print(f"c{column} r{row} ({place_of(column, row)}) {device} {fingers}")
    print(f"{differing} devices of the {ROWS * COLUMNS} cells differ; Magic writes only "
          + ", ".join(GEOMETRY))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, spice.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
