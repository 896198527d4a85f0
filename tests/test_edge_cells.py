# ---------------------------------------------------------------------------
# test_edge_cells.py  Extracted loads of the array's edge cells
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import edge_cells  # noqa: E402
import spice  # noqa: E402


def schematic():
    return spice.flat(spice.read_netlist(edge_cells.SCHEMATIC), "krill_bitcell")


def cell_lines(column, row, finger_order=1, wide_mna=False):
    """The devices of one cell as Magic names them, the two fingers of MNR
    listed in either order."""
    prefix = f"xc{column}_xr{row}_"
    nets = {"WL": f"WL{row}", "RWL": f"RWL{row}", "WS": f"ws{column}", "WSDN": f"wsdn{column}",
            "WBL": f"WBL{column}", "RBL": f"RBL{column}", "VDDA": "VDDA", "VSS": "VSS"}
    devices = schematic()
    fingers = [item for item in devices if item.name.startswith("XMNR")]
    ordered = [item for item in devices if not item.name.startswith("XMNR")] + fingers[::finger_order]
    lines = []
    for index, item in enumerate(ordered):
        drain, gate, source, bulk = (nets.get(net, prefix + net) for net in (item.drain, item.gate, item.source,
                                                                              item.bulk))
        junction = "0.27" if item.name == "XMNR1" else "0.18"
        width = "2" if wide_mna and item.name == "XMNA" else item.params["w"]
        lines.append(f"X{prefix}{index} {drain} {gate} {source} {bulk} {item.model} "
                     f"ad=0.14 pd=1.28 as={junction} ps=1.4 w={width} l={item.params['l']}")
    return lines


def core(extra=(), **options):
    lines = [".subckt krill_core WL7 WL8 RWL7 RWL8 VDDA VSS"]
    lines += cell_lines(1, 8) + cell_lines(2, 7, **options)
    lines += ["C1 xc1_xr8_q VSS 5e-16", "C2 xc1_xr8_q xc1_xr8_qb 3e-16", "C3 WL8 xc1_xr8_q 8e-17",
              "C4 xc1_xr7_q xc1_xr8_q 7e-17", "C5 WL8 VSS 9e-15"]
    for net in ("qb", "n", "r", "xl_f"):
        lines.append(f"C_{net} xc1_xr8_{net} VSS 2e-17")
        lines.append(f"C7_{net} xc2_xr7_{net} VSS 2e-17")
    lines += ["C7_q xc2_xr7_q VSS 1e-16"]
    lines += list(extra)
    lines.append(".ends krill_core")
    return spice.subckts("\n".join(lines))["krill_core"]


def test_node_loads_known():
    loads = edge_cells.node_loads(edge_cells.couplings(core()), 1, 8)
    assert sum(loads["q"].values()) == pytest.approx(9.5e-16)
    assert loads["q"]["WL"] == pytest.approx(8e-17)
    assert loads["q"]["xc1_xr7_q"] == pytest.approx(7e-17)
    assert loads["qb"]["q"] == pytest.approx(3e-16)


def test_node_loads_add_parallel_capacitors():
    loads = edge_cells.node_loads(edge_cells.couplings(core(["C6 xc1_xr8_q WL8 2e-17"])), 1, 8)
    assert loads["q"]["WL"] == pytest.approx(1e-16)


def test_cell_missing_from_the_extraction_fails():
    with pytest.raises(spice.NetlistError):
        edge_cells.node_loads(edge_cells.couplings(core()), 3, 8)


def test_finger_order_does_not_count_as_a_difference():
    pairs = (core(finger_order=1), core(finger_order=-1))
    first, second = (edge_cells.geometry(item, schematic(), 2, 7) for item in pairs)
    assert first == second
    assert first["XMNR"][0] != first["XMNR"][1]


def test_changed_device_is_seen():
    extracted = core(wide_mna=True)
    assert edge_cells.geometry(extracted, schematic(), 2, 7)["XMNA"] \
        != edge_cells.geometry(extracted, schematic(), 1, 8)["XMNA"]


@pytest.mark.parametrize("column, row, place", [
    (2, 7, "inner"), (0, 8, "array edge left"), (15, 3, "array edge right"), (4, 5, "strap left"),
    (3, 5, "strap right"), (1, 0, "bottom"), (15, 15, "array edge right, top"),
])
def test_place_of(column, row, place):
    assert edge_cells.place_of(column, row) == place
