# ---------------------------------------------------------------------------
# test_measure_step.py: the model's phase step from a run's state
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from measure import MeasureError
from measure.step import correction, error_pct, model_share, predicted_offsets

T_REF = 20e-9
GAIN = 2e-6
OFFSETS = [-600e-12, -200e-12, -100e-12, 0.0, 100e-12, 200e-12, 600e-12]


def linear_sweep(offsets=OFFSETS, gain=GAIN):
    return [gain * 2 * math.pi * o / T_REF for o in offsets]


def bent_sweep(knee=100e-12, below=1.0, above=0.5):
    """A detector whose gain falls to `above` of itself beyond the knee, either side."""
    def current(offset):
        inside = min(abs(offset), knee)
        outside = max(abs(offset) - knee, 0.0)
        return math.copysign(GAIN * 2 * math.pi * (below * inside + above * outside) / T_REF, offset)
    return [current(o) for o in OFFSETS]


# ---------------------------------------------------------------- correction
def test_linear_sweep_removes_the_share():
    removed = correction(OFFSETS, linear_sweep(), GAIN, 0.2, T_REF)
    assert removed(100e-12) == pytest.approx(20e-12)
    assert removed(-50e-12) == pytest.approx(-10e-12)


def test_sweep_order_does_not_matter():
    shuffled = [3, 0, 6, 1, 5, 2, 4]
    offsets = [OFFSETS[i] for i in shuffled]
    averages = [linear_sweep()[i] for i in shuffled]
    removed = correction(offsets, averages, GAIN, 0.2, T_REF)
    assert removed(150e-12) == pytest.approx(30e-12)


def test_falling_gain_removes_less_beyond_the_knee():
    removed = correction(OFFSETS, bent_sweep(), GAIN, 0.2, T_REF)
    assert removed(100e-12) == pytest.approx(20e-12)
    assert removed(200e-12) == pytest.approx(30e-12)


def test_error_outside_the_sweep_fails():
    removed = correction(OFFSETS, linear_sweep(), GAIN, 0.2, T_REF)
    with pytest.raises(MeasureError):
        removed(700e-12)


@pytest.mark.parametrize("offsets, averages", [
    (OFFSETS[:2], linear_sweep()[:2]),
    (OFFSETS, linear_sweep()[:-1]),
    (OFFSETS[:-1] + [float("nan")], linear_sweep()),
    (OFFSETS[:-1] + [200e-12], linear_sweep()),
])
def test_garbled_sweep_fails(offsets, averages):
    with pytest.raises(MeasureError):
        correction(offsets, averages, GAIN, 0.2, T_REF)


@pytest.mark.parametrize("gain, share", [(0.0, 0.2), (GAIN, 0.0), (GAIN, 1.0), (-GAIN, 0.2)])
def test_out_of_range_gain_or_share_fails(gain, share):
    with pytest.raises(MeasureError):
        correction(OFFSETS, linear_sweep(), gain, share, T_REF)


# ---------------------------------------------------------------- trajectory and share
def test_trajectory_approaches_the_lock_point():
    removed = correction(OFFSETS, linear_sweep(), GAIN, 0.2, T_REF)
    values = predicted_offsets(100e-12, 8e-12, removed, 6)
    expected = 40e-12 + 60e-12 * 0.8 ** np.arange(6)
    assert values == pytest.approx(expected, abs=1e-16)


def test_linear_detector_gives_the_small_signal_share_from_any_state():
    removed = correction(OFFSETS, linear_sweep(), GAIN, 0.17, T_REF)
    for first, drift in ((46e-12, 26e-12), (100e-12, 0.0), (-80e-12, -5e-12)):
        share, fit = model_share(first, drift, removed, 11)
        assert share == pytest.approx(0.17, abs=1e-3)
        assert fit["lock"] == pytest.approx(drift / 0.17, abs=1e-13)


def test_state_beyond_the_knee_sees_the_lower_gain():
    removed = correction(OFFSETS, bent_sweep(), GAIN, 0.2, T_REF)
    share, fit = model_share(120e-12, 28e-12, removed, 11)
    assert share == pytest.approx(0.1, abs=1e-3)
    assert fit["lock"] == pytest.approx(180e-12, abs=1e-13)
    share, _ = model_share(-20e-12, 12e-12, removed, 11)
    assert share == pytest.approx(0.2, abs=1e-3)


def test_too_few_cycles_fail():
    removed = correction(OFFSETS, linear_sweep(), GAIN, 0.2, T_REF)
    with pytest.raises(MeasureError):
        predicted_offsets(100e-12, 0.0, removed, 1)
    with pytest.raises(MeasureError):
        model_share(float("nan"), 0.0, removed, 11)


# ---------------------------------------------------------------- error
def test_error_is_taken_against_the_transistor_share():
    assert error_pct(0.18, 0.15) == pytest.approx(20.0)
    assert error_pct(0.12, 0.15) == pytest.approx(20.0)
    assert error_pct(0.15, 0.30) == pytest.approx(50.0)
    assert error_pct(0.30, 0.15) == pytest.approx(100.0)


@pytest.mark.parametrize("model, transistor", [(0.1, 0.0), (0.1, -0.1), (float("nan"), 0.1), (0.1, float("inf"))])
def test_error_of_unusable_shares_fails(model, transistor):
    with pytest.raises(MeasureError):
        error_pct(model, transistor)
