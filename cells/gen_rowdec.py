#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_rowdec.py  Writes krill_rowdec.spice
# ---------------------------------------------------------------------------

from pathlib import Path

from netlist import NMOS, PMOS, banner, device, label, wrapped_ports

HERE = Path(__file__).resolve().parent

ROWS = 16


def rowdec():
    lines = banner("krill_rowdec.spice", "Row decoder with WL and RWL drivers", "cells/gen_rowdec.py")
    ports = (["A0", "A1", "A2", "A3", "WLE", "RLE"] + [f"WL{row}" for row in range(ROWS)]
             + [f"RWL{row}" for row in range(ROWS)] + ["VDD", "VSS"])
    lines += wrapped_ports(".subckt krill_rowdec", ports)

    label(lines, "address inverters")
    for bit in range(4):
        first = bit == 0
        lines.append(device(f"XMPA{bit}", f"a{bit}b", f"A{bit}", "VDD", PMOS, 1.0, 0.18,
                            "drives two predecoder inputs; l=0.18 for standby, as strong as 0.84 at l=0.15"
                            if first else ""))
        lines.append(device(f"XMNA{bit}", f"a{bit}b", f"A{bit}", "VSS", NMOS, 0.42, 0.18,
                            "l=0.18: low leakage, off path" if first else ""))

    for group, (low_bit, high_bit), prefix in ((0, (0, 1), "pl"), (1, (2, 3), "ph")):
        label(lines, "predecoder A1 A0" if group == 0 else "predecoder A3 A2")
        tag = prefix.upper()
        for code in range(4):
            x = f"A{low_bit}" if code & 1 else f"a{low_bit}b"
            y = f"A{high_bit}" if code & 2 else f"a{high_bit}b"
            out = f"{prefix}{code}"
            stack = f"{prefix}{code}n"
            first = group == 0 and code == 0
            lines.append(device(f"XMP{tag}{code}A", out, x, "VDD", PMOS, 1.0, 0.18,
                                "drives four NOR2 inputs and wire; l=0.18: off on the selected code"
                                if first else ""))
            lines.append(device(f"XMP{tag}{code}B", out, y, "VDD", PMOS, 1.0, 0.18))
            lines.append(device(f"XMN{tag}{code}A", out, x, stack, NMOS, 0.84, 0.18,
                                "stack of two, l=0.18 for leakage" if first else ""))
            lines.append(device(f"XMN{tag}{code}B", stack, y, "VSS", NMOS, 0.84, 0.18))

    label(lines, "row select NOR2")
    for row in range(ROWS):
        first = row == 0
        low = f"pl{row & 3}"
        high = f"ph{row >> 2}"
        lines.append(device(f"XMPS{row}A", f"sel{row}", low, f"sel{row}p", PMOS, 1.5, 0.18,
                            "stack of two, three times the NMOS; l=0.18 for standby, as strong as 1.26 at l=0.15"
                            if first else ""))
        lines.append(device(f"XMPS{row}B", f"sel{row}p", high, "VDD", PMOS, 1.5, 0.18))
        lines.append(device(f"XMNS{row}A", f"sel{row}", low, "VSS", NMOS, 0.42, 0.18,
                            "minimum, l=0.18: off in standby" if first else ""))
        lines.append(device(f"XMNS{row}B", f"sel{row}", high, "VSS", NMOS, 0.42, 0.18))

    fall_notes = {"WL": "on in standby, fast fall for WBLE order",
                  "RWL": "on in standby, fast fall ends the read"}
    for line_name, enable in (("WL", "WLE"), ("RWL", "RLE")):
        label(lines, f"{line_name} gate and driver")
        net = line_name.lower()
        for row in range(ROWS):
            first = row == 0
            gate_out = f"{net}b{row}"
            stack = f"{net}n{row}"
            lines.append(device(f"XMP{line_name}{row}A", gate_out, enable, "VDD", PMOS, 1.0, 0.15,
                                "drives the line driver input, 7 fF" if first else ""))
            lines.append(device(f"XMP{line_name}{row}B", gate_out, f"sel{row}", "VDD", PMOS, 1.0, 0.15))
            lines.append(device(f"XMN{line_name}{row}A", gate_out, enable, stack, NMOS, 0.84, 0.18,
                                f"{enable} on top: it switches last; l=0.18, as it holds the stack's voltage in standby"
                                if first else ""))
            lines.append(device(f"XMN{line_name}{row}B", stack, f"sel{row}", "VSS", NMOS, 1.0, 0.15,
                                "stack of two, as wide as the PMOS" if first else ""))
            lines.append(device(f"XMP{line_name}{row}", f"{line_name}{row}", gate_out, "VDD", PMOS, 3.0, 0.15,
                                "hvt: off in standby, 50 fF line in 0.2 ns" if first else ""))
            lines.append(device(f"XMN{line_name}{row}", f"{line_name}{row}", gate_out, "VSS", NMOS, 1.5, 0.15,
                                fall_notes[line_name] if first else ""))

    lines += ["", ".ends krill_rowdec"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "krill_rowdec.spice").write_text(rowdec())
