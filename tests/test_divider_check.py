# ---------------------------------------------------------------------------
# test_divider_check.py: divider and reference buffer timing checks
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import divider_check
from divider_check import check_divider, check_refbuf, divider_power, output_edges
from measure import MeasureError

VDD = 1.2
PERIOD = 2e-9
RELEASE = 4e-9
RAMP = 20e-12
STEP = 5e-12


def square(time, rises, falls, start_high=False):
    """Logic level with linear RAMP edges at the given 50% times."""
    value = np.full_like(time, VDD if start_high else 0.0)
    events = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    level = start_high
    for t, high in events:
        ramp = np.clip((time - (t - RAMP / 2)) / RAMP, 0.0, 1.0)
        if high and not level:
            value = np.where(time >= t - RAMP / 2, ramp * VDD, value)
        elif not high and level:
            value = np.where(time >= t - RAMP / 2, (1 - ramp) * VDD, value)
        level = bool(high)
    return value


def clock(time, offset):
    rises = np.arange(1e-9 + offset * PERIOD, time[-1], PERIOD)
    return square(time, rises, rises + PERIOD / 2)


def divider_waves(divide, periods=3, lead_at=-0.2, lag_at=0.2, clears=None,
                  half_in_reset=True, period=PERIOD):
    """Waves of a working divider, with the timing knobs the tests turn."""
    first = 1e-9 + 0.2 * PERIOD + 2 * PERIOD
    stop = first + (periods * divide + 2) * period
    time = np.arange(0.0, stop, STEP)
    mains = first + divide * period * np.arange(periods + 1)
    mains = mains[mains < stop - period]
    high = (divide - divide // 2) * period
    waves = {"time": time, "cnt": clock(time, 0.7), "lead": clock(time, 0.0),
             "main": clock(time, 0.2), "lag": clock(time, 0.4)}
    waves["div_lead"] = square(time, mains + lead_at * period, mains + lead_at * period + high)
    waves["div_main"] = square(time, mains, mains + high)
    waves["div_lag"] = square(time, mains + lag_at * period, mains + lag_at * period + high)
    clears = clears or [1.2] * len(mains)
    half_rises = mains + (high - 0.5 * period)
    half_falls = [mains[k + 1] - 0.2 * period - clears[k] * period
                  for k in range(len(mains) - 1)]
    half_falls.append(half_rises[-1] + period)
    waves["div_half"] = square(time, list(half_rises), [RELEASE + 0.5 * period] + half_falls,
                               start_high=half_in_reset)
    return waves


# ---------------------------------------------------------------- divider

@pytest.mark.parametrize("divide", [8, 11, 12])
def test_working_divider_passes(divide):
    figures, faults = check_divider(divider_waves(divide), PERIOD, divide, RELEASE, VDD)
    assert faults == []
    assert figures["divide"] == pytest.approx(divide, abs=0.01)
    assert figures["lead_to_main"] == pytest.approx(0.2, abs=0.005)
    assert figures["main_to_lag"] == pytest.approx(0.2, abs=0.005)
    assert figures["half_rise"] == pytest.approx(divide - divide // 2 - 0.5, abs=0.01)


def test_twice_the_count_fails():
    _, faults = check_divider(divider_waves(16), PERIOD, 8, RELEASE, VDD)
    assert any("periods" in fault for fault in faults)


def test_half_the_period_fails():
    waves = divider_waves(10, period=PERIOD / 2, periods=5)
    _, faults = check_divider(waves, PERIOD, 10, RELEASE, VDD)
    assert any("periods" in fault for fault in faults)


def test_swapped_lead_and_lag_fail():
    waves = divider_waves(10, lead_at=0.2, lag_at=-0.2)
    _, faults = check_divider(waves, PERIOD, 10, RELEASE, VDD)
    assert any("div_lead to div_main" in fault for fault in faults)


def test_double_spacing_fails():
    waves = divider_waves(10, lead_at=-0.4, lag_at=0.4)
    _, faults = check_divider(waves, PERIOD, 10, RELEASE, VDD)
    assert any("T/5 expected" in fault for fault in faults)


def test_late_clear_release_fails():
    waves = divider_waves(10, clears=[0.5, 0.5, 0.5, 0.5])
    _, faults = check_divider(waves, PERIOD, 10, RELEASE, VDD)
    assert any("cycles before div_lead" in fault for fault in faults)


@pytest.mark.parametrize("clears", [[1.5, 3.0, 2.0, 2.0], [3.0, 1.5, 2.0, 2.0]])
def test_half_clear_reports_the_least_in_either_order(clears):
    figures, faults = check_divider(divider_waves(10, clears=clears), PERIOD, 10, RELEASE, VDD)
    assert faults == []
    assert figures["half_clear"] == pytest.approx(1.5, abs=0.01)


def test_half_low_in_reset_fails():
    waves = divider_waves(10, half_in_reset=False)
    _, faults = check_divider(waves, PERIOD, 10, RELEASE, VDD)
    assert any("not high while rst_n is low" in fault for fault in faults)


def test_missing_vector_raises():
    waves = divider_waves(10)
    del waves["div_lag"]
    with pytest.raises(MeasureError, match="div_lag"):
        check_divider(waves, PERIOD, 10, RELEASE, VDD)


def test_non_finite_vector_raises():
    waves = divider_waves(10)
    waves["div_main"][100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        check_divider(waves, PERIOD, 10, RELEASE, VDD)


def test_release_outside_run_raises():
    with pytest.raises(MeasureError, match="release"):
        check_divider(divider_waves(10), PERIOD, 10, 1.0, VDD)


def test_silent_divider_fails():
    waves = divider_waves(10)
    waves["div_main"] = np.zeros_like(waves["time"])
    _, faults = check_divider(waves, PERIOD, 10, RELEASE, VDD)
    assert faults and "div_main rises" in faults[0]


# ---------------------------------------------------------------- reference buffer

def refbuf_waves(skew=10e-12, cleared=True, inverted=True):
    time = np.arange(0.0, 60e-9, STEP)
    ref_rise = np.array([6.3e-9, 13.6e-9, 20.9e-9, 28.2e-9, 35.5e-9, 42.8e-9])
    half_rise = np.array([10e-9, 30e-9, 50e-9])
    half_fall = np.array([2e-9, 12e-9, 32e-9, 52e-9])
    set_times, clear_times = [], []
    state = False
    for t in sorted([(t, "r") for t in ref_rise] + [(t, "h") for t in half_rise]):
        if t[1] == "r" and not state and not any((t[0] > h) and (t[0] < f) for h, f in
                                                  zip(half_rise, half_fall[1:])):
            set_times.append(t[0] + 0.25e-9)
            state = True
        elif t[1] == "h" and state and cleared:
            clear_times.append(t[0] + 0.2e-9)
            state = False
    ref = square(time, ref_rise, ref_rise + 2.5e-9)
    logic = square(time, ref_rise + 2.5e-9 + 0.15e-9, ref_rise + 0.15e-9, start_high=True)
    return {"time": time, "ref": ref,
            "div_half": square(time, half_rise, half_fall, start_high=True),
            "ref_t": square(time, set_times, clear_times),
            "ref_c": square(time, np.array(clear_times) + skew, np.array(set_times) + skew,
                            start_high=True),
            "clk_logic": logic if inverted else ref}


def test_working_refbuf_passes():
    figures, faults = check_refbuf(refbuf_waves(), VDD)
    assert faults == []
    assert figures["ref_to_ref_t"] == pytest.approx(0.25e-9, abs=5e-12)
    assert figures["clear_to_ref_t"] == pytest.approx(0.2e-9, abs=5e-12)
    assert figures["complement_skew"] == pytest.approx(10e-12, abs=3e-12)
    assert figures["ref_to_clk_logic"] == pytest.approx(0.15e-9, abs=5e-12)


def test_uncleared_reference_flop_fails():
    _, faults = check_refbuf(refbuf_waves(cleared=False), VDD)
    assert any("not cleared" in fault for fault in faults)


def test_skewed_complement_fails():
    _, faults = check_refbuf(refbuf_waves(skew=100e-12), VDD)
    assert any("ref_c does not fall" in fault for fault in faults)


def test_logic_clock_in_phase_fails():
    _, faults = check_refbuf(refbuf_waves(inverted=False), VDD)
    assert any("clk_logic" in fault for fault in faults)


def test_refbuf_missing_vector_raises():
    waves = refbuf_waves()
    del waves["clk_logic"]
    with pytest.raises(MeasureError, match="clk_logic"):
        check_refbuf(waves, VDD)


# ---------------------------------------------------------------- power

def test_power_over_whole_periods():
    time = np.linspace(0.0, 100e-9, 10001)
    current = np.where((time % 20e-9) < 10e-9, 300e-6, 100e-6)
    mains = np.array([5e-9, 25e-9, 45e-9, 65e-9, 85e-9])
    assert divider_power(time, current, mains, VDD) == pytest.approx(0.24, rel=1e-3)


def test_power_needs_three_edges():
    time = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(MeasureError, match="at least 3"):
        divider_power(time, np.ones_like(time), np.array([5e-9, 25e-9]), VDD)


# ---------------------------------------------------------------- output edges
def edge_waves(lead_delay=250e-12, main_delay=250e-12, lag_delay=250e-12):
    """Divider waves whose outputs follow their taps by the given delays."""
    waves = divider_waves(10)
    time = waves["time"]
    mains = 1e-9 + 0.2 * PERIOD + 2 * PERIOD + 10 * PERIOD * np.arange(3)
    for tap, delay, shift in (("lead", lead_delay, -0.2), ("main", main_delay, 0.0),
                              ("lag", lag_delay, 0.2)):
        outs = [m + shift * PERIOD for m in mains if m + 6 * PERIOD < time[-1]]
        waves["div_" + tap] = square(time, [t + delay for t in outs],
                                     [t + delay + 5 * PERIOD for t in outs])
    return waves


def test_output_edges_known_delays_and_middle():
    figures = output_edges(edge_waves(240e-12, 250e-12, 270e-12), VDD, RELEASE)
    assert figures["div_lead_delay"] == pytest.approx(240e-12, abs=1e-12)
    assert figures["div_main_delay"] == pytest.approx(250e-12, abs=1e-12)
    assert figures["div_lag_delay"] == pytest.approx(270e-12, abs=1e-12)
    assert figures["window_middle"] == pytest.approx(5e-12, abs=1e-12)
    assert figures["div_lead_rise"] == pytest.approx(0.6 * RAMP, abs=1e-12)


def test_output_edges_middle_sign_in_both_orders():
    early = output_edges(edge_waves(270e-12, 250e-12, 240e-12), VDD, RELEASE)
    late = output_edges(edge_waves(240e-12, 250e-12, 270e-12), VDD, RELEASE)
    assert early["window_middle"] == pytest.approx(5e-12, abs=1e-12)
    assert late["window_middle"] == pytest.approx(5e-12, abs=1e-12)
    skewed = output_edges(edge_waves(250e-12, 280e-12, 250e-12), VDD, RELEASE)
    assert skewed["window_middle"] == pytest.approx(-30e-12, abs=1e-12)


def test_output_edges_swapped_lead_and_lag_raise():
    waves = edge_waves()
    waves["div_lead"], waves["div_lag"] = waves["div_lag"], waves["div_lead"]
    with pytest.raises(MeasureError):
        output_edges(waves, VDD, RELEASE)


def test_output_edges_missing_vector_raises():
    waves = edge_waves()
    del waves["div_main"]
    with pytest.raises(MeasureError):
        output_edges(waves, VDD, RELEASE)


def test_deck_step_limit_is_fixed_in_time(tmp_path):
    for frequency in (300e6, 750e6):
        _, text = divider_check.deck(tmp_path / "header.spice", 1.2, frequency, [10], "out.txt")
        tran = [line for line in text.splitlines() if line.startswith("tran ")]
        assert len(tran) == 1
        assert float(tran[0].split()[-1]) == pytest.approx(10e-12)
