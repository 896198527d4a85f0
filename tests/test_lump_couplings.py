# ---------------------------------------------------------------------------
# test_lump_couplings.py  Coupling reduction of an extracted netlist
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import lump_couplings  # noqa: E402

NETLIST = """* test
.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 A B 2e-18
C1 A B 1e-16
C2 A VSS 3e-16
C3 VSS B 5e-17
.ends cell
"""


def capacitors(text):
    return [line.split() for line in text.split("\n") if line[:1] and line[:1] in "cC"]


def test_small_coupling_grounded_and_total_kept():
    text, (kept, grounded, total) = lump_couplings.lump(NETLIST)
    assert (kept, grounded) == (1, 1)
    assert total == pytest.approx(4.52e-16)
    values = {(first, second): float(value) for _, first, second, value in capacitors(text)}
    assert values[("A", "B")] == pytest.approx(1e-16)
    assert values[("A", "VSS")] == pytest.approx(3.02e-16)
    assert values[("B", "VSS")] == pytest.approx(5.2e-17)
    assert sum(values.values()) == pytest.approx(total)


def test_devices_and_ends_untouched():
    text, _ = lump_couplings.lump(NETLIST)
    assert "X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text
    assert text.rstrip().endswith(".ends cell")


@pytest.mark.parametrize("bad", ["C0 A B 2f\n", "C0 A B\n"])
def test_garbled_capacitor_fails(bad):
    with pytest.raises(ValueError):
        lump_couplings.lump(NETLIST.replace("C0 A B 2e-18\n", bad))


def test_missing_input_fails(tmp_path):
    script = Path(lump_couplings.__file__)
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
