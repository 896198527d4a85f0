#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# lump_couplings.py  Grounds the small coupling capacitors of an extraction
# ---------------------------------------------------------------------------
"""python3 layout/lump_couplings.py EXTRACTED LUMPED

Every coupling capacitor below THRESHOLD_F is moved to ground at both of its
nets, and the ground capacitance of each net is merged into one capacitor.
No net loses capacitance. The macro benches simulate this netlist, because the
thousands of attofarad couplings of the full extraction cost a third of a
macro run in matrix fill and gain nothing that a bench measures.
"""

import sys
from collections import defaultdict
from pathlib import Path

THRESHOLD_F = 50e-18
GROUND = ("0", "VSS", "GND")


def lump(text):
    """Returns the lumped netlist and (capacitors kept, capacitors grounded, total farads)."""
    lines = text.split("\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt in the extracted netlist")
    ground = defaultdict(float)
    out = []
    kept = grounded = 0
    total = 0.0
    ends = 0
    for line in lines:
        words = line.split()
        if words and words[0][0] in "cC":
            if len(words) < 4:
                raise ValueError(f"capacitor line with too few fields: {line!r}")
            first, second = words[1], words[2]
            try:
                farads = float(words[3])
            except ValueError:
                raise ValueError(f"capacitor value is not a number in farads: {line!r}") from None
            total += farads
            if second.upper() in GROUND or first.upper() in GROUND:
                ground[first if second.upper() in GROUND else second] += farads
            elif farads < THRESHOLD_F:
                ground[first] += farads
                ground[second] += farads
                grounded += 1
            else:
                out.append(line)
                kept += 1
            continue
        if line.lower().startswith(".ends"):
            ends += 1
            for index, (net, farads) in enumerate(sorted(ground.items())):
                out.append(f"Clump{index} {net} VSS {farads:.6g}")
            ground.clear()
        out.append(line)
    if ends == 0:
        raise ValueError("no .ends in the extracted netlist")
    return "\n".join(out), (kept, grounded, total)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n")[0], file=sys.stderr)
        return 2
    try:
        text, (kept, grounded, total) = lump(Path(argv[1]).read_text())
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    print(f"{argv[2]}: {kept} couplings kept, {grounded} grounded, {total * 1e15:.1f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
