# ---------------------------------------------------------------------------
# test_parallel.py: merging an extraction's identical parallel fingers
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "parallel" / "fingers.spice"
sys.path.insert(0, str(ROOT / "layout"))

import parallel  # noqa: E402


def devices(text):
    return [line.split() for line in text.splitlines() if line.split()[5:6] and line.split()[5].startswith("sg13_")]


def test_identical_fingers_become_one_device():
    text, before, after = parallel.merged(CASE.read_text())
    assert (before, after) == (5, 3)
    found = {words[0]: words for words in devices(text)}
    assert found["X3"][1:5] == ["atail", "ictl", "vbn", "vdd"]
    assert "m=3" in found["X3"]
    # the end finger's larger junction keeps it apart
    assert "m=" not in " ".join(found["X184"]) and "ad=1.36p" in found["X184"]
    assert "m=" not in " ".join(found["X7"])


def test_other_lines_are_kept_in_place():
    text, _, _ = parallel.merged(CASE.read_text())
    lines = text.splitlines()
    assert lines[1].startswith(".subckt vco")
    assert "X6 ictl vdd cap_cmim l=38u w=38u" in lines and "C5 p0 vss 2.1f" in lines
    assert lines[-1] == ".ends"


def test_a_reversed_finger_takes_the_swapped_junctions():
    text, _, after = parallel.merged(
        "X1 a g b s sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.13u\n"
        "X2 b g a s sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=1u l=0.13u\n")
    assert after == 1 and "m=2" in text


def test_unequal_junctions_stay_apart():
    _, _, after = parallel.merged(
        "X1 a g b s sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=0.13u\n"
        "X2 a g b s sg13_lv_nmos ad=3p pd=4u as=1p ps=2u w=1u l=0.13u\n")
    assert after == 2


@pytest.mark.parametrize("text", [
    "X1 a g b s sg13_lv_nmos ad=1p w=1u l=0.13u m=2\n",
    "X1 a g b s sg13_lv_nmos ad=1p l=0.13u\n",
    "X1 a g b s sg13_lv_nmos ad 1p w=1u l=0.13u\n",
    "* no device\nC1 a 0 1f\n",
])
def test_multiplied_sizeless_garbled_or_empty_netlists_fail(text):
    with pytest.raises(parallel.NetlistError):
        parallel.merged(text)


def test_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    assert parallel.main([str(CASE), str(target)]) == 0
    assert target.read_text().startswith("* fingers.spice with identical parallel MOSFETs merged by m")
    assert parallel.main([str(tmp_path / "missing.spice"), str(target)]) == 1
