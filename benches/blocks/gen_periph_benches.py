#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_periph_benches.py  Writes periph_seq.sp and periph_leak.sp
# ---------------------------------------------------------------------------

from pathlib import Path

from decks import header, section
from wires import scale_wires

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).name

ROWS = 16
COLUMNS = 16
PERIOD_NS = 50
CLOCK_RISE_NS = [25 + PERIOD_NS * cycle for cycle in range(4)]
INPUT_CHANGE_NS = [0, 55, 105, 155]

# Cycles as (kind, row, data, mask)
CYCLES = [("w", 5, 0x00FF, 0xFFFF), ("w", 10, 0xA5A5, 0x0F0F), ("r", 3, 0, 0), ("w", 15, 0x5A5A, 0xFFFF)]

CELL_GATE = "w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78"
READ_GATE = "w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78"
NAND_GATE = "w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26"


# ===========================================================================
# Deck helpers
# ===========================================================================
def pwl(values):
    points = []
    previous = None
    for time, value in zip(INPUT_CHANGE_NS, values):
        level = "{vdd}" if value else "0"
        if previous is None:
            points.append(f"0 {level}")
        elif value != previous:
            previous_level = "{vdd}" if previous else "0"
            points.append(f"{time}n {previous_level} {time + 0.1:g}n {level}")
        previous = value
    return "pwl(" + " ".join(points) + ")"


def stimulus(lines, name, node, values, cell="sky130_fd_sc_hd__buf_2"):
    lines.append(f"V{name:<8} {node}_s  0  {pwl(values)}")
    lines.append(f"XB{name:<7} {node}_s  0 0 vdds vdds {node}  {cell}")


# ===========================================================================
# Blocks, stimulus and loads
# ===========================================================================
def common(lines, leak=False):
    lines += section("Supplies")
    lines.append("VDDDEC   vdd_dec  0  {vdd}")
    lines.append("VDDWSG   vdd_wsg  0  {vdd}")
    lines.append("VDDWBL   vdd_wbl  0  {vdd}")
    lines.append("VDDS     vdds     0  {vdd}")
    lines.append("VDDA     vdda     0  {vdda}")

    lines += section("Stimulus through kit buffers")
    if leak:
        lines.append("VCLK     clk_s  0  pwl(0 0 1000n 0 1000.1n {vdd})")
    else:
        lines.append("VCLK     clk_s  0  pulse(0 {vdd} 24.95n 0.1n 0.1n 24.9n 50n)")
    lines.append("XBCLK    clk_s  0 0 vdds vdds clk  sky130_fd_sc_hd__buf_4")
    cycles = CYCLES[:1] * 4 if leak else CYCLES
    stimulus(lines, "WEN", "wen_l", [kind == "w" for kind, *_ in cycles])
    for bit in range(4):
        stimulus(lines, f"A{bit}", f"a{bit}", [(row >> bit) & 1 for _, row, _, _ in cycles])
    for column in range(COLUMNS):
        stimulus(lines, f"D{column}", f"d{column}", [(data >> column) & 1 for _, _, data, _ in cycles])
        stimulus(lines, f"M{column}", f"m{column}", [(mask >> column) & 1 for _, _, _, mask in cycles])
    if leak:
        lines.append("VRLE     rle_s  0  0")
    else:
        start = CLOCK_RISE_NS[2] + 0.2
        lines.append(f"VRLE     rle_s  0  pwl(0 0 {start:g}n 0 {start + 0.1:g}n {{vdd}} "
                     f"{start + 2.4:g}n {{vdd}} {start + 2.5:g}n 0)")
    lines.append("XBRLE    rle_s  0 0 vdds vdds rle  sky130_fd_sc_hd__buf_4")

    lines += section("Blocks under test")
    lines.append("XDEC  a0 a1 a2 a3 wle rle")
    lines.append("+     " + " ".join(f"wl{row}" for row in range(ROWS)))
    lines.append("+     " + " ".join(f"rwl{row}" for row in range(ROWS)))
    lines.append("+     vdd_dec 0  krill_rowdec")
    lines.append("XGEN  clk wen_l wle wsg wble wbusy vdd_wsg 0  krill_wsgen")
    for column in range(COLUMNS):
        lines.append(f"XDRV{column:<2} wble m{column} d{column} wbl{column} vdd_wbl 0  krill_wbldrv")

    lines += section("Row line loads")
    lines.append("* The wire is split as 50 ohm to the far end; far-end nodes are wlfR and rwlfR.")
    for row in range(ROWS):
        lines.append(f"RWL{row:<3} wl{row}  wlf{row}  50")
        lines.append(f"CWL{row:<3} wlf{row} 0  25f")
        for gate in range(16):
            lines.append(f"XGA{row}_{gate:<3} 0 wlf{row} 0 0  sky130_fd_pr__nfet_01v8_lvt {CELL_GATE}")
        lines.append(f"RRWL{row:<2} rwl{row} rwlf{row} 50")
        lines.append(f"CRWL{row:<2} rwlf{row} 0  25f")
        for gate in range(16):
            lines.append(f"XGW{row}_{gate:<3} 0 rwlf{row} 0 0  sky130_fd_pr__nfet_01v8 {READ_GATE}")

    lines += section("Enable line loads")
    lines.append("CWLE     wle   0  30f")
    lines.append("CRLE     rle   0  30f")
    lines.append("CWBLE    wble  0  30f")
    lines.append("CWSG     wsg   0  30f")
    lines.append("* WSG stand-in: sixteen NAND2 inputs of the column write gates")
    for column in range(COLUMNS):
        lines.append(f"XSP{column:<3} sy{column} wsg vdds vdds  sky130_fd_pr__pfet_01v8_hvt {NAND_GATE}")
        lines.append(f"XSN{column:<3} sy{column} wsg sn{column} 0  sky130_fd_pr__nfet_01v8 {NAND_GATE}")
        lines.append(f"XSM{column:<3} sn{column} vdds 0 0  sky130_fd_pr__nfet_01v8 {NAND_GATE}")

    lines += section("Write bitline loads")
    lines.append("* One stored 1 per column in row 5 fights the driver through MNA and MNB.")
    for column in range(COLUMNS):
        lines.append(f"CWBL{column:<2} wbl{column} 0  20f")
        lines.append(f"XCA{column:<3} vdda wlf5 cn{column} 0  sky130_fd_pr__nfet_01v8_lvt {CELL_GATE}")
        lines.append(f"XCB{column:<3} cn{column} wsg wbl{column} 0  sky130_fd_pr__nfet_01v8_lvt {CELL_GATE}")


# ===========================================================================
# periph_seq
# ===========================================================================
def sequence():
    lines = header(SCRIPT, "krill periph_seq: write sequence of rowdec, wsgen and wbldrv",
                   "periph_seq.sp", "Write sequence of rowdec, wsgen and wbldrv")
    common(lines)

    lines += section("Analysis")
    lines.append(".ic v(wle)=0 v(wsg)=0 v(wble)=0")
    saved = (["clk", "wle", "wsg", "wble", "rle", "vdd_dec"] + [f"wlf{row}" for row in range(ROWS)]
             + [f"rwlf{row}" for row in range(ROWS)] + [f"wbl{column}" for column in range(COLUMNS)])
    lines.append(".save " + " ".join(f"v({node})" for node in saved))
    lines.append(".tran 10p 200n")
    lines.append("")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("run")
    lines.append("let v50 = 0.5*v(vdd_dec)[0]")
    lines.append("let v10 = 0.1*v(vdd_dec)[0]")
    lines.append("let v90 = 0.9*v(vdd_dec)[0]")

    def measure(name, expression):
        lines.append(f"let {name} = -1")
        lines.append(f"meas tran {name} {expression}")

    def echo(name, scale="1e9"):
        lines.append(f"let {name}_p = {name}*{scale}")
        lines.append(f'echo "{name} = $&{name}_p"')

    # Write cycles
    checks = []
    for index, (kind, row, data, mask) in enumerate(CYCLES):
        if kind != "w":
            continue
        cycle = index + 1
        delay = f"td={CLOCK_RISE_NS[index] - 2}n"
        pulled_low = [bit for bit in range(COLUMNS) if (mask >> bit) & 1 and not (data >> bit) & 1]
        column = max(pulled_low)
        lines.append("")
        lines.append(f"* write cycle {cycle}, row {row}, column {column} pulled low")
        measure(f"tclk{cycle}", f"when v(clk)=$&v50 rise=1 {delay}")
        measure(f"a{cycle}",    f"when v(wle)=$&v50 rise=1 {delay}")
        measure(f"b{cycle}",    f"when v(wlf{row})=$&v90 rise=1 {delay}")
        measure(f"bb{cycle}",   f"when v(wlf{row})=$&v50 rise=1 {delay}")
        measure(f"cc{cycle}",   f"when v(wsg)=$&v10 rise=1 {delay}")
        measure(f"c{cycle}",    f"when v(wsg)=$&v50 rise=1 {delay}")
        measure(f"e{cycle}",    f"when v(wle)=$&v50 fall=1 {delay}")
        measure(f"f{cycle}",    f"when v(wlf{row})=$&v10 fall=1 {delay}")
        measure(f"ff{cycle}",   f"when v(wlf{row})=$&v50 fall=1 {delay}")
        measure(f"g{cycle}",    f"when v(wble)=$&v90 fall=1 {delay}")
        measure(f"gg{cycle}",   f"when v(wble)=$&v50 fall=1 {delay}")
        measure(f"h{cycle}",    f"when v(wbl{column})=$&v90 rise=1 {delay}")
        measure(f"i{cycle}",    f"when v(wsg)=$&v90 fall=1 {delay}")
        measure(f"ii{cycle}",   f"when v(wsg)=$&v50 fall=1 {delay}")
        for name, edge in (("t_wle_rise", "a"), ("t_wl_rise", "bb"), ("t_wsg_rise", "c"),
                           ("t_wle_fall", "e"), ("t_wl_fall", "ff"), ("t_wble_fall", "gg"),
                           ("t_wbl_high", "h"), ("t_wsg_fall", "ii")):
            lines.append(f"let {name}_c{cycle} = {edge}{cycle} - tclk{cycle}")
            echo(f"{name}_c{cycle}")
        lines.append(f"let t_ws_c{cycle} = e{cycle} - c{cycle}")
        echo(f"t_ws_c{cycle}")
        lines.append(f"let m_wsg_wl_c{cycle} = cc{cycle} - b{cycle}")
        lines.append(f"let m_wble_wl_c{cycle} = g{cycle} - f{cycle}")
        lines.append(f"let m_wsg_wbl_c{cycle} = i{cycle} - h{cycle}")
        for name in ("m_wsg_wl", "m_wble_wl", "m_wsg_wbl"):
            echo(f"{name}_c{cycle}")
        measure(f"wbl_low_c{cycle}", f"max v(wbl{column}) from=$&c{cycle} to=$&e{cycle}")
        echo(f"wbl_low_c{cycle}", "1e3")
        c = cycle
        checks.append(f"(m_wsg_wl_c{c} gt 0) * (m_wble_wl_c{c} gt 0) * (m_wsg_wbl_c{c} gt 0) * (a{c} lt c{c}) "
                      f"* (c{c} lt e{c}) * (e{c} lt gg{c}) * (gg{c} lt ii{c}) * (a{c} gt 0) * (ii{c} gt 0)")

    # Output edges
    lines.append("")
    lines.append("* output edges, cycle 1")
    for signal in ("wle", "wsg", "wble"):
        measure(f"r1{signal}", f"when v({signal})=$&v10 rise=1 td=20n")
        measure(f"r9{signal}", f"when v({signal})=$&v90 rise=1 td=20n")
        measure(f"f9{signal}", f"when v({signal})=$&v90 fall=1 td=20n")
        measure(f"f1{signal}", f"when v({signal})=$&v10 fall=1 td=20n")
        lines.append(f"let t_rise_{signal} = r9{signal} - r1{signal}")
        lines.append(f"let t_fall_{signal} = f1{signal} - f9{signal}")
        echo(f"t_rise_{signal}", "1e12")
        echo(f"t_fall_{signal}", "1e12")

    # Read cycle
    read_start = CLOCK_RISE_NS[2] - 2
    read_end = CLOCK_RISE_NS[3] - 2
    lines.append("")
    lines.append("* read cycle 3: RLE to far RWL, write enables quiet")
    measure("rl", f"when v(rle)=$&v50 rise=1 td={read_start}n")
    measure("rw5", f"when v(rwlf3)=$&v50 rise=1 td={read_start}n")
    measure("rw9", f"when v(rwlf3)=$&v90 rise=1 td={read_start}n")
    lines.append("let t_rle_rwl = rw5 - rl")
    lines.append("let t_rle_rwl90 = rw9 - rl")
    echo("t_rle_rwl")
    echo("t_rle_rwl90")
    measure("wle_read", f"max v(wle) from={read_start}n to={read_end}n")
    measure("wsg_read", f"max v(wsg) from={read_start}n to={read_end}n")
    echo("wle_read", "1e3")
    echo("wsg_read", "1e3")

    # Rows pulsed
    lines.append("")
    lines.append("* rows pulsed over the run")
    lines.append("let wl_rows = 0")
    lines.append("let rwl_rows = 0")
    for row in range(ROWS):
        measure(f"wm{row}", f"max v(wlf{row})")
        measure(f"rm{row}", f"max v(rwlf{row})")
        lines.append(f"let wl_rows = wl_rows + (wm{row} gt v50) * (2^{row})")
        lines.append(f"let rwl_rows = rwl_rows + (rm{row} gt v50) * (2^{row})")
    lines.append("let want_wl = 2^5 + 2^10 + 2^15")
    lines.append("let want_rwl = 2^3")
    lines.append("let rows_ok = (wl_rows eq want_wl) * (rwl_rows eq want_rwl)")
    lines.append('echo "rows_ok = $&rows_ok"')

    lines.append("")
    lines.append("let order_ok = " + " * ".join(checks))
    lines.append('echo "order_ok = $&order_ok"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ===========================================================================
# periph_leak
# ===========================================================================
def leakage():
    lines = header(SCRIPT, "krill periph_leak: standby leakage of rowdec, wsgen and wbldrv",
                   "periph_leak.sp", "Standby leakage of rowdec, wsgen and wbldrv")
    common(lines, leak=True)

    lines += section("Analysis")
    lines.append(".ic v(wle)=0 v(wsg)=0 v(wble)=0")
    lines.append(".save i(VDDDEC) i(VDDWSG) i(VDDWBL) v(clk) v(wle) v(wsg) v(wble) v(vdd_dec)")
    lines.append(".tran 1n 2000n")
    lines.append("")
    lines.append(".control")
    lines.append("set num_threads=1")
    lines.append("run")
    for clock, start, stop in (("low", 800, 1000), ("high", 1800, 2000)):
        for block, source in (("dec", "VDDDEC"), ("wsg", "VDDWSG"), ("wbl", "VDDWBL")):
            lines.append(f"let i_{block}_{clock} = -1")
            lines.append(f"meas tran i_{block}_{clock} avg i({source}) from={start}n to={stop}n")
        lines.append(f"let i_leak_{clock}_na = -(i_dec_{clock} + i_wsg_{clock} + i_wbl_{clock})*1e9")
        for block in ("dec", "wsg", "wbl"):
            lines.append(f"let i_{block}_{clock}_na = -i_{block}_{clock}*1e9")
            lines.append(f'echo "i_{block}_clk_{clock}_na = $&i_{block}_{clock}_na"')
        lines.append(f'echo "i_leak_clk_{clock}_na = $&i_leak_{clock}_na"')
        for signal in ("wle", "wsg", "wble"):
            lines.append(f"let {signal}_{clock} = -1")
            lines.append(f"meas tran {signal}_{clock} max v({signal}) from={start}n to={stop}n")
            lines.append(f"let {signal}_{clock}_mv = {signal}_{clock}*1e3")
            lines.append(f'echo "{signal}_max_clk_{clock}_mv = $&{signal}_{clock}_mv"')
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "periph_seq.sp").write_text(scale_wires(sequence()))
    (HERE / "periph_leak.sp").write_text(scale_wires(leakage()))
