# ---------------------------------------------------------------------------
# test_decks.py  Committed decks against their generator
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "cells"))
import gen_benches  # noqa: E402

DECKS = gen_benches.decks()


@pytest.mark.parametrize("name", sorted(DECKS))
def test_deck_is_generated(name):
    # the macro decks copy macro/krill_macro.spice, so a change there must be typed out again
    assert (ROOT / "benches" / f"{name}.sp").read_text() == DECKS[name], "run python3 benches/gen_benches.py"
