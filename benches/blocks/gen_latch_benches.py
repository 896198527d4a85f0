#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_latch_benches.py  Writes latch_cmp.sp and ctrl_edges.sp
# ---------------------------------------------------------------------------

from pathlib import Path

from decks import header, section
from wires import scale_wires

HERE = Path(__file__).resolve().parent
SCRIPT = Path(__file__).name

KIT = "sky130_fd_sc_hd__dlxtn_1"
OWN = "krill_latch"
OFFSETS_PS = list(range(-300, 301, 50))
GATE_RISE_NS = 20
DELAY_EDGES_NS = (5, 10)
STOP_NS = 30
LEAK_STOP_NS = 2000
LEAK_FROM_NS = 1500


# krill_latch takes both phases of the gate
COMPLEMENT = {"gn": "g", "gl": "gh", "gh": "gl"}


def instance(kind, name, data, gate, out, supply):
    if kind == KIT:
        return f"X{name:<10} {data:<8} {gate:<6} 0 0 {supply} {supply} {out:<8} {KIT}"
    return f"X{name:<10} {data:<8} {COMPLEMENT[gate]:<6} {gate:<6} {out:<8} {supply} 0 {OWN}"


# ===========================================================================
# latch_cmp
# ===========================================================================
def compare():
    lines = header(SCRIPT, "krill latch_cmp: the kit latch and krill_latch side by side",
                   "latch_cmp.sp", "Kit latch against krill_latch, timing and leakage")
    w = lines.append

    lines += section("Supplies")
    w("VDDS   vdds   0  {vdd}")
    for kind, tag in ((KIT, "k"), (OWN, "n")):
        for state in ("t0", "t1", "h0", "h1"):
            w(f"VL{tag}{state}  vl{tag}{state}  0  {{vdd}}")
    w("")
    w("* Each leakage latch has its own supply: transparent (t) or holding (h), with D at 0 or 1.")
    w("* Stimulus, gate buffers and the timing latches run from vdds.")

    lines += section("Gate and data")
    w("* The gate falls at 2 ns, so every latch opens, and rises at 20 ns. The data of each")
    w("* timing latch moves at its own offset from the gate's rise at the latch's pin.")
    w(f"VGN    gns    0  pwl(0 {{vdd}} 2n {{vdd}} 2.1n 0 {GATE_RISE_NS - 0.1:g}n 0 {GATE_RISE_NS}n {{vdd}})")
    w("XBGN   gns    0 0 vdds vdds gn    sky130_fd_sc_hd__buf_4")
    w("CGN    gn     0  30f")
    w("* G of krill_latch, one inverter behind GN as in krill_ctrl's data and mask gate")
    w("XBG    gn     0 0 vdds vdds g     sky130_fd_sc_hd__inv_2")
    w("CG     g      0  30f")
    w("VGL    gls    0  0")
    w("XBGL   gls    0 0 vdds vdds gl    sky130_fd_sc_hd__buf_2")
    w("VGH    ghs    0  {vdd}")
    w("XBGH   ghs    0 0 vdds vdds gh    sky130_fd_sc_hd__buf_2")
    first, second = DELAY_EDGES_NS
    w(f"VDD0   dds    0  pwl(0 0 {first}n 0 {first + 0.1:g}n {{vdd}} {second}n {{vdd}} {second + 0.1:g}n 0)")
    w("XBDD   dds    0 0 vdds vdds dd    sky130_fd_sc_hd__buf_2")
    for index, offset in enumerate(OFFSETS_PS):
        edge = GATE_RISE_NS + offset / 1000
        w(f"VDR{index:<3} drs{index:<3} 0  pwl(0 0 {edge - 0.05:.3f}n 0 {edge + 0.05:.3f}n {{vdd}})")
        w(f"XBDR{index:<2} drs{index:<3} 0 0 vdds vdds dr{index:<3} sky130_fd_sc_hd__buf_2")
        w(f"VDF{index:<3} dfs{index:<3} 0  pwl(0 {{vdd}} {edge - 0.05:.3f}n {{vdd}} {edge + 0.05:.3f}n 0)")
        w(f"XBDF{index:<2} dfs{index:<3} 0 0 vdds vdds df{index:<3} sky130_fd_sc_hd__buf_2")
    w("* The buffers' own delay is taken out by the measure of each data pin's crossing.")

    lines += section("Latches")
    for kind, tag in ((KIT, "k"), (OWN, "n")):
        w(f"* {kind}")
        w(instance(kind, f"{tag}delay", "dd", "gn", f"q{tag}d", "vdds"))
        w(f"CQ{tag}D   q{tag}d  0  10f")
        for index in range(len(OFFSETS_PS)):
            w(instance(kind, f"{tag}r{index}", f"dr{index}", "gn", f"q{tag}r{index}", "vdds"))
            w(instance(kind, f"{tag}f{index}", f"df{index}", "gn", f"q{tag}f{index}", "vdds"))
        for state in ("t0", "t1", "h0", "h1"):
            gate = "gl" if state[0] == "t" else "gh"
            data = "gh" if state[1] == "1" else "gl"
            w(instance(kind, f"{tag}{state}", data, gate, f"q{tag}{state}", f"vl{tag}{state}"))
            w(f"CQ{tag}{state.upper()}  q{tag}{state}  0  10f")

    lines += section("Initial state")
    w("* The holding latches start at the value that they hold.")
    for kind, tag in ((KIT, "k"), (OWN, "n")):
        for state in ("h0", "h1"):
            w(f".ic v(q{tag}{state})={'{vdd}' if state[1] == '1' else '0'}")

    lines += section("Analysis")
    saved = (["v(gn)", "v(dd)", "v(qkd)", "v(qnd)"]
             + [f"i(vl{tag}{state})" for tag in "kn" for state in ("t0", "t1", "h0", "h1")]
             + [f"v(dr{index})" for index in range(len(OFFSETS_PS))]
             + [f"v(df{index})" for index in range(len(OFFSETS_PS))]
             + [f"v(q{tag}{edge}{index})" for tag in "kn" for edge in "rf" for index in range(len(OFFSETS_PS))])
    current = ".save"
    for item in saved:
        if len(current) + len(item) + 1 > 100:
            w(current)
            current = "+"
        current += " " + item
    w(current)
    w("")
    w(".control")
    w("set num_threads=1")
    w(f"tran 5p {STOP_NS}n")
    w("let v50 = 0.5*v(gn)[0]")
    w("meas tran t_gate when v(gn)=$&v50 rise=1 td=15n")
    w("")
    w("* Transparent D to Q, 10 fF on Q")
    for tag in "kn":
        for edge, start in (("rise", first), ("fall", second)):
            w(f"meas tran dq_{tag}_{edge} trig v(dd) val=$&v50 {edge}=1 td={start - 1}n "
              f"targ v(q{tag}d) val=$&v50 {edge}=1 td={start - 1}n")
            w(f"let dq_{tag}_{edge}_ps = dq_{tag}_{edge}*1e12")
            w(f'echo "dq_{tag}_{edge}_ps = $&dq_{tag}_{edge}_ps"')
    w("")
    w("* Aperture: the latest data edge, from the gate's rise, that is still taken, and the")
    w("* earliest one that is not")
    for tag in "kn":
        for edge in "rf":
            w(f"let taken_{tag}{edge} = -1e9")
            w(f"let missed_{tag}{edge} = 1e9")
            for index in range(len(OFFSETS_PS)):
                data = f"d{edge}{index}"
                out = f"q{tag}{edge}{index}"
                w("let te = 1")
                w("let qe = -1")
                w(f"meas tran te when v({data})=$&v50 td=10n")
                w(f"let offset = (te - t_gate)*1e12")
                w(f"meas tran qe find v({out}) at={STOP_NS - 0.1:g}n")
                taken = "qe gt v50" if edge == "r" else "qe lt v50"
                w(f"if {taken}")
                w(f"  if offset gt taken_{tag}{edge}")
                w(f"    let taken_{tag}{edge} = offset")
                w("  end")
                w("else")
                w(f"  if offset lt missed_{tag}{edge}")
                w(f"    let missed_{tag}{edge} = offset")
                w("  end")
                w("end")
            w(f'echo "aperture_{tag}_{"rise" if edge == "r" else "fall"}_ps = $&taken_{tag}{edge} $&missed_{tag}{edge}"')
    w("")
    w("")
    w(f"* Leakage of each latch, {LEAK_FROM_NS} to {LEAK_STOP_NS} ns of a second run, in pA")
    w(f"tran 1n {LEAK_STOP_NS}n")
    for tag in "kn":
        for state in ("t0", "t1", "h0", "h1"):
            w(f"meas tran il_{tag}{state} avg i(vl{tag}{state}) from={LEAK_FROM_NS}n to={LEAK_STOP_NS}n")
            w(f"let il_{tag}{state}_pa = -il_{tag}{state}*1e12")
            w(f'echo "leak_{tag}_{state}_pa = $&il_{tag}{state}_pa"')
    w(".endc")
    w("")
    w(".end")
    return "\n".join(lines) + "\n"


# ===========================================================================
# ctrl_edges
# ===========================================================================
# Cycles as (kind, address, data, mask) at the least clock times. Every input
# takes its value exactly the setup time before CLK rises and turns to its
# complement exactly the hold time after.
EDGE_CYCLES = [("w", 0x5, 0xA5A5, 0x0F0F), ("r", 0xA, 0x0000, 0x0000), ("w", 0xA, 0x5A5A, 0xF0F0),
               ("r", 0x5, 0x0000, 0x0000), ("w", 0x0, 0xFFFF, 0xFFFF), ("r", 0xF, 0x0000, 0x0000)]
FIRST_RISE_NS = 10
PERIOD_NS = 16
HIGH_NS = 2
SETUP_NS = 1.5
HOLD_NS = 0.5
BUSY_NS = (0.3, 7.0)
CHECKS_NS = (1.9, 6.5, 11.0)


def ctrl_edges():
    lines = header(SCRIPT, "krill ctrl_edges: input latches of krill_ctrl at the setup and hold limits",
                   "ctrl_edges.sp", "Input latches at the setup and hold limits")
    w = lines.append

    lines += section("Supplies")
    w("VDD    vdd    0  {vdd}")
    w("VDDS   vdds   0  {vdd}")

    lines += section("Stimulus through kit buffers")
    w("* WBUSY stands in for krill_wsgen, high from 0.3 ns to 7 ns after each write edge.")
    rises = [FIRST_RISE_NS + PERIOD_NS * index for index in range(len(EDGE_CYCLES))]

    def source(name, node, values):
        """values holds each cycle's value at the edge; the complement follows the hold time."""
        points = [(0, values[0])]
        for rise, value in zip(rises, values):
            points.append((rise - SETUP_NS, value))
            points.append((rise + HOLD_NS, 1 - value))
        text = [f"0 {'{vdd}' if points[0][1] else '0'}"]
        level = points[0][1]
        for time, value in points[1:]:
            if value != level:
                text.append(f"{time - 0.05:.2f}n {'{vdd}' if level else '0'} {time + 0.05:.2f}n {'{vdd}' if value else '0'}")
                level = value
        w(f"V{name:<6} {node}_s 0 pwl(" + " ".join(text) + ")")
        w(f"XB{name:<5} {node}_s 0 0 vdds vdds {node} sky130_fd_sc_hd__buf_2")

    clock = ["0 0"]
    for rise in rises:
        clock.append(f"{rise - 0.05:.2f}n 0 {rise + 0.05:.2f}n {{vdd}} {rise + HIGH_NS - 0.05:.2f}n {{vdd}} "
                     f"{rise + HIGH_NS + 0.05:.2f}n 0")
    w("VCLK   clk_s 0 pwl(" + " ".join(clock) + ")")
    w("XBCLK  clk_s 0 0 vdds vdds clk sky130_fd_sc_hd__buf_4")
    busy = ["0 0"]
    for rise, (kind, *_) in zip(rises, EDGE_CYCLES):
        if kind == "w":
            start, stop = rise + BUSY_NS[0], rise + BUSY_NS[1]
            busy.append(f"{start:.2f}n 0 {start + 0.1:.2f}n {{vdd}} {stop:.2f}n {{vdd}} {stop + 0.1:.2f}n 0")
    w("VBSY   wbusy_s 0 pwl(" + " ".join(busy) + ")")
    w("XBBSY  wbusy_s 0 0 vdds vdds wbusy sky130_fd_sc_hd__buf_2")
    source("CE", "ce", [1] * len(EDGE_CYCLES))
    source("WE", "we", [1 if kind == "w" else 0 for kind, *_ in EDGE_CYCLES])
    for bit in range(4):
        source(f"A{bit}", f"a{bit}", [(address >> bit) & 1 for _, address, _, _ in EDGE_CYCLES])
    for bit in range(16):
        source(f"D{bit}", f"d{bit}", [(data >> bit) & 1 for _, _, data, _ in EDGE_CYCLES])
        source(f"M{bit}", f"m{bit}", [(mask >> bit) & 1 for _, _, _, mask in EDGE_CYCLES])

    lines += section("Control and its loads")
    ports = (["clk", "ce", "we"] + [f"a{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(16)]
             + [f"m{bit}" for bit in range(16)] + [f"al{bit}" for bit in range(4)]
             + [f"dl{bit}" for bit in range(16)] + [f"ml{bit}" for bit in range(16)]
             + ["wen_l", "wbusy", "rle", "pchn", "len", "vdd", "0"])
    current = "XCTRL"
    for port in ports:
        if len(current) + len(port) + 1 > 100:
            w(current)
            current = "+"
        current += " " + port
    w(current + " krill_ctrl")
    for bit in range(4):
        w(f"CAL{bit:<3} al{bit:<4} 0  10f")
    for bit in range(16):
        w(f"CDL{bit:<3} dl{bit:<4} 0  10f")
        w(f"CML{bit:<3} ml{bit:<4} 0  10f")
    w("CWENL  wen_l  0  5f")
    w("CRLE   rle    0  30f")
    w("CPCHN  pchn   0  30f")
    w("CLEN   len    0  30f")

    lines += section("Analysis")
    outputs = ([f"al{bit}" for bit in range(4)] + [f"dl{bit}" for bit in range(16)]
               + [f"ml{bit}" for bit in range(16)] + ["wen_l"])
    current = ".save v(clk) v(vdd)"
    for node in outputs:
        if len(current) + len(node) + 4 > 100:
            w(current)
            current = ".save"
        current += f" v({node})"
    w(current)
    w(f".tran 5p {rises[-1] + PERIOD_NS}n")
    w("")
    w(".control")
    w("set num_threads=1")
    w("run")
    w("let v50 = 0.5*v(vdd)[0]")
    w("let errors = 0")
    data, mask = 0, 0
    for rise, (kind, address, new_data, new_mask) in zip(rises, EDGE_CYCLES):
        if kind == "w":
            data, mask = new_data, new_mask
        expected = ([(f"al{bit}", (address >> bit) & 1) for bit in range(4)]
                    + [(f"dl{bit}", (data >> bit) & 1) for bit in range(16)]
                    + [(f"ml{bit}", (mask >> bit) & 1) for bit in range(16)]
                    + [("wen_l", 1 if kind == "w" else 0)])
        for check in CHECKS_NS:
            for node, value in expected:
                # The address latches open again once the sequence ends, and WEN_L
                # follows them, so only the data and mask are held to the next write.
                held = node.startswith(("dl", "ml"))
                if check > HIGH_NS and not held and (kind == "r" or check > BUSY_NS[1]):
                    continue
                if node == "wen_l" and check > HIGH_NS:
                    continue
                w(f"meas tran v find v({node}) at={rise + check:g}n")
                w(f"if v {'lt' if value else 'gt'} v50")
                w("  let errors = errors + 1")
                w(f'  echo "error {node} at {rise + check:g} ns"')
                w("end")
    w('echo "latch_errors = $&errors"')
    w(".endc")
    w("")
    w(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "latch_cmp.sp").write_text(scale_wires(compare()))
    (HERE / "ctrl_edges.sp").write_text(scale_wires(ctrl_edges()))
