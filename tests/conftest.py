# ---------------------------------------------------------------------------
# conftest.py: test path setup
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1] / "benches"
if str(BENCHES) not in sys.path:
    sys.path.insert(0, str(BENCHES))
