# ---------------------------------------------------------------------------
# test_pump_bench.py: pump bench deck against known stand-in cells
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK  = ROOT / "benches" / "pump.sp"
STUBS = ROOT / "tests" / "cases" / "pump" / "stubs.sp"


def run_deck(folder, stubs, deck=None):
    (folder / "header.inc").write_text("* stand-in cells carry their own supply level\n")
    (folder / "cells.inc").write_text(stubs)
    (folder / "pump.sp").write_text(DECK.read_text() if deck is None else deck)
    result = subprocess.run(["ngspice", "-b", "pump.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    return result.stdout + result.stderr


def figures(log, name):
    values = [float(v) for v in re.findall(rf"^{name}\s*=\s*(\S+)$", log, re.M)]
    if not values:
        raise AssertionError(f"no {name} in the log:\n{log}")
    return values


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_ratios_known_answer(tmp_path, ngspice):
    log = run_deck(tmp_path, STUBS.read_text())
    assert figures(log, "control_ua") == pytest.approx([100.0], rel=1e-6)
    assert figures(log, "ictl_v") == pytest.approx([0.42], abs=2e-5)
    assert figures(log, "copy_ratio") == pytest.approx([0.12, 0.08], rel=1e-6)


def test_swapped_pulses_read_the_other_way(tmp_path, ngspice):
    stubs = STUBS.read_text().replace("- 8u*v(e1, vss)/1.2 + 12u*v(e2, vss)/1.2",
                                      "+ 8u*v(e1, vss)/1.2 - 12u*v(e2, vss)/1.2")
    assert figures(run_deck(tmp_path, stubs), "copy_ratio") == pytest.approx([-0.12, -0.08], rel=1e-6)


def test_missing_cell_prints_no_ratio(tmp_path, ngspice):
    stubs = re.sub(r"\.subckt pump .*?\.ends pump\n", "", STUBS.read_text(), flags=re.S)
    log = run_deck(tmp_path, stubs)
    assert not re.search(r"^copy_ratio\s*=\s*[-+0-9.]", log, re.M)


def test_operating_point_holds_the_bypass_closed(tmp_path, ngspice):
    # with the hold gone the stand-in DAC halves, and both ratios double
    deck = DECK.read_text()
    assert ".ic v(xbias.settle)=0" in deck
    free = deck.replace(".ic v(xbias.settle)=0", "")
    log = run_deck(tmp_path, STUBS.read_text(), free)
    assert figures(log, "copy_ratio") == pytest.approx([0.24, 0.16], rel=1e-6)


# ---------------------------------------------------------------- reading the deck's log
LOG = """Note: Simulation executed from .control section
control_ua = 7.6165100000e+02
ictl_v = 6.2512200000e-01
copy_ratio = 1.4152969240e-01
copy_ratio = 1.3012969264e-01
"""


def test_log_known_answer():
    found = pump.read_log(LOG)
    assert found["control_ua"] == [pytest.approx(761.651)]
    assert found["ictl_v"] == [pytest.approx(0.625122)]
    assert found["copy_ratio"] == [pytest.approx(0.1415297), pytest.approx(0.1301297)]


def test_log_keeps_the_deck_order():
    swapped = LOG.replace("1.4152969240e-01", "X").replace("1.3012969264e-01", "1.4152969240e-01").replace(
        "X", "1.3012969264e-01")
    assert pump.read_log(swapped)["copy_ratio"] == [pytest.approx(0.1301297), pytest.approx(0.1415297)]


@pytest.mark.parametrize("broken", [
    LOG.replace("ictl_v = 6.2512200000e-01\n", ""),
    LOG.replace("copy_ratio = 1.3012969264e-01\n", ""),
    LOG + "copy_ratio = 1.3e-01\n",
    LOG.replace("6.2512200000e-01", "6.25l2e-01"),
    LOG.replace("7.6165100000e+02", "-7.6165100000e+02"),
    "",
])
def test_log_missing_garbled_or_extra_fails(broken):
    with pytest.raises(MeasureError):
        pump.read_log(broken)
