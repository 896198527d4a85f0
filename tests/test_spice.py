# ---------------------------------------------------------------------------
# test_spice.py  Netlist reading and the drawn cell of the benches
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

import spice

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "krill_bitcell.spice"

# Extracted names of the far cell's nets, as Magic writes them in krill_core
EXTRACTED = {"q": "xc15_xr15_q", "qb": "xc15_xr15_qb", "n": "xc15_xr15_n", "r": "xc15_xr15_r",
             "xl_f": "xc15_xr15_xl_f", "WL": "WL15", "RWL": "RWL15", "WS": "ws15", "WSDN": "wsdn15",
             "WBL": "WBL15", "RBL": "RBL15", "VDDA": "VDDA", "VSS": "VSS"}


def schematic():
    return spice.flat(spice.read_netlist(CELL), "krill_bitcell")


def core(drop=None, swap=True):
    """A krill_core of one far cell as Magic would give it: devices renamed,
    drain and source swapped, junctions of their own, and capacitors."""
    lines = [".subckt krill_core WL15 RWL15 WBL15 RBL15 VDDA VSS"]
    for index, item in enumerate(schematic()):
        if item.name == drop:
            continue
        drain, source = EXTRACTED[item.drain], EXTRACTED[item.source]
        if swap and index % 2:
            drain, source = source, drain
        lines.append(f"X{index} {drain} {EXTRACTED[item.gate]} {source} {EXTRACTED[item.bulk]} {item.model} "
                     f"ad=0.111 pd=1.23 as=0.222 ps=2.34 w={item.params['w']} l={item.params['l']}")
    lines += ["C1 xc15_xr15_q VSS 6.5e-16", "C2 xc15_xr15_q xc15_xr15_qb 2.9e-16", "C3 WL15 xc15_xr15_q 8.7e-17",
              "C4 xc15_xr15_q xc15_xr14_q 6.1e-17", "C5 WL15 VSS 9e-15", ".ends krill_core"]
    return spice.subckts("\n".join(lines))["krill_core"]


def test_continuations_and_comments():
    blocks = spice.subckts("* head\n.subckt top A\n+ B\nX1 A B mid VSS sky130_fd_pr__nfet_01v8 w=1\n"
                           "+ l=0.15 $ note\n.ends top\n")
    assert blocks["top"].ports == ["A", "B"]
    assert spice.device(blocks["top"].lines[0]).params == {"w": "1", "l": "0.15"}


def test_unclosed_subcircuit_fails():
    with pytest.raises(spice.NetlistError):
        spice.subckts(".subckt top A\nR1 A 0 1\n")


def test_flat_cell_names_inner_nets_as_magic():
    devices = {item.name: item for item in schematic()}
    assert set(devices) == {"XMPL", "XMNL", "XMNF", "XMPR", "XMNR0", "XMNR1", "XMNA", "XMNB", "XMNG", "XMNW"}
    assert (devices["XMNL"].drain, devices["XMNL"].gate, devices["XMNL"].source) == ("q", "qb", "xl_f")
    assert devices["XMNF"].gate == "WSDN"
    assert (devices["XMPR"].drain, devices["XMPR"].gate) == ("qb", "q")


def test_drawn_cell_takes_the_extracted_geometry():
    devices, _ = spice.drawn_cell(core(), schematic(), 15, 15)
    assert [item.name for item in devices] == [item.name for item in schematic()]
    mna = next(item for item in devices if item.name == "XMNA")
    assert (mna.drain, mna.gate, mna.source) == ("q", "WL", "n")
    assert mna.params["ad"] == "0.111" and mna.params["as"] == "0.222"


def test_drawn_cell_keeps_each_junction_with_its_net():
    devices, _ = spice.drawn_cell(core(), schematic(), 15, 15)
    mnb = next(item for item in devices if item.name == "XMNB")
    assert (mnb.drain, mnb.source) == ("n", "WBL")
    assert mnb.params["ad"] == "0.222" and mnb.params["as"] == "0.111"
    assert mnb.params["pd"] == "2.34" and mnb.params["ps"] == "1.23"


def test_drawn_cell_sorts_its_capacitors():
    _, capacitors = spice.drawn_cell(core(), schematic(), 15, 15)
    assert sorted(capacitors) == sorted([("q", "VSS", 6.5e-16), ("q", "qb", 2.9e-16), ("q", "WL", 8.7e-17),
                                         ("q", "VSS", 6.1e-17)])


def test_drawn_cell_pairs_the_fingers_of_mnr():
    devices, _ = spice.drawn_cell(core(), schematic(), 15, 15)
    fingers = [item for item in devices if item.name.startswith("XMNR")]
    assert [item.name for item in fingers] == ["XMNR0", "XMNR1"]
    assert all((item.drain, item.gate, item.source) == ("qb", "q", "VSS") for item in fingers)


@pytest.mark.parametrize("drop", ["XMNA", "XMNR1"])
def test_drawn_cell_missing_a_device_fails(drop):
    with pytest.raises(spice.NetlistError):
        spice.drawn_cell(core(drop=drop), schematic(), 15, 15)


def test_moved_puts_a_source_at_each_gate():
    text = "\n".join(spice.moved("moved", ["WL", "RWL", "WS", "WSDN", "WBL", "RBL", "VDDA", "VSS"], schematic(),
                                 [("q", "xc0_xr0_q", 1e-16), ("q", "WL", 2e-16)]))
    assert "dmna=0" in text.split("\n")[0]
    assert "vdmna g_dmna WL dc {dmna}" in text
    assert any(line.startswith("XMNA q g_dmna n VSS") for line in text.split("\n"))
    # a coupling to a net the subcircuit lacks is grounded, one to a port kept
    assert "c0 q VSS 1e-16" in text and "c1 q WL 2e-16" in text


def test_lumped_rows_leave_out_the_latch():
    text = "\n".join(spice.lumped("rest", ["WL", "RWL", "WS", "WSDN", "WBL", "RBL", "VDDA", "VSS"], schematic(), 15))
    assert "XMPL" not in text and "XMNR" not in text
    mna = next(line for line in text.split("\n") if line.startswith("XMNA"))
    assert mna.split()[1] == "QR" and "w=15 " in mna
