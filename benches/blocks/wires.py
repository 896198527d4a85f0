# ---------------------------------------------------------------------------
# wires.py  Wire estimates of the block benches scaled by the passive corner
# ---------------------------------------------------------------------------
"""Rewrites each fixed R and C of a typed-out block bench as its estimate
times kwr or kwc. Every corner of blocks.toml sets both: 1 at the five
corners of the specification, and the kit's OpenRCX spread of metal 1 at the
crossings (0.82 and 1.33 on resistance, 0.82 and 1.28 on capacitance, min and
max against nom). The gate share of a load is scaled with its wire, which
widens the spread a little."""

import re

ELEMENT = re.compile(r"^(?P<head>(?P<kind>[RC])\w*\s+\S+\s+\S+\s+)(?P<value>[0-9.]+)(?P<unit>[fp]?)\s*$",
                     re.IGNORECASE)
UNIT = {"": "", "f": "e-15", "p": "e-12"}


def scale_wires(text):
    """Return text with each fixed resistor and capacitor scaled by the corner."""
    lines = []
    for line in text.split("\n"):
        match = ELEMENT.match(line)
        if match:
            factor = "kwr" if match["kind"].upper() == "R" else "kwc"
            value = match["value"] + UNIT[match["unit"].lower()]
            line = f"{match['head']}{{{value}*{factor}}}"
        lines.append(line)
    return "\n".join(lines)
