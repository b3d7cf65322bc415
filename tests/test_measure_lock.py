# ---------------------------------------------------------------------------
# test_measure_lock.py: offsets, lock criteria and settling
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from measure import MeasureError
from measure.lock import approach, assess_lock, cycle_offsets, hunt_centre, settle_time

F_REF = 50e6
N_DIV = 10
T_REF = 1.0 / F_REF
CYCLES = 100


def run(offset=25e-12, wobble=5e-12, ppm=0.0, flags=None):
    """Reference, div_main and spine edges of a loop in lock."""
    cycle = np.arange(CYCLES)
    ref = 1e-9 + cycle * T_REF
    div = ref + offset + wobble * np.sin(2 * np.pi * cycle / 7.0)
    period = T_REF / N_DIV / (1.0 + ppm * 1e-6)
    spine = 0.4e-9 + period * np.arange(CYCLES * N_DIV)
    if flags is None:
        flags = np.ones(CYCLES, dtype=int)
    return ref, div, spine, flags


def assess(ref, div, spine, flags, t_start=0.8e-6, t_stop=1.9e-6):
    return assess_lock(ref, div, spine, flags, F_REF, N_DIV, t_start, t_stop)


# offsets

def test_late_div_is_positive():
    ref, div, _, _ = run(offset=30e-12, wobble=0.0)
    np.testing.assert_allclose(cycle_offsets(ref, div), 30e-12, rtol=1e-6)


def test_early_div_is_negative():
    ref, div, _, _ = run(offset=-30e-12, wobble=0.0)
    np.testing.assert_allclose(cycle_offsets(ref, div), -30e-12, rtol=1e-6)


def test_nearest_edge_is_taken():
    ref = np.array([0.0, 20e-9, 40e-9])
    div = np.array([12e-9, 32e-9, 52e-9])
    np.testing.assert_allclose(cycle_offsets(ref, div), [12e-9, -8e-9, -8e-9], rtol=1e-9)


def test_no_div_edges():
    with pytest.raises(MeasureError, match="at least 1"):
        cycle_offsets([0.0, 20e-9], [])


# lock criteria

def test_locked_run():
    result = assess(*run())
    assert result["locked"] is True
    assert result["reasons"] == []
    assert result["window_all"] is True
    assert abs(result["freq_error_ppm"]) < 1.0
    assert result["offset_mean_ps"] == pytest.approx(25.0, abs=1.0)
    assert result["offset_span_ps"] == pytest.approx(2 * 5 * np.sin(2 * np.pi * 2 / 7), rel=0.01)


@pytest.mark.parametrize("ppm", [150.0, -150.0])
def test_frequency_error_has_its_sign(ppm):
    result = assess(*run(ppm=ppm))
    assert result["locked"] is False
    assert result["freq_error_ppm"] == pytest.approx(ppm, rel=0.01)
    assert any("ppm" in reason for reason in result["reasons"])


def test_frequency_inside_the_limit():
    assert assess(*run(ppm=60.0))["locked"] is True


def test_wide_offset_span():
    result = assess(*run(wobble=25e-12))
    assert result["locked"] is False
    assert result["offset_span_ps"] > 40.0
    assert any("offset" in reason for reason in result["reasons"])


def test_window_miss_inside_the_interval():
    flags = np.ones(CYCLES, dtype=int)
    flags[70] = 0
    result = assess(*run(flags=flags))
    assert result["locked"] is False
    assert result["window_all"] is False
    assert result["reasons"] == ["in_window low in 1 of 55 cycles"]


def test_window_miss_before_the_interval():
    flags = np.ones(CYCLES, dtype=int)
    flags[10] = 0
    assert assess(*run(flags=flags))["locked"] is True


def test_bad_lock_inputs():
    ref, div, spine, flags = run()
    with pytest.raises(MeasureError, match="window flags for"):
        assess(ref, div, spine, flags[:-1])
    with pytest.raises(MeasureError, match="0 or 1"):
        assess(ref, div, spine, flags * 0.6)
    with pytest.raises(MeasureError, match="empty"):
        assess(ref, div, spine, flags, t_start=1e-6, t_stop=1e-6)
    with pytest.raises(MeasureError, match="reference edges in the window"):
        assess(ref, div, spine, flags, t_start=5e-6, t_stop=6e-6)
    with pytest.raises(MeasureError, match="spine edges"):
        assess(ref, div, spine[:10], flags)


# settling

TIMES = 1e-9 + T_REF * np.arange(12)


def test_settle_time_of_a_decay():
    offsets = [100.0, -50.0, 20.0, 8.0, 3.0, -2.0, 1.0, 0.5, 0.0, 0.2, -0.2, 0.0]
    assert settle_time(offsets, TIMES, 5.0) == TIMES[4]


def test_settle_time_after_a_late_excursion():
    offsets = [10.0, 0.0, 0.0, -7.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    assert settle_time(offsets, TIMES, 5.0) == TIMES[4]


def test_settle_time_around_a_nonzero_mean():
    offsets = 40.0 + np.array([60.0, 30.0, 10.0, 4.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    assert settle_time(offsets, TIMES, 5.0) == TIMES[3]
    assert settle_time(offsets, TIMES, 100.0) == TIMES[0]


def test_never_settles():
    offsets = [0.0] * 11 + [30.0]
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(offsets, TIMES, 5.0)


def test_bad_settle_inputs():
    with pytest.raises(MeasureError, match="shape"):
        settle_time([1.0, 2.0], TIMES, 5.0)
    with pytest.raises(MeasureError, match="tolerance"):
        settle_time(np.zeros(12), TIMES, 0.0)


# ---------------------------------------------------------------- approach to a lock point
def test_approach_of_a_decay_from_above():
    k = np.arange(12)
    fit = approach(-50e-12 + 100e-12 * 0.8 ** k)
    assert fit["lock"] == pytest.approx(-50e-12, abs=0.2e-12)
    assert fit["ratio"] == pytest.approx(0.8, abs=0.002)
    assert fit["amplitude"] == pytest.approx(100e-12, rel=0.01)
    assert fit["rms"] < 1e-14


def test_approach_of_a_decay_from_below():
    k = np.arange(12)
    fit = approach(30e-12 - 80e-12 * 0.6 ** k)
    assert fit["lock"] == pytest.approx(30e-12, abs=0.2e-12)
    assert fit["ratio"] == pytest.approx(0.6, abs=0.002)
    assert fit["amplitude"] == pytest.approx(-80e-12, rel=0.01)


def test_approach_ratios_differ_in_both_orders():
    k = np.arange(10)
    slow = approach(60e-12 * 0.9 ** k)
    fast = approach(60e-12 * 0.45 ** k)
    assert slow["ratio"] == pytest.approx(0.9, abs=0.002)
    assert fast["ratio"] == pytest.approx(0.45, abs=0.002)


def test_approach_of_a_drift_hits_the_grid_end():
    fit = approach(10e-12 * np.arange(10))
    assert fit["ratio"] > 0.99


def test_approach_of_an_oscillation_leaves_a_residual():
    k = np.arange(12)
    fit = approach(40e-12 * (-1.0) ** k)
    assert fit["rms"] > 30e-12


@pytest.mark.parametrize("values", [[1e-12, 2e-12, 3e-12], [1e-12, float("nan"), 0, 0, 0], [[1e-12] * 5]])
def test_bad_approach_inputs(values):
    with pytest.raises(MeasureError):
        approach(values)


# ---------------------------------------------------------------- hunt
def hunt(start, centre, half_span, turns, step=0.5, held=4):
    """Codes held at start, slewed to one side of centre, then a triangle about it."""
    codes = [start] * held
    value = start
    direction = -1 if start > centre else 1
    for _ in range(turns + 1):
        end = centre + direction * half_span
        while (end - value) * direction > 1e-9:
            value += direction * step
            codes.append(value)
        direction = -direction
    return codes


def test_hunt_centre_of_a_triangle_after_an_approach():
    result = hunt_centre(hunt(143.375, 137.125, 2.25, 3))
    assert result["mean"] == pytest.approx(137.125)
    assert (result["low"], result["high"]) == pytest.approx((134.875, 139.375))
    assert result["cycles"] == 18


def test_hunt_centre_from_below_and_above():
    below = hunt_centre(hunt(130.25, 136.25, 2.0, 3))
    above = hunt_centre(hunt(142.25, 136.25, 2.0, 3))
    assert below["mean"] == pytest.approx(136.25)
    assert above["mean"] == pytest.approx(136.25)


def test_hunt_centre_reads_the_same_at_any_run_end():
    codes = hunt(143.375, 137.125, 2.25, 6)
    means = [hunt_centre(codes[:end])["mean"] for end in range(50, len(codes))]
    assert means == pytest.approx([137.125] * len(means))


def test_hunt_centre_takes_the_last_period_of_a_shrinking_hunt():
    codes = list(np.arange(140.0, 133.9, -0.5)) + list(np.arange(134.5, 140.1, 0.5))
    for low, high in ((136.0, 138.0), (136.0, 138.0)):
        codes += list(np.arange(codes[-1] - 0.5, low - 0.1, -0.5)) + list(np.arange(low + 0.5, high + 0.1, 0.5))
    codes.append(137.5)
    result = hunt_centre(codes)
    assert result["mean"] == pytest.approx(137.0)
    assert result["high"] - result["low"] == pytest.approx(2.0)


def test_hunt_centre_without_a_whole_period_fails():
    with pytest.raises(MeasureError):
        hunt_centre(hunt(143.375, 137.125, 2.25, 1))
    with pytest.raises(MeasureError):
        hunt_centre([137.0] * 30)


def test_hunt_centre_refuses_garbled_codes():
    codes = hunt(143.375, 137.125, 2.25, 3)
    with pytest.raises(MeasureError):
        hunt_centre(codes[:-1] + [float("nan")])
    with pytest.raises(MeasureError):
        hunt_centre(np.array([codes, codes]))
    with pytest.raises(MeasureError):
        hunt_centre([])
