# ---------------------------------------------------------------------------
# test_pump_bench.py: pump bench deck against known stand-in cells
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
DECK  = ROOT / "benches" / "pump.sp"
STUBS = ROOT / "tests" / "cases" / "pump" / "stubs.sp"


def run_deck(folder, stubs):
    title, body = DECK.read_text().split("\n", 1)
    (folder / "deck.sp").write_text(f"{title}\n{stubs}\n{body}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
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
    title, body = free.split("\n", 1)
    (tmp_path / "deck.sp").write_text(f"{title}\n{STUBS.read_text()}\n{body}")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert figures(result.stdout + result.stderr, "copy_ratio") == pytest.approx([0.24, 0.16], rel=1e-6)
