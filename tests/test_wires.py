# ---------------------------------------------------------------------------
# test_wires.py  Wire estimates of the block benches scaled by the corner
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "blocks"))
import gen_periph_benches  # noqa: E402
import gen_sense_benches  # noqa: E402
from wires import scale_wires  # noqa: E402


def test_resistors_and_capacitors_scaled():
    text = "RWL0   wl0  wlf0  50\nCWL0   wlf0 0  25f\nCRBL0  rbl0 0 2p"
    assert scale_wires(text).split("\n") == [
        "RWL0   wl0  wlf0  {50*kwr}",
        "CWL0   wlf0 0  {25e-15*kwc}",
        "CRBL0  rbl0 0 {2e-12*kwc}",
    ]


def test_other_lines_kept():
    text = ("* CWL0 a comment\nXCTRL clk ce we 0 krill_ctrl\nVCLK clk 0 pulse(0 1.8 1n)\n"
            "CQ0 q0 0 {cq}\nR1 a b 50 tc1=0.001")
    assert scale_wires(text) == text


def test_block_decks_are_generated():
    folder = Path(gen_periph_benches.__file__).parent
    for name, deck in (("periph_seq", gen_periph_benches.sequence), ("periph_leak", gen_periph_benches.leakage),
                       ("sense_read", gen_sense_benches.read), ("sense_leak", gen_sense_benches.leak)):
        assert (folder / f"{name}.sp").read_text() == scale_wires(deck()), f"type out {name}.sp again"
