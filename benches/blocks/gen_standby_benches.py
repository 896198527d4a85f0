#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_standby_benches.py  Writes periph_standby.sp and array_off.sp
# ---------------------------------------------------------------------------

from pathlib import Path

from decks import header, section, wrapped
from wires import scale_wires

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).name

ROWS = 16
COLUMNS = 16
READ_DEVICE = "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42"

# Clock edges and windows in ns. Each level is held 2 us, so that slow internal
# nodes settle, and the settled window is its last 500 ns before the next input moves.
CLOCK_RISE_WRITE = 20
HOLD = 2000
SPAN = 500
EARLY = (100, 200)
SETTLED = (HOLD - SPAN - 10, HOLD - 10)
CLOCK_FALL_WRITE = CLOCK_RISE_WRITE + HOLD
CLOCK_RISE_READ = CLOCK_FALL_WRITE + HOLD
CLOCK_FALL_READ = CLOCK_RISE_READ + HOLD
STOP = CLOCK_FALL_READ + HOLD
WINDOWS = [("write_high", CLOCK_RISE_WRITE), ("write_low", CLOCK_FALL_WRITE),
           ("read_high", CLOCK_RISE_READ), ("read_low", CLOCK_FALL_READ)]

# Supplies as (source, node, what it feeds)
SUPPLIES = [("VDDC", "vddc", "ctrl"), ("VDDW", "vddw", "wsgen"), ("VDDD", "vddd", "rowdec"),
            ("VDDG", "vddg", "wsgate"), ("VDDB", "vddb", "wbldrv"), ("VDDR1", "vddr1", "sense1"),
            ("VDDR0", "vddr0", "sense0")]


# ===========================================================================
# Deck helpers
# ===========================================================================
def level(value):
    return "{vdd}" if value else "0"


def pwl(changes):
    """changes as (time in ns, value), the first at 0"""
    points = [f"0 {level(changes[0][1])}"]
    previous = changes[0][1]
    for time, value in changes[1:]:
        if value != previous:
            points.append(f"{time:g}n {level(previous)} {time + 0.1:g}n {level(value)}")
        previous = value
    return "pwl(" + " ".join(points) + ")"


# ===========================================================================
# periph_standby
# ===========================================================================
def periphery():
    lines = header(SCRIPT, "krill periph_standby: standby current of every periphery block after a write and a read",
                   "periph_standby.sp", "Periphery standby current, block by block")
    w = lines.append

    lines += section("Supplies")
    for source, node, _ in SUPPLIES:
        w(f"{source:<7}{node:<7}0  {{vdd}}")
    w("VDDS   vdds   0  {vdd}")
    w("VDDA   vdda   0  {vdda}")
    w("")
    w("* Every block has its own supply. The sense columns are split by the data that they read,")
    w("* even columns a 1 on vddr1 and odd columns a 0 on vddr0. Stimulus buffers, the row 0")
    w("* stand-in and the Q loads run from vdds.")

    lines += section("Stimulus through kit buffers")
    w("* A write of word 0 with the mask low, the clock stopped high and then low, then a read of")
    w("* word 0 stopped in the same way. The inputs go idle 2 ns after each rising edge.")
    w(f"VCLK   clks   0  {pwl([(0, 0), (CLOCK_RISE_WRITE, 1), (CLOCK_FALL_WRITE, 0), (CLOCK_RISE_READ, 1), (CLOCK_FALL_READ, 0)])}")
    w(f"VCE    ces    0  {pwl([(0, 1), (CLOCK_RISE_WRITE + 2, 0), (CLOCK_RISE_READ - 5, 1), (CLOCK_RISE_READ + 2, 0)])}")
    w(f"VWE    wes    0  {pwl([(0, 1), (CLOCK_RISE_WRITE + 2, 0)])}")
    w("VLO    los    0  0")
    w("XBCLK  clks   0 0 vdds vdds clk   sky130_fd_sc_hd__buf_4")
    w("XBCE   ces    0 0 vdds vdds ce    sky130_fd_sc_hd__buf_2")
    w("XBWE   wes    0 0 vdds vdds we    sky130_fd_sc_hd__buf_2")
    w("XBLO   los    0 0 vdds vdds lo    sky130_fd_sc_hd__buf_2")

    lines += section("Blocks")
    ports = (["clk", "ce", "we"] + ["lo"] * 4 + ["lo"] * 16 + ["lo"] * 16
             + [f"al{i}" for i in range(4)] + [f"dl{i}" for i in range(COLUMNS)]
             + [f"ml{i}" for i in range(COLUMNS)] + ["wen_l", "wbusy", "rle", "pchn", "len", "vddc", "0"])
    lines += wrapped("XCTRL", ports)
    lines[-1] += " krill_ctrl"
    w("XGEN   clk wen_l wle wsg wble wbusy vddw 0  krill_wsgen")
    lines += wrapped("XDEC   al0 al1 al2 al3 wle rle",
                     [f"wl{row}" for row in range(ROWS)] + [f"rwl{row}" for row in range(ROWS)] + ["vddd", "0"])
    lines[-1] += " krill_rowdec"
    for column in range(COLUMNS):
        sense_supply = "vddr1" if column % 2 == 0 else "vddr0"
        w(f"XWS{column:<4}wsg ml{column} dl{column} ws{column} wsdn{column} vddg 0  krill_wsgate")
        w(f"XWB{column:<4}wble ml{column} dl{column} wbl{column} vddb 0  krill_wbldrv")
        w(f"XS{column:<5}rbl{column} pchn len q{column} {sense_supply} 0  krill_sense")

    lines += section("Loads")
    w("* The wire estimates of the macro benches, and for each line the gate load of its cells")
    w("CWLE   wle    0  30f")
    w("CWBLE  wble   0  30f")
    w("CWSG   wsg    0  30f")
    w("CRLE   rle    0  30f")
    w("CLEN   len    0  30f")
    w("CPCHN  pchn   0  30f")
    w("CWENL  wen_l  0  5f")
    w("CWBSY  wbusy  0  5f")
    for bit in range(4):
        w(f"CAL{bit:<4}al{bit:<5}0  5f")
    for column in range(COLUMNS):
        w(f"CDL{column:<4}dl{column:<5}0  8f")
        w(f"CML{column:<4}ml{column:<5}0  8f")
    for row in range(ROWS):
        w(f"CWL{row:<4}wl{row:<5}0  50f")
        w(f"CRWL{row:<3}rwl{row:<4}0  50f")
    for column in range(COLUMNS):
        w(f"CWS{column:<4}ws{column:<5}0  20f")
        w(f"CWSD{column:<3}wsdn{column:<3}0  30f")
        w(f"CWBL{column:<3}wbl{column:<4}0  20f")
        w(f"CRBL{column:<3}rbl{column:<4}0  20f")
        w(f"XQ{column:<5}q{column:<5}0 0 vdds vdds qo{column:<3} sky130_fd_sc_hd__inv_1")
        w(f"CQ{column:<5}q{column:<5}0  10f")

    lines += section("Row 0 stand-in")
    w("* A read stack on each RBL, opened by the decoder's RWL0 through a buffer on vdds, so the read")
    w("* of word 0 returns 1 in the even columns and 0 in the odd ones. The rest of the array is left")
    w("* out, so no bitline current into the cells is counted.")
    w("XRB0   rwl0   0 0 vdds vdds rwr0  sky130_fd_sc_hd__buf_2")
    for column in range(COLUMNS):
        gate = "vdda" if column % 2 == 0 else "0"
        w(f"XRW{column:<4}rbl{column:<4} rwr0 rs{column:<3} 0 {READ_DEVICE}")
        w(f"XRG{column:<4}rs{column:<5} {gate:<4} 0 0 {READ_DEVICE}")

    lines += section("Initial state")
    w("* Both start latches idle and every sense latch holding the opposite of its read")
    w(".ic v(xctrl.xrd.rrun)=0 v(xctrl.xrd.rrunb)={vdd} v(xgen.wrun)=0 v(xgen.wrunb)={vdd}")
    states = [f"v(xs{column}.ql)={'{vdd}' if column % 2 == 0 else '0'} "
              f"v(xs{column}.qlb)={'0' if column % 2 == 0 else '{vdd}'}" for column in range(COLUMNS)]
    for i in range(0, COLUMNS, 2):
        w(".ic " + " ".join(states[i:i + 2]))

    lines += section("Analysis")
    saved = ([f"i({source})" for source, _, _ in SUPPLIES]
             + ["v(vddc)", "v(clk)", "v(q0)", "v(q1)", "v(wl0)", "v(rwl0)", "v(wbl0)", "v(rbl0)", "v(rbl1)"])
    lines += wrapped(".save", saved)
    w(f".tran 1n {STOP}n")
    w("")
    w(".control")
    w("set num_threads=1")
    w("run")
    w("let v50 = 0.5*v(vddc)[0]")
    for window, edge in WINDOWS:
        w("")
        w(f"* {window.replace('_', ', clock ')}")
        for part, (start, stop) in (("early", EARLY), ("settled", SETTLED)):
            total = []
            for source, _, block in SUPPLIES:
                name = f"{block}_{window}_{part}"
                w(f"let {name} = 1")
                w(f"meas tran {name} avg i({source}) from={edge + start}n to={edge + stop}n")
                w(f"let {name}_na = -{name}*1e9")
                w(f'echo "i_{name}_na = $&{name}_na"')
                total.append(f"{name}_na")
            w(f"let total_{window}_{part}_na = " + " + ".join(total))
            w(f'echo "i_total_{window}_{part}_na = $&total_{window}_{part}_na"')
    w("")
    w("* Read data after the read")
    w("let q_errors = 0")
    for column in (0, 1):
        expected = column % 2 == 0
        w(f"meas tran q{column}_end find v(q{column}) at={STOP}n")
        w(f"if q{column}_end {'lt' if expected else 'gt'} v50")
        w("  let q_errors = q_errors + 1")
        w("end")
    w('echo "q_errors = $&q_errors"')
    w(".endc")
    w("")
    w(".end")
    return "\n".join(lines) + "\n"


# ===========================================================================
# array_off
# ===========================================================================
ARRAY_STOP_NS = 2000
ARRAY_FROM_NS = 1500
CASES = [("zeros_grounded", 0, "grounded"), ("ones_grounded", 1, "grounded"),
         ("zeros_floating", 0, "floating"), ("ones_floating", 1, "floating")]


def array():
    lines = header(SCRIPT, "krill array_off: the array held at VDDA 0.8 V with the periphery switched off",
                   "array_off.sp", "Array retention with the periphery off")
    w = lines.append

    lines += section("Supplies")
    w("* VDDA is the retention level, whatever the corner's supply. Every case is 16 columns,")
    w("* 256 cells, on its own VDDA source, and its bitlines on their own sources when grounded.")
    w(".param vret=0.8")
    for name, _, bitlines in CASES:
        w(f"VA{name:<16} a_{name:<16} 0  {{vret}}")
        if bitlines == "grounded":
            w(f"VB{name:<16} b_{name:<16} 0  0")

    lines += section("Columns")
    w("* WL, RWL and WS are clamped to 0 V and every footer gate WSDN is held at VDDA, as the")
    w("* array's own domain would drive it. Floating bitlines are left to the cells' leakage.")
    for name, _, bitlines in CASES:
        for column in range(COLUMNS):
            if bitlines == "grounded":
                wbl, rbl = f"b_{name}", f"b_{name}"
            else:
                wbl, rbl = f"wbl_{name}_{column}", f"rbl_{name}_{column}"
            w(f"XC{name}_{column:<3} " + " ".join(["0"] * ROWS))
            w("+ " + " ".join(["0"] * ROWS))
            w(f"+ 0 a_{name} {wbl} {rbl} a_{name} 0  krill_col")

    lines += section("Stored data")
    for name, data, _ in CASES:
        q, qb = ("{vret}", "0") if data else ("0", "{vret}")
        for column in range(COLUMNS):
            states = [f"v(xc{name}_{column}.xr{row}.q)={q} v(xc{name}_{column}.xr{row}.qb)={qb}"
                      for row in range(ROWS)]
            for i in range(0, ROWS, 4):
                w(".ic " + " ".join(states[i:i + 4]))

    lines += section("Analysis")
    saved = [f"i(VA{name})" for name, _, _ in CASES]
    saved += [f"i(VB{name})" for name, _, bitlines in CASES if bitlines == "grounded"]
    saved += [f"v(xc{name}_{column}.xr{row}.q)" for name, _, _ in CASES
              for column in range(COLUMNS) for row in range(ROWS)]
    saved += [f"v(wbl_{name}_0)" for name, _, bitlines in CASES if bitlines == "floating"]
    saved += [f"v(rbl_{name}_0)" for name, _, bitlines in CASES if bitlines == "floating"]
    lines += wrapped(".save", saved)
    w(f".tran 1n {ARRAY_STOP_NS}n")
    w("")
    w(".control")
    w("set num_threads=1")
    w("run")
    w("let half = 0.4")
    for name, data, bitlines in CASES:
        w("")
        w(f"* {name.replace('_', ', bitlines ')}")
        w(f"let i_{name} = 1")
        w(f"meas tran i_{name} avg i(VA{name}) from={ARRAY_FROM_NS}n to={ARRAY_STOP_NS}n")
        w(f"let i_{name}_na = -i_{name}*1e9")
        w(f'echo "i_vdda_{name}_na = $&i_{name}_na"')
        if bitlines == "grounded":
            w(f"let b_{name} = 1")
            w(f"meas tran b_{name} avg i(VB{name}) from={ARRAY_FROM_NS}n to={ARRAY_STOP_NS}n")
            w(f"let b_{name}_na = b_{name}*1e9")
            w(f'echo "i_bitlines_{name}_na = $&b_{name}_na"')
        else:
            for line in ("wbl", "rbl"):
                w(f"meas tran {line}_{name} find v({line}_{name}_0) at={ARRAY_STOP_NS}n")
                w(f'echo "v_{line}_{name}_v = $&{line}_{name}"')
        extreme, worst = ("min", "1") if data else ("max", "-1")
        w(f"let worst_{name} = {'1' if data else '0'}")
        w(f"let lost_{name} = 0")
        for column in range(COLUMNS):
            for row in range(ROWS):
                node = f"v(xc{name}_{column}.xr{row}.q)"
                w(f"meas tran e {extreme} {node} from=0 to={ARRAY_STOP_NS}n")
                if data:
                    w(f"if e lt worst_{name}")
                else:
                    w(f"if e gt worst_{name}")
                w(f"  let worst_{name} = e")
                w("end")
                w(f"meas tran f find {node} at={ARRAY_STOP_NS}n")
                w(f"if f {'lt' if data else 'gt'} half")
                w(f"  let lost_{name} = lost_{name} + 1")
                w("end")
        w(f'echo "q_{extreme}_{name}_v = $&worst_{name}"')
        w(f'echo "cells_lost_{name} = $&lost_{name}"')
    w(".endc")
    w("")
    w(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "periph_standby.sp").write_text(scale_wires(periphery()))
    (HERE / "array_off.sp").write_text(scale_wires(array()))
