# ---------------------------------------------------------------------------
# test_drift.py: deck inputs and figures of the drift bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
from drift import BenchError  # noqa: E402


# ---------------------------------------------------------------- deck inputs
def test_inputs_set_band_and_code_bits():
    text = drift.set_inputs(drift.DECK.read_text(), 5, 0x81)
    assert ".param band2=1 band1=0 band0=1" in text
    assert ".param code7=1 code6=0 code5=0 code4=0 code3=0 code2=0 code1=0 code0=1" in text


@pytest.mark.parametrize("band, code", [(8, 0), (0, 256), (-1, 0)])
def test_inputs_refuse_out_of_range(band, code):
    with pytest.raises(BenchError):
        drift.set_inputs(drift.DECK.read_text(), band, code)


def test_inputs_need_the_param_lines():
    with pytest.raises(BenchError):
        drift.set_inputs("* no parameters\n", 4, 128)


# ---------------------------------------------------------------- ngspice output
def test_parse_reads_the_measurements():
    found = drift.parse((CASES / "drift_fixed_code.txt").read_text())
    assert found["f_mhz"] == pytest.approx(496.477)
    assert found["i_ctl"] == pytest.approx(9.492068e-05)


def test_parse_fails_on_a_failed_measurement():
    text = (CASES / "drift_fixed_code.txt").read_text()
    text = text.replace("t_last              =  2.574870e-08", "t_last failed!")
    with pytest.raises(BenchError):
        drift.parse(text)


def test_parse_fails_on_a_garbled_value():
    with pytest.raises(BenchError):
        drift.parse((CASES / "drift_fixed_code_garbled.txt").read_text())


def test_parse_fails_on_empty_output():
    with pytest.raises(BenchError):
        drift.parse("")


# ---------------------------------------------------------------- figures
def test_known_drift():
    figures = drift.drift({-40.0: 460.0, 27.0: 500.0, 125.0: 560.0})
    assert figures["spread_pct"] == pytest.approx(100 * (560 / 460 - 1))
    assert figures["rise_pct"] == pytest.approx(12.0)
    assert figures["fall_pct"] == pytest.approx(-8.0)


@pytest.mark.parametrize("cold, hot", [(480.0, 520.0), (520.0, 480.0)])
def test_spread_in_either_order(cold, hot):
    figures = drift.drift({-40.0: cold, 27.0: 500.0, 125.0: hot})
    assert figures["spread_pct"] == pytest.approx(100 * (520 / 480 - 1))
    assert figures["rise_pct"] == pytest.approx(4.0)
    assert figures["fall_pct"] == pytest.approx(-4.0)


@pytest.mark.parametrize("frequencies", [{-40.0: 480.0, 125.0: 520.0}, {27.0: 500.0},
                                         {-40.0: 480.0, 27.0: -1.0}, {-40.0: 480.0, 27.0: 500}])
def test_drift_refuses_bad_input(frequencies):
    with pytest.raises(BenchError):
        drift.drift(frequencies)
