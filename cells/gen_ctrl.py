#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_ctrl.py  Writes krill_ctrl.spice and krill_rdseq.spice
# ---------------------------------------------------------------------------

from pathlib import Path

from netlist import banner, inverter, label, nand, nor, ruled_title, sequence_start, wrapped_ports

HERE = Path(__file__).resolve().parent

LATCH = "sky130_fd_sc_hd__dlxtn_1"


def latch(name, data, gate, out):
    return f"{name:<7}{data:<7}{gate:<7}VSS    VSS    VDD    VDD    {out:<7}{LATCH}"


# Read delay chain: stage, input, output, PMOS width, PMOS length, NMOS length
# and notes. Stages 2, 4 and 6 use a 0.84 um PMOS because the kit's ss model
# has no bin for pfet_01v8_hvt at w=0.42 with l=0.5 or l=0.6.
CHAIN = [
    ("1", "x",   "c1b", 0.42, 1.0,  1.0,  "long l",                   "long l"),
    ("2", "c1b", "c2",  0.84, 1.0,  1.0,  "long l: sets LEN open; w=0.42 at l=0.6 is outside the ss model",
                                          "long l"),
    ("3", "c2",  "c3b", 0.42, 1.0,  2.0,  "long l",                   "longer l: sets LEN close"),
    ("4", "c3b", "c4",  0.84, 0.5,  0.18, "sharpens the slow edge; w=0.42 at l=0.5 is outside the ss model",
                                          "minimum"),
    ("5", "c4",  "c5b", 0.42, 0.15, 0.18, "minimum",                  "minimum"),
    ("6", "c5b", "c6",  0.84, 1.0,  0.18, "sets RLE fall after LEN; w/l of 0.42/0.5, which the ss model refuses",
                                          "minimum"),
    ("7", "c6",  "c7b", 0.42, 0.15, 0.18, "minimum",                  "minimum"),
    ("8", "c7b", "c8",  0.42, 2.0,  0.18, "sets PCHN fall after RWL", "minimum"),
    ("9", "c8",  "c9b", 0.42, 0.15, 0.18, "minimum",                  "minimum"),
]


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


def rdseq():
    lines = banner("krill_rdseq.spice", "Self-timed read sequence", "cells/gen_ctrl.py")
    lines.append(".subckt krill_rdseq CLK CEL WEL RBUSY RLE PCHN LEN VDD VSS")

    label(lines, "read enable, CE AND NOT WE as latched")
    inverter(lines, "CEB", "celb", "CEL", 0.42, 0.42, 0.15, 0.18, "minimum", "minimum")
    nor(lines, "RD", "rden", ["celb", "WEL"], 0.84, 0.42, 0.15, 0.18, "stack of two", "minimum")
    sequence_start(lines, "rden", "c9b", "rrun", "rrunb")

    label(lines, "sequence head")
    inverter(lines, "X", "x", "rrunb", 1.26, 0.63, 0.15, 0.18, "chain head and two NAND2", "half the PMOS width")

    label(lines, "busy flag, holds the input latches closed")
    lines.append("* Taken from rrun, which a CLK edge sets even while the end of the last read still")
    lines.append("* holds the reset, so the latches stay shut until the delayed read has run.")
    inverter(lines, "BSY1", "busyb", "rrun", 0.42, 0.42, 0.15, 0.18, "minimum", "minimum")
    inverter(lines, "BSY", "RBUSY", "busyb", 0.84, 0.42, 0.15, 0.18, "one NOR3 input plus wire", "minimum")

    label(lines, "delay chain")
    lines.append("* Tap delays are set by the long device on the edge that a read start drives through each stage")
    lines.append("* (PMOS in c2, c4, c6 and c8, NMOS in c3b). The other side restores the chain once c9b has")
    lines.append("* reset the start latch.")
    for stage, inp, out, width_p, length_p, length_n, note_p, note_n in CHAIN:
        inverter(lines, "D" + stage, out, inp, width_p, 0.42, length_p, length_n, note_p, note_n)

    label(lines, "latch enable, c2 AND NOT c5")
    nand(lines, "LE", "lenb", ["c2", "c5b"], 0.84, 0.84, 0.15, 0.18, "2x: drives the LEN driver", "2x for the stack")
    inverter(lines, "LE", "LEN", "lenb", 2.0, 1.0, 0.15, 0.18, "16 sense inputs plus 30 fF", "half the PMOS width")

    label(lines, "read wordline enable, x AND NOT c7")
    nand(lines, "RE", "rleb", ["x", "c7b"], 0.84, 0.84, 0.15, 0.18, "2x: drives the RLE driver", "2x for the stack")
    inverter(lines, "RE", "RLE", "rleb", 2.0, 1.0, 0.15, 0.18, "16 NAND2 inputs plus 30 fF", "half the PMOS width")

    label(lines, "precharge release, x AND NOT c9")
    nand(lines, "PC", "pchb", ["x", "c9b"], 0.84, 0.84, 0.15, 0.18, "2x: drives the PCHN driver", "2x for the stack")
    inverter(lines, "PC", "PCHN", "pchb", 3.0, 1.5, 0.15, 0.18, "16 precharge gates plus 30 fF",
             "half the PMOS width")

    lines += ["", ".ends krill_rdseq"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "krill_ctrl.spice").write_text(ctrl())
    (HERE / "krill_rdseq.spice").write_text(rdseq())
