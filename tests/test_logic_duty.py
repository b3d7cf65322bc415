# ---------------------------------------------------------------------------
# test_logic_duty.py: figures of the duty and phase sweep
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from logic_duty import figures  # noqa: E402

LOG = """
  1.00ns INFO     cocotb.logic_tb                    duty_starts = 600
  2.00ns INFO     cocotb.logic_tb                    duty_locked = 598
  3.00ns INFO     cocotb.logic_tb                    duty_worst_lock_us = 15.25
"""


def test_figures_read_back():
    assert figures(LOG) == {"duty_starts": 600, "duty_locked": 598, "duty_worst_lock_us": 15.25}


def test_missing_figure_fails():
    with pytest.raises(ValueError):
        figures(LOG.replace("duty_locked = 598", "duty_locked = "))
