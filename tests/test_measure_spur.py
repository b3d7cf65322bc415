# ---------------------------------------------------------------------------
# test_measure_spur.py: reference spur from modulated edge trains
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError
from measure.spur import larger_spur, reference_spur_dbc

F_REF = 50e6
F_OUT = 500e6


def edges(dbc, periods=40, extra=3, f_out=F_OUT, f_mod=F_REF, phase=0.7, drift_ppm=0.0):
    """Edge train whose timing is modulated so that the sideband is dbc."""
    peak = 2.0 * 10 ** (dbc / 20.0) / (2 * np.pi * f_out)
    count = int(round(periods * f_out / F_REF)) + extra
    ideal = 2.3e-9 + np.arange(count) / (f_out * (1 + drift_ppm * 1e-6))
    return ideal + peak * np.sin(2 * np.pi * f_mod * ideal + phase)


@pytest.mark.parametrize("dbc", [-30.0, -42.0, -55.0])
def test_known_sideband(dbc):
    assert reference_spur_dbc(edges(dbc), F_REF, F_OUT) == pytest.approx(dbc, abs=0.05)


def test_double_deviation_is_six_db_up():
    assert reference_spur_dbc(edges(-46.0 + 20 * np.log10(2)), F_REF, F_OUT) \
        == pytest.approx(-46.0 + 6.02, abs=0.05)


def test_frequency_offset_is_removed():
    assert reference_spur_dbc(edges(-40.0, drift_ppm=300.0), F_REF, F_OUT) == pytest.approx(-40.0, abs=0.1)


def test_other_output_frequency():
    f_out = 400e6
    assert reference_spur_dbc(edges(-40.0, f_out=f_out), F_REF, f_out) == pytest.approx(-40.0, abs=0.05)


def test_modulation_at_twice_the_reference_is_not_counted():
    assert reference_spur_dbc(edges(-30.0, f_mod=2 * F_REF), F_REF, F_OUT) < -80.0


def test_too_few_reference_periods():
    with pytest.raises(MeasureError, match="reference periods"):
        reference_spur_dbc(edges(-40.0, periods=1, extra=4), F_REF, F_OUT)


def test_bad_spur_inputs():
    with pytest.raises(MeasureError, match="at least 3"):
        reference_spur_dbc([0.0, 2e-9], F_REF, F_OUT)
    with pytest.raises(MeasureError, match="positive"):
        reference_spur_dbc(edges(-40.0), 0.0, F_OUT)
    with pytest.raises(MeasureError, match="resolve"):
        reference_spur_dbc(np.arange(100) * 15e-9, F_REF, F_OUT)


# ---------------------------------------------------------------- larger of two runs
def test_larger_spur_in_both_orders():
    settling, transistor = ("settling run", -55.5), ("transistor run", -47.2)
    assert larger_spur(dict([settling, transistor])) == transistor
    assert larger_spur(dict([transistor, settling])) == transistor
    assert larger_spur({"a": -38.0, "b": -61.0}) == ("a", -38.0)
    assert larger_spur({"b": -61.0, "a": -38.0}) == ("a", -38.0)


def test_larger_spur_takes_measured_spurs():
    figures = {"settling run": reference_spur_dbc(edges(-52.0), F_REF, F_OUT),
               "transistor run": reference_spur_dbc(edges(-44.0), F_REF, F_OUT)}
    name, value = larger_spur(figures)
    assert name == "transistor run"
    assert value == pytest.approx(-44.0, abs=0.05)


def test_larger_spur_refuses_missing_or_garbled_figures():
    with pytest.raises(MeasureError, match="no spur"):
        larger_spur({})
    with pytest.raises(MeasureError, match="not a level"):
        larger_spur({"settling run": -50.0, "transistor run": float("nan")})
    with pytest.raises(MeasureError, match="not a level"):
        larger_spur({"settling run": "-50"})
