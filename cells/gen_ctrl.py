#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_ctrl.py  Writes krill_ctrl.spice
# ---------------------------------------------------------------------------

from pathlib import Path

from netlist import banner, inverter, label, nand, nor, ruled_title, wrapped_ports

HERE = Path(__file__).resolve().parent

LATCH = "sky130_fd_sc_hd__dlxtn_1"


def latch(name, data, gate, out):
    return f"{name:<7}{data:<7}{gate:<7}VSS    VSS    VDD    VDD    {out:<7}{LATCH}"


def ctrl():
    lines = banner("krill_ctrl.spice", "Input latches and read sequence", "cells/gen_ctrl.py")
    ports = (["CLK", "CE", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]
             + [f"M{i}" for i in range(16)] + [f"AL{i}" for i in range(4)] + [f"DL{i}" for i in range(16)]
             + [f"ML{i}" for i in range(16)] + ["WEN_L", "WBUSY", "RLE", "PCHN", "LEN", "VDD", "VSS"])
    lines += wrapped_ports(".subckt krill_ctrl", ports, width=100)

    ruled_title(lines, "Input latches")
    label(lines, "latch gate, closed from CLK rising until both sequences have ended")
    lines.append("* The gate is held by the sequences, not by CLK, so CLK may fall before a read or")
    lines.append("* write is done without the address, data or mask moving under it.")
    nor(lines, "OP", "open", ["CLK", "rbusy", "WBUSY"], 1.26, 0.84, 0.15, 0.15,
        "three-high stack, opens the latches late", "CLK closes them fast into two gate drivers")
    inverter(lines, "LG", "lgn", "open", 1.26, 0.84, 0.15, 0.15, "six GATE_N pins and wire", "")

    label(lines, "address and command, every cycle")
    for i in range(4):
        lines.append(latch(f"XLA{i}", f"A{i}", "lgn", f"AL{i}"))
    lines.append(latch("XLCE", "CE", "lgn", "cel"))
    lines.append(latch("XLWE", "WE", "lgn", "wel"))

    label(lines, "data and mask gate, open only before a write")
    lines.append("* CE and WE are taken here before their latches, so they need the same setup to CLK as the address.")
    lines.append("* One stage from open, so the latches close well inside the hold time.")
    nand(lines, "WG", "dmgn", ["open", "CE", "WE"], 2.0, 1.5, 0.15, 0.15,
         "32 GATE_N pins, about 60 fF, closes fast", "three-high stack, opens before the setup time")

    label(lines, "data and mask")
    for i in range(16):
        lines.append(latch(f"XLD{i}", f"D{i}", "dmgn", f"DL{i}"))
    for i in range(16):
        lines.append(latch(f"XLM{i}", f"M{i}", "dmgn", f"ML{i}"))

    ruled_title(lines, "Write enable")
    nand(lines, "WN", "wenb", ["cel", "wel"], 0.42, 0.42, 0.15, 0.18, "minimum", "minimum")
    inverter(lines, "WN", "WEN_L", "wenb", 0.84, 0.42, 0.15, 0.18, "one wsgen input plus wire", "minimum")

    ruled_title(lines, "Read sequence")
    lines.append("XRD       CLK        cel        wel        rbusy      RLE        PCHN       LEN        VDD  VSS  krill_rdseq")
    lines += ["", ".ends krill_ctrl"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "krill_ctrl.spice").write_text(ctrl())
