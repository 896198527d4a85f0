#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_ctrl.py  Writes krill_ctrl.spice
# ---------------------------------------------------------------------------

from pathlib import Path

from netlist import NMOS, PMOS, banner, device, inverter, label, nand, ruled_title, wrapped_ports

HERE = Path(__file__).resolve().parent

LATCH = "krill_latch"


def latch(name, data, gate, gate_n, out):
    return f"{name:<7}{data:<7}{gate:<7}{gate_n:<7}{out:<7}VDD    VSS    {LATCH}"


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
    lines.append("* The NMOS are l=0.18, so that the off ones leak little while the clock is stopped low.")
    lines.append(device("XMPOPA", "open", "CLK", "op_p1", PMOS, 1.26, 0.15, "three-high stack, opens the latches late"))
    lines.append(device("XMPOPB", "op_p1", "rbusy", "op_p2", PMOS, 1.26, 0.15))
    lines.append(device("XMPOPC", "op_p2", "WBUSY", "VDD", PMOS, 1.26, 0.15))
    for finger in range(2):
        lines.append(device(f"XMNOPA{finger}", "open", "CLK", "VSS", NMOS, 0.84, 0.18,
                            "two fingers: CLK closes the latches fast, into six G pins and two gates"
                            if finger == 0 else ""))
    lines.append(device("XMNOPB", "open", "rbusy", "VSS", NMOS, 0.84, 0.18))
    lines.append(device("XMNOPC", "open", "WBUSY", "VSS", NMOS, 0.84, 0.18))
    inverter(lines, "LG", "lgn", "open", 1.5, 0.84, 0.18, 0.18,
             "six GN pins and wire; l=0.18 for standby, as strong as 1.26 at l=0.15", "")

    label(lines, "address and command, every cycle")
    lines.append("* G is open itself, which falls one stage ahead of lgn as the latches close.")
    for i in range(4):
        lines.append(latch(f"XLA{i}", f"A{i}", "open", "lgn", f"AL{i}"))
    lines.append(latch("XLCE", "CE", "open", "lgn", "cel"))
    lines.append(latch("XLWE", "WE", "open", "lgn", "wel"))

    label(lines, "data and mask gate, open only before a write")
    lines.append("* CE and WE are taken here before their latches, so they need the same setup to CLK as the address.")
    lines.append("* The NMOS stack is off in standby, so each of its devices is two fingers of 0.84 um at l=0.18.")
    lines.append("* open is at the foot: CE and WE fall after a write, and with open on top they would kick the")
    lines.append("* stack's nodes below VSS, where the top device conducts some 0.8 nA 100 ns later at ff_hot.")
    for index, gate in enumerate(("open", "CE", "WE")):
        lines.append(device(f"XMPWG{'ABC'[index]}", "dmoff", gate, "VDD", PMOS, 2.0, 0.15,
                            "closes fast into the two gate drivers" if index == 0 else ""))
    for index, (gate, drain, source) in enumerate((("CE", "dmoff", "wg_n1"), ("WE", "wg_n1", "wg_n2"),
                                                   ("open", "wg_n2", "VSS"))):
        for finger in range(2):
            lines.append(device(f"XMNWG{'BCA'[index]}{finger}", drain, gate, source, NMOS, 0.84, 0.18,
                                "three-high stack, opens before the setup time"
                                if index == 0 and finger == 0 else ""))

    label(lines, "gate drivers of the data and mask latches")
    lines.append("* The NAND3 drives only dmg, so G of all 32 latches falls two stages after open, and GN")
    lines.append("* rises one stage later. With GN taken from the NAND3 and G from it through one more")
    lines.append("* inverter, G fell 0.5 ns after CLK at ss_cold, and a rising D or M was taken up to")
    lines.append("* 0.3 ns after CLK.")
    inverter(lines, "DG", "dmg", "dmoff", 2.5, 1.5, 0.18, 0.15,
             "32 G pins and wire, about 50 fF; off in standby, l=0.18", "on in standby: G falls fast as the latches close")
    lines.append(device("XMPDGN", "dmgn", "dmg", "VDD", PMOS, 4.0, 0.15,
                        "32 GN pins and wire, about 60 fF; on in standby"))
    for finger in range(2):
        lines.append(device(f"XMNDGN{finger}", "dmgn", "dmg", "VSS", NMOS, 0.84, 0.18,
                            "two fingers, off in standby, open the latches before a write" if finger == 0 else ""))

    label(lines, "data and mask")
    for i in range(16):
        lines.append(latch(f"XLD{i}", f"D{i}", "dmg", "dmgn", f"DL{i}"))
    for i in range(16):
        lines.append(latch(f"XLM{i}", f"M{i}", "dmg", "dmgn", f"ML{i}"))

    ruled_title(lines, "Write enable")
    nand(lines, "WN", "wenb", ["cel", "wel"], 0.42, 0.42, 0.15, 0.18, "minimum", "minimum")
    inverter(lines, "WN", "WEN_L", "wenb", 1.0, 0.42, 0.18, 0.18,
             "one wsgen input plus wire; off in standby, l=0.18 as strong as 0.84 at l=0.15", "minimum")

    ruled_title(lines, "Read sequence")
    lines.append("XRD       CLK        cel        wel        rbusy      RLE        PCHN       LEN        VDD  VSS  krill_rdseq")
    lines += ["", ".ends krill_ctrl"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "krill_ctrl.spice").write_text(ctrl())
