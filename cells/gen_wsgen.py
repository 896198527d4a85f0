#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_wsgen.py  Writes krill_wsgen.spice
# ---------------------------------------------------------------------------

from pathlib import Path

from netlist import NMOS, PMOS, banner, device, inverter, label, sequence_start

HERE = Path(__file__).resolve().parent

# Delay stage devices
DELAY_WIDTH   = 0.84
DELAY_LENGTH  = 1.0
CLEAR_WIDTH   = 0.84
CLEAR_LENGTH  = 0.18

# Load capacitor widths at l=1.0
LOAD_LENGTH   = 1.0
START_LOAD    = 0.5
TWS_LOAD      = 2.5
WBLE_LOAD     = 0.42
WSG_LOAD      = 0.6

# Short stage after each delay
# The NMOS is split into fingers of 0.84 um because the ss and ff models report
# a negative Eta0 for an l=0.18 NMOS of 1 um or wider.
SHARP_P       = 1.68
SHARP_N       = 0.84
SHARP_FINGERS = 2

WSG_FINGERS   = 3

# Upper NMOS of each output NAND2, as strong as the 3 um device of l=0.15 at ss_cold
OUTPUT_FINGERS = 4


def delay_stage(lines, name, out, inp, load, load_note):
    lines.append(device(f"XMP{name}", out, inp, "VDD", PMOS, DELAY_WIDTH, DELAY_LENGTH,
                        "hvt, l=1.0: slow rise that sets the delay"))
    lines.append(device(f"XMN{name}", out, inp, "VSS", NMOS, CLEAR_WIDTH, CLEAR_LENGTH,
                        "clears in a gate delay, l=0.18 for standby"))
    lines.append(device(f"XMC{name}", "VDD", out, "VDD", PMOS, load, LOAD_LENGTH, load_note))


def sharp_stage(lines, name, out, inp, note):
    lines.append(device(f"XMP{name}", out, inp, "VDD", PMOS, SHARP_P, 0.15, note))
    for finger in range(SHARP_FINGERS):
        lines.append(device(f"XMN{name}{finger}", out, inp, "VSS", NMOS, SHARP_N, CLEAR_LENGTH,
                            "two fingers: trips low on the slow rise" if finger == 0 else ""))


def output_gate(lines, name, out, inputs, note_p, note_n):
    """NAND2 ahead of an output driver.

    The upper input is low in standby, so its NMOS carries the stack's leakage at
    full drain voltage and is l=0.18 in fingers. The lower NMOS is on in standby
    and keeps l=0.15.
    """
    upper, lower = inputs
    node = f"{name.lower()}_n1"
    lines.append(device(f"XMP{name}A", out, upper, "VDD", PMOS, 2.0, 0.15, note_p))
    lines.append(device(f"XMP{name}B", out, lower, "VDD", PMOS, 2.0, 0.15))
    for finger in range(OUTPUT_FINGERS):
        lines.append(device(f"XMN{name}A{finger}", out, upper, node, NMOS, SHARP_N, CLEAR_LENGTH,
                            note_n if finger == 0 else ""))
    lines.append(device(f"XMN{name}B", node, lower, "VSS", NMOS, 3.0, 0.15, "on in standby"))


def wsgen():
    lines = banner("krill_wsgen.spice", "Self-timed write sequence generator", "cells/gen_wsgen.py")
    lines.append(".subckt krill_wsgen CLK WEN_L WLE WSG WBLE WBUSY VDD VSS")

    sequence_start(lines, "WEN_L", "wsg_offb", "wrun", "wrunb")
    label(lines, "sequence head")
    lines.append("* The stacked NMOS sets the trip of x 35 to 120 mV above the metastable point of")
    lines.append("* the start latch, so a latch left halfway at the operating point reads as a running")
    lines.append("* sequence, which resets it. With the trips close, a metastable latch could be an")
    lines.append("* operating point and set itself during the first cycle.")
    lines.append(device("XMPX", "x", "wrunb", "VDD", PMOS, 2.0, 0.15, "drives two NAND2 inputs and the chain"))
    lines.append(device("XMNX0", "x", "wrunb", "x_n1", NMOS, 0.84, CLEAR_LENGTH, "stack: trips above the latch"))
    lines.append(device("XMNX1", "x_n1", "wrunb", "VSS", NMOS, 0.84, CLEAR_LENGTH))

    label(lines, "busy flag, holds the input latches of krill_ctrl closed")
    lines.append("* Taken from wrun, which a CLK edge sets even while the end of the last write still")
    lines.append("* holds the reset, so the latches stay shut until the delayed write has run.")
    inverter(lines, "BSY1", "busyb", "wrun", 0.42, 0.42, 0.15, 0.2, "minimum",
             "minimum, off in standby; l=0.2, as w=0.42 at l=0.18 has a negative Eta0")
    inverter(lines, "BSY", "WBUSY", "busyb", 1.0, 0.42, 0.18, 0.15,
             "one NOR3 input plus wire; off in standby, l=0.18 as strong as 0.84 at l=0.15", "minimum")

    label(lines, "delay stages")
    lines.append("* Each delay is one slow rise of a capacitor through a long hvt PMOS, read by a short")
    lines.append("* inverter. A rising input clears the node within a gate delay, so the generator")
    lines.append("* restores in about 1 ns at ss_cold. A delay set by an NMOS grows only 1.3 to 1.4")
    lines.append("* times from tt to ss_cold against 1.6 for the decoder, so every timed edge is a")
    lines.append("* PMOS rise, which grows 1.7 to 1.8 times. Delay devices use l=1.0 because the")
    lines.append("* l=0.5 devices do not track the decoder, and an hvt PMOS of w=0.42 at l=0.5 or")
    lines.append("* l=0.6 is outside the ss model.")

    label(lines, "WSG start delay")
    lines.append("* Timed from xb, because a delay stage times a falling input.")
    inverter(lines, "XB", "xb", "x", 1.68, 0.84, 0.15, CLEAR_LENGTH,
             "fast clear of the start delay", "l=0.18 for standby")
    delay_stage(lines, "DS", "ds", "xb", START_LOAD, "sets WSG after the far WL")
    inverter(lines, "DSB", "wsg_onb", "ds", 1.26, 0.84, 0.15, CLEAR_LENGTH,
             "restores wsg_onb fast", "trips low on the slow rise")
    inverter(lines, "DSO", "wsg_on", "wsg_onb", SHARP_P, SHARP_N, 0.15, CLEAR_LENGTH,
             "sharp edge into the output gate", "half the PMOS width")

    label(lines, "tWS delay")
    lines.append("* To retune tWS, change the width of XMCTW. Each 0.1 um moves tWS by about 38 ps")
    lines.append("* at tt and 65 ps at ss_cold.")
    delay_stage(lines, "TW", "tw", "wsg_onb", TWS_LOAD, "sets tWS against the slowest write of 1")
    sharp_stage(lines, "STOP", "wle_offb", "tw", "sharp edge, drives two gates and a stage")

    label(lines, "WBLE stop delay")
    delay_stage(lines, "DW", "dw", "wle_offb", WBLE_LOAD, "minimum: sets WBLE after the far WL falls")
    sharp_stage(lines, "DWO", "wbl_offb", "dw", "sharp edge into the output gate")

    label(lines, "WSG stop delay")
    delay_stage(lines, "DG", "dg", "wbl_offb", WSG_LOAD, "sets WSG after WBL is high, also at ff_hot")
    sharp_stage(lines, "DGO", "wsg_offb", "dg", "sharp edge into the output gate and the latch")

    label(lines, "WLE output")
    output_gate(lines, "WLEG", "wleb", ["x", "wle_offb"], "drives 18 fF of driver gate",
                "four fingers of l=0.18: off in standby, sharp WLE rise")
    for finger in range(2):
        inverter(lines, f"WLE{finger}", "WLE", "wleb", 4.0, 2.0, 0.15, 0.15,
                 "two fingers: 16 rowdec NAND2 inputs and 30 fF" if finger == 0 else "")

    label(lines, "WBLE output")
    output_gate(lines, "WBLG", "wbleb", ["x", "wbl_offb"], "drives 18 fF of driver gate",
                "four fingers of l=0.18: off in standby, sharp WBLE rise")
    for finger in range(2):
        inverter(lines, f"WBLE{finger}", "WBLE", "wbleb", 4.0, 2.0, 0.15, 0.15,
                 "two fingers: 16 wbldrv inputs and 30 fF" if finger == 0 else "")

    label(lines, "WSG output")
    output_gate(lines, "WSGG", "wsgb", ["wsg_on", "wsg_offb"], "drives 27 fF of driver gate",
                "four fingers of l=0.18: off in standby, sharp WSG rise")
    for finger in range(WSG_FINGERS):
        inverter(lines, f"WSG{finger}", "WSG", "wsgb", 4.0, 2.0, 0.15, 0.15,
                 "three fingers: 16 wsgate inputs and 30 fF" if finger == 0 else "")

    lines += ["", ".ends krill_wsgen"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "krill_wsgen.spice").write_text(wsgen())
