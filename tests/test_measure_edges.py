# ---------------------------------------------------------------------------
# test_measure_edges.py: crossings, period statistics and mean frequency
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings, mean_frequency, period_stats, phase_times, transition_times

FREQUENCY = 437e6
PERIOD = 1.0 / FREQUENCY


def sine(cycles=20, points=200):
    time = np.linspace(0.0, cycles * PERIOD, cycles * points + 1)[:-1] + 0.013 * PERIOD
    return time, 0.6 + 0.6 * np.sin(2 * np.pi * FREQUENCY * time)


# crossings

def test_rise_and_fall_of_a_sine():
    time, value = sine()
    rise = crossings(time, value, 0.6, "rise")
    fall = crossings(time, value, 0.6, direction="fall")
    assert len(rise) == 20 and len(fall) == 20
    np.testing.assert_allclose(rise, PERIOD * np.arange(1, 21), atol=1e-5 * PERIOD)
    np.testing.assert_allclose(fall, PERIOD * (np.arange(20) + 0.5), atol=1e-5 * PERIOD)


def test_default_direction_is_rise():
    time, value = sine()
    np.testing.assert_array_equal(crossings(time, value, 0.6), crossings(time, value, 0.6, "rise"))


def test_interpolated_crossing_of_a_ramp():
    rise = crossings([0.0, 1e-9, 2e-9], [0.0, 0.4, 1.2], 0.6)
    np.testing.assert_allclose(rise, [1.25e-9], rtol=1e-12)
    fall = crossings([0.0, 1e-9, 2e-9], [1.2, 0.8, 0.0], 0.6, "fall")
    np.testing.assert_allclose(fall, [1.25e-9], rtol=1e-12)


def test_sample_on_the_level_counts_once():
    rise = crossings([0.0, 1.0, 2.0, 3.0], [0.0, 0.6, 1.2, 1.2], 0.6)
    np.testing.assert_array_equal(rise, [1.0])


@pytest.mark.parametrize("direction", ["up", "both", "", None])
def test_bad_direction(direction):
    with pytest.raises(MeasureError, match="direction"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, direction)


def test_too_few_points_and_bad_shapes():
    with pytest.raises(MeasureError, match="at least 2"):
        crossings([0.0], [1.0], 0.5)
    with pytest.raises(MeasureError, match="shape"):
        crossings([0.0, 1.0, 2.0], [1.0, 0.0], 0.5)
    with pytest.raises(MeasureError, match="backwards"):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# periods and frequency

def test_period_stats_of_alternating_periods():
    edges = np.cumsum([0.0] + [1.9e-9, 2.1e-9] * 50)
    mean, rms = period_stats(edges)
    assert mean == pytest.approx(2.0e-9, rel=1e-9)
    assert rms == pytest.approx(0.1e-9, rel=1e-6)


def test_mean_frequency_of_a_sine():
    time, value = sine()
    assert mean_frequency(crossings(time, value, 0.6)) == pytest.approx(FREQUENCY, rel=1e-6)


def test_mean_frequency_ignores_periodic_jitter():
    index = np.arange(400)
    edges = index / 512e6 + 3e-12 * np.sin(2 * np.pi * index / 10.0)
    assert mean_frequency(edges) == pytest.approx(512e6, rel=2e-6)


def test_too_few_edges():
    with pytest.raises(MeasureError, match="at least 3"):
        mean_frequency([0.0, 1e-9])
    with pytest.raises(MeasureError, match="at least 3"):
        period_stats([0.0, 1e-9])
    with pytest.raises(MeasureError, match="rise strictly"):
        mean_frequency([0.0, 2e-9, 1e-9])


# transition_times

def trapezoid(rise, fall, ramp_up, ramp_down, stop=10e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    up = np.clip((time - rise) / ramp_up, 0.0, 1.0)
    down = np.clip((time - fall) / ramp_down, 0.0, 1.0)
    return time, 1.2 * (up - down)


def test_transition_times_of_known_ramps():
    time, value = trapezoid(2e-9, 6e-9, 100e-12, 50e-12)
    starts, lengths = transition_times(time, value, 0.24, 0.96, "rise")
    np.testing.assert_allclose(lengths, [60e-12], atol=0.01e-12)
    np.testing.assert_allclose(starts, [2.02e-9], atol=0.01e-12)
    starts, lengths = transition_times(time, value, 0.24, 0.96, "fall")
    np.testing.assert_allclose(lengths, [30e-12], atol=0.01e-12)
    np.testing.assert_allclose(starts, [6.01e-9], atol=0.01e-12)


def test_transition_cut_by_the_record_is_left_out():
    time, value = trapezoid(-50e-12, 6e-9, 100e-12, 50e-12)
    starts, lengths = transition_times(time, value, 0.24, 0.96, "rise")
    assert len(lengths) == 0


def test_transition_levels_out_of_order_raise():
    time, value = trapezoid(2e-9, 6e-9, 100e-12, 50e-12)
    with pytest.raises(MeasureError):
        transition_times(time, value, 0.96, 0.24, "rise")
    with pytest.raises(MeasureError):
        transition_times(time, value, 0.24, 0.96, "up")


# ---------------------------------------------------------------- phase passes
def test_phase_times_of_a_ring_started_late():
    time = np.linspace(0, 12e-9, 601)
    phase = np.where(time > 1e-9, (time - 1e-9) * 500e6, 0.0)
    found = phase_times(time, phase, 0.2)
    assert found[:3] == pytest.approx([1.4e-9, 3.4e-9, 5.4e-9], abs=1e-15)
    assert len(found) == 6


def test_phase_times_follow_the_offset_and_frequency():
    time = np.linspace(0, 10e-9, 1001)
    phase = time * 400e6
    assert phase_times(time, phase, 0.5)[:2] == pytest.approx([1.25e-9, 3.75e-9], abs=1e-15)
    assert phase_times(time, phase, 0.0)[0] == pytest.approx(2.5e-9, abs=1e-15)


def test_phase_times_refuse_a_falling_phase():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="falls"):
        phase_times(time, -time * 500e6, 0.2)
    with pytest.raises(MeasureError):
        phase_times(time[:5], time * 500e6, 0.2)

