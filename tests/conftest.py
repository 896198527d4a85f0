# ---------------------------------------------------------------------------
# conftest.py  Import paths of the measurement tests
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches" / "measure", ROOT / "tests", ROOT / "tests" / "cases"):
    sys.path.insert(0, str(folder))
