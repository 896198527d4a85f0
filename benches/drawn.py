#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# drawn.py  Runs a slice deck around the drawn cell
# ---------------------------------------------------------------------------
"""Run by signoff as the command of a slice bench, once for each corner and
sample: python3 benches/drawn.py BENCH

The slice decks place krill_bitcell_drawn in their columns: the devices of the
far cell of the extracted core, under the schematic's names, with every
capacitor on its inner nets. It is written here from the netlist that signoff
gives, so the slices judge the cell as drawn.
"""

import importlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "measure"))

import spice  # noqa: E402
from rawfile import RawError, read_plot  # noqa: E402
from report import emit, signoff_file  # noqa: E402
from waves import MeasureError  # noqa: E402

PORTS = ["WL", "RWL", "WS", "WSDN", "WBL", "RBL", "VDDA", "VSS"]


class DrawnError(Exception):
    pass


def drawn_cell(blocks):
    if "krill_core" not in blocks:
        raise DrawnError("the netlist has no krill_core, so the drawn cell is unknown")
    devices, capacitors = spice.drawn_cell(blocks["krill_core"], spice.flat(blocks, "krill_bitcell"), *spice.FAR_CELL)
    return spice.plain("krill_bitcell_drawn", PORTS, devices, capacitors)


def main(argv):
    if len(argv) != 2:
        raise DrawnError("usage: drawn.py BENCH")
    bench = argv[1]
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    cell = folder / "krill_bitcell_drawn.spice"
    cell.write_text("\n".join(drawn_cell(spice.read_netlist(netlist))) + "\n")
    deck = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    run = folder / f"{bench}.sp"
    run.write_text("\n".join([deck[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{cell}"']
                             + deck[1:]))
    log = folder / f"{bench}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|doAnalyses", text, re.M):
        raise DrawnError(f"ngspice failed on {run}; see {log}")
    measure = importlib.import_module(bench).measure
    emit(measure(read_plot(folder / f"{bench}.raw", "transient")))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DrawnError, MeasureError, RawError, spice.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
