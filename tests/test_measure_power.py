# ---------------------------------------------------------------------------
# test_measure_power.py: average supply power and its sign
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.power import average_power_mw
from measure.wave import read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "measure"
TIME = np.linspace(0.0, 1e-6, 11)


def test_direct_current_from_a_supply_source():
    assert average_power_mw(TIME, np.full(11, -5e-3), 1.2, 0.0, 1e-6) == pytest.approx(6.0)


def test_current_given_as_drawn():
    assert average_power_mw(TIME, np.full(11, 5e-3), 1.2, 0.0, 1e-6, sign=1) == pytest.approx(6.0)


def test_wrong_sign_raises():
    with pytest.raises(MeasureError, match="negative"):
        average_power_mw(TIME, np.full(11, -5e-3), 1.2, 0.0, 1e-6, sign=1)
    with pytest.raises(MeasureError, match="negative"):
        average_power_mw(TIME, np.full(11, 5e-3), 1.2, 0.0, 1e-6)


def test_window_between_samples():
    current = -(1e-3 + 1e-3 * TIME / 1e-6)
    assert average_power_mw(TIME, current, 1.2, 0.25e-6, 0.75e-6) == pytest.approx(1.8)
    assert average_power_mw(TIME, current, 1.2, 0.0, 0.5e-6) == pytest.approx(1.5)


def test_brief_reverse_current_lowers_the_average():
    current = np.full(11, -2e-3)
    current[5] = 1e-3
    assert average_power_mw(TIME, current, 1.0, 0.0, 1e-6) == pytest.approx(1.7)


def test_from_a_wrdata_file():
    data = read_wrdata(CASES / "single_names.txt", ["a", "b", "i(vdd)"])
    power = average_power_mw(data["time"], data["i(vdd)"], 1.2, 0.0, 3e-10)
    assert power == pytest.approx(1.2 * 6.5 / 3)


@pytest.mark.parametrize("window", [(-1e-9, 0.5e-6), (0.5e-6, 1.1e-6), (0.5e-6, 0.5e-6)])
def test_window_outside_the_run(window):
    with pytest.raises(MeasureError, match="window"):
        average_power_mw(TIME, np.full(11, -1e-3), 1.2, *window)


def test_bad_power_inputs():
    with pytest.raises(MeasureError, match="sign"):
        average_power_mw(TIME, np.full(11, -1e-3), 1.2, 0.0, 1e-6, sign=0)
    with pytest.raises(MeasureError, match="vdd"):
        average_power_mw(TIME, np.full(11, -1e-3), -1.2, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="shape"):
        average_power_mw(TIME, np.full(10, -1e-3), 1.2, 0.0, 1e-6)
    with pytest.raises(MeasureError, match="non-finite"):
        average_power_mw(TIME, np.full(11, np.nan), 1.2, 0.0, 1e-6)
