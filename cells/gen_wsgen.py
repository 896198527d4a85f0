#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_wsgen.py  Writes krill_wsgen.spice
# ---------------------------------------------------------------------------

from pathlib import Path

from netlist import banner, inverter, label, nand, sequence_start

HERE = Path(__file__).resolve().parent

# Chain lengths in inverter pairs, and channel length of their devices
START_PAIRS = 6
START_LENGTH = 0.25
COARSE_PAIRS = 1
COARSE_LENGTH = 1.0
TWS_PAIRS = 5
TWS_SPARE_PAIRS = 2
TWS_LENGTH = 0.25
WBLE_PAIRS = 5
WBLE_LENGTH = 0.25
WSG_PAIRS = 5
WSG_LENGTH = 0.25

WSG_FINGERS = 3


def chain(lines, prefix, source, pairs, length, last=None):
    previous = source
    for stage in range(1, pairs + 1):
        middle = f"{prefix}{stage}b"
        out = last if last and stage == pairs else f"{prefix}{stage}"
        tag = f"{prefix.upper()}{stage}"
        first = stage == 1
        inverter(lines, f"{tag}A", middle, previous, 0.42, 0.42, length, length,
                 f"hvt, l={length}: cheap delay, low leakage" if first else "",
                 f"l={length}: cheap delay, low leakage" if first else "")
        if last and stage == pairs:
            inverter(lines, f"{tag}B", out, middle, 2.0, 1.0, 0.15, 0.15,
                     "sharp edge into the output gate", "half the PMOS width")
        else:
            inverter(lines, f"{tag}B", out, middle, 0.42, 0.42, length, length)
        previous = out
    return previous


def wsgen():
    lines = banner("krill_wsgen.spice", "Self-timed write sequence generator", "cells/gen_wsgen.py")
    lines.append(".subckt krill_wsgen CLK WEN_L WLE WSG WBLE WBUSY VDD VSS")

    sequence_start(lines, "WEN_L", "wsg_offb", "wrun", "wrunb")
    label(lines, "sequence head")
    inverter(lines, "X", "x", "wrunb", 2.0, 1.0, 0.15, 0.15,
             "drives two NAND2 inputs and the chain", "half the PMOS width")

    label(lines, "busy flag, holds the input latches of krill_ctrl closed")
    lines.append("* Taken from wrun, which a CLK edge sets even while the end of the last write still")
    lines.append("* holds the reset, so the latches stay shut until the delayed write has run.")
    inverter(lines, "BSY1", "busyb", "wrun", 0.42, 0.42, 0.15, 0.15, "minimum", "minimum")
    inverter(lines, "BSY", "WBUSY", "busyb", 0.84, 0.42, 0.15, 0.15, "one NOR3 input plus wire", "minimum")

    label(lines, "WSG start delay")
    lines.append("* Chain stages use l=0.25 and l=1.0 only. The l=0.5 devices are slower at tt than at")
    lines.append("* ss_cold, so a chain of them would not track the decoder.")
    chain(lines, "ds", "x", START_PAIRS, START_LENGTH, last="wsg_on")

    label(lines, "tWS delay with taps")
    lines.append("* To retune tWS, move the gates of XMPSTOP and XMNSTOP to another tap twsN. Each tap")
    lines.append("* moves tWS by about 0.11 ns at tt, and tws6 and tws7 are spare stages for a longer tWS.")
    coarse = chain(lines, "twc", "wsg_on", COARSE_PAIRS, COARSE_LENGTH)
    chain(lines, "tws", coarse, TWS_PAIRS + TWS_SPARE_PAIRS, TWS_LENGTH)
    inverter(lines, "STOP", "wle_offb", f"tws{TWS_PAIRS}", 1.68, 0.84, 0.15, 0.15,
             "picks the tWS tap, drives two gates")

    label(lines, "WBLE stop delay")
    chain(lines, "dw", "wle_offb", WBLE_PAIRS, WBLE_LENGTH, last="wbl_offb")

    label(lines, "WSG stop delay")
    chain(lines, "dg", "wbl_offb", WSG_PAIRS, WSG_LENGTH, last="wsg_offb")

    label(lines, "WLE output")
    nand(lines, "WLEG", "wleb", ["x", "wle_offb"], 2.0, 3.0, 0.15, 0.15,
          "drives 18 fF of driver gate", "wide stack for a sharp WLE rise")
    for finger in range(2):
        inverter(lines, f"WLE{finger}", "WLE", "wleb", 4.0, 2.0, 0.15, 0.15,
                 "two fingers: 16 rowdec NAND2 inputs and 30 fF" if finger == 0 else "")

    label(lines, "WBLE output")
    nand(lines, "WBLG", "wbleb", ["x", "wbl_offb"], 2.0, 3.0, 0.15, 0.15,
          "drives 18 fF of driver gate", "wide stack for a sharp WBLE rise")
    for finger in range(2):
        inverter(lines, f"WBLE{finger}", "WBLE", "wbleb", 4.0, 2.0, 0.15, 0.15,
                 "two fingers: 16 wbldrv inputs and 30 fF" if finger == 0 else "")

    label(lines, "WSG output")
    nand(lines, "WSGG", "wsgb", ["wsg_on", "wsg_offb"], 2.0, 3.0, 0.15, 0.15,
          "drives 27 fF of driver gate", "wide stack for a sharp WSG rise")
    for finger in range(WSG_FINGERS):
        inverter(lines, f"WSG{finger}", "WSG", "wsgb", 4.0, 2.0, 0.15, 0.15,
                 "three fingers: 16 wsgate inputs and 30 fF" if finger == 0 else "")

    lines += ["", ".ends krill_wsgen"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "krill_wsgen.spice").write_text(wsgen())
