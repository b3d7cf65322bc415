# ---------------------------------------------------------------------------
# test_detector_check.py: pulse, charge and decision measurements
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import detector_check as check
from measure import MeasureError, wave

CASES = Path(__file__).resolve().parent / "cases"
ICH = 12.5e-6


# pulse widths

def test_widths_of_the_pulse_pair_case():
    record = wave.read_wrdata(CASES / "detector_pulses.dat", ["e1", "e2"])
    bounds = [(0.5e-9, 2.5e-9)]
    np.testing.assert_allclose(check.pulse_widths(record["time"], record["e1"], 0.6, bounds),
                               [300e-12], atol=0.1e-12)
    np.testing.assert_allclose(check.pulse_widths(record["time"], record["e2"], 0.6, bounds),
                               [500e-12], atol=0.1e-12)


def test_garbled_case_fails():
    with pytest.raises(MeasureError):
        wave.read_wrdata(CASES / "detector_pulses_garbled.dat", ["e1", "e2"])


def test_widths_add_up_over_several_pulses():
    time = np.array([0, 1, 1.1, 2, 2.1, 3, 3.1, 3.5, 3.6, 5]) * 1e-9
    value = np.array([0, 0, 1, 1, 0, 0, 1, 1, 0, 0]) * 1.2
    np.testing.assert_allclose(check.pulse_widths(time, value, 0.6, [(0.5e-9, 4.5e-9)]),
                               [1.5e-9], rtol=1e-9)


def test_pulse_cut_by_interval_fails():
    record = wave.read_wrdata(CASES / "detector_pulses.dat", ["e1", "e2"])
    with pytest.raises(MeasureError):
        check.pulse_widths(record["time"], record["e1"], 0.6, [(1.2e-9, 2.5e-9)])
    with pytest.raises(MeasureError):
        check.pulse_widths(record["time"], record["e1"], 0.6, [(2e-9, 1e-9)])


# net charge

def pulse_current():
    time = np.linspace(0.0, 10e-9, 10001)
    current = np.full_like(time, 2e-6)
    current[(time >= 5.0e-9) & (time < 5.3e-9)] += ICH
    current[(time >= 5.3e-9) & (time < 5.8e-9)] -= ICH
    return time, current


def test_net_charge_of_a_doublet():
    time, current = pulse_current()
    charge = check.net_charge(time, current, [(4.5e-9, 6.5e-9)], 3e-9)
    np.testing.assert_allclose(charge, [-ICH * 200e-12], rtol=0.01)


def test_net_charge_sign_follows_the_wider_pulse():
    time, current = pulse_current()
    charge = check.net_charge(time, -current, [(4.5e-9, 6.5e-9)], 3e-9)
    assert charge[0] == pytest.approx(ICH * 200e-12, rel=0.01)


def test_net_charge_off_the_record_fails():
    time, current = pulse_current()
    with pytest.raises(MeasureError):
        check.net_charge(time, current, [(1e-9, 6.5e-9)], 3e-9)
    with pytest.raises(MeasureError):
        check.net_charge(time, current[:-1], [(4.5e-9, 6.5e-9)], 3e-9)


# logic levels

def test_levels_read_both_states():
    time = np.array([0.0, 1e-9, 1.1e-9, 3e-9])
    value = np.array([0.0, 0.0, 1.2, 1.2])
    np.testing.assert_array_equal(check.levels_at(time, value, [0.5e-9, 2e-9], 1.2), [0, 1])


def test_undecided_level_fails():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.6, 1.2])
    with pytest.raises(MeasureError):
        check.levels_at(time, value, [1e-9], 1.2)


# flip point

def test_flip_point_midway():
    offsets = np.array([-6, -4, -2, 0, 2, 4]) * 1e-12
    assert check.flip_point(offsets, [1, 1, 1, 0, 0, 0]) == pytest.approx(-1e-12)
    assert check.flip_point(offsets, [1, 1, 1, 1, 1, 0]) == pytest.approx(3e-12)


def test_flip_point_refuses_wrong_sign_and_double_flip():
    offsets = np.array([-4, -2, 0, 2]) * 1e-12
    with pytest.raises(MeasureError):
        check.flip_point(offsets, [0, 0, 1, 1])
    with pytest.raises(MeasureError):
        check.flip_point(offsets, [1, 0, 1, 0])
    with pytest.raises(MeasureError):
        check.flip_point(offsets[::-1], [1, 1, 0, 0])
    with pytest.raises(MeasureError):
        check.flip_point(offsets, [1, 1, 2, 0])


# gain and balance

def test_charge_gain_is_twice_ich_inside_the_window():
    offsets = np.linspace(-2e-9, 2e-9, 41)
    half = 0.5e-9
    charges = -2 * ICH * np.clip(offsets, -half, half) + 0.3e-15
    gain = check.charge_gain(offsets, charges, half - 0.05e-9)
    assert gain == pytest.approx(-2 * ICH, rel=1e-6)


def test_charge_gain_needs_points():
    with pytest.raises(MeasureError):
        check.charge_gain([-1e-9, 0.0, 1e-9], [1e-15, 0.0, -1e-15], 0.5e-9)


def test_balance_offset_of_shifted_widths():
    offsets = np.array([-0.4, -0.2, 0.0, 0.2, 0.4]) * 1e-9
    shift = 7e-12
    w1 = 0.5e-9 + (offsets - shift)
    w2 = 0.5e-9 - (offsets - shift)
    assert check.balance_offset(offsets, w1, w2, 0.45e-9) == pytest.approx(shift, abs=1e-15)
    with pytest.raises(MeasureError):
        check.balance_offset(offsets, w2, w1, 0.45e-9)


# stimulus

def test_reference_flop_is_held_clear_before_the_window():
    t_vco = 2.5e-9
    rises, falls = check.reference_levels([100e-9, 120e-9], [-8e-9, 0.3e-9], t_vco)
    np.testing.assert_allclose(rises, [100e-9 - t_vco, 120.3e-9])
    np.testing.assert_allclose(falls, [110e-9, 130e-9])


def test_coarse_offsets_are_symmetric_and_reach_the_edge():
    offsets = check.coarse_offsets(1 / 400e6)
    np.testing.assert_allclose(offsets, -offsets[::-1])
    assert 0.0 in offsets
    assert np.any(np.isclose(offsets, 0.5e-9 + check.COARSE_EDGE))


# sweep checks

def ideal_sweep(f_vco):
    t_vco = 1 / f_vco
    half = t_vco / 5
    offset = check.coarse_offsets(t_vco)
    start = np.clip(offset, -half, half)
    w1 = start + half
    w2 = half - start
    return {"pin_offset": offset, "w1": w1, "w2": w2,
            "charge": ICH * (w2 - w1),
            "late": (offset < 0).astype(int),
            "in_window": (np.abs(offset) < half).astype(int)}


def test_ideal_sweep_has_no_fault():
    assert check.check_sweep(ideal_sweep(400e6), 400e6) == []


def test_swapped_decision_and_charge_are_caught():
    result = ideal_sweep(600e6)
    result["late"] = 1 - result["late"]
    assert any("decision" in fault for fault in check.check_sweep(result, 600e6))
    result = ideal_sweep(600e6)
    result["charge"] = -result["charge"]
    assert any("charge" in fault for fault in check.check_sweep(result, 600e6))
    result = ideal_sweep(600e6)
    result["w1"], result["w2"] = result["w2"], result["w1"]
    assert any("sign" in fault for fault in check.check_sweep(result, 600e6))
