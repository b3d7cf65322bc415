# ---------------------------------------------------------------------------
# test_detector_bench.py: trim search reading of the detector bench
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from detector import UNDECIDED, balance, read_log
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "detector"
PS = 1e-12


def search(flip, constant, trims):
    """Steps of a search whose decision flips at trim flip, with offset equal
    to trim plus constant."""
    return [(t, t + constant, 1 if t < flip else 0) for t in trims]


TRIMS = [0.0, 64 * PS, 32 * PS, 16 * PS, 8 * PS, 12 * PS, 10 * PS, 11 * PS]


def test_known_balance():
    value, bracket, hold = balance(search(10.5 * PS, 50 * PS, TRIMS))
    assert value == pytest.approx(60.5 * PS, abs=1e-15)
    assert bracket == pytest.approx(1 * PS)
    assert hold == pytest.approx(0, abs=1e-18)


def test_negative_constant_keeps_its_sign():
    value, _, _ = balance(search(10.5 * PS, -50 * PS, TRIMS))
    assert value == pytest.approx(-39.5 * PS, abs=1e-15)


def test_run_order_does_not_matter():
    steps = search(10.5 * PS, 50 * PS, TRIMS)
    assert balance(steps)[0] == pytest.approx(balance(steps[::-1])[0], abs=1e-18)


def test_median_of_noisy_offsets():
    steps = search(10.5 * PS, 50 * PS, TRIMS)
    noisy = [(t, o + (2 * PS if k == 3 else 0), d) for k, (t, o, d) in enumerate(steps)]
    assert balance(noisy)[0] == pytest.approx(60.5 * PS, abs=1e-15)


def test_swapped_decisions_fail():
    steps = [(t, o, 1 - d) for t, o, d in search(10.5 * PS, 50 * PS, TRIMS)]
    with pytest.raises(MeasureError, match="monotonic"):
        balance(steps)


def test_one_sided_search_fails():
    with pytest.raises(MeasureError, match="outside"):
        balance(search(100 * PS, 0, TRIMS))


def test_wide_bracket_fails():
    with pytest.raises(MeasureError, match="wide"):
        balance(search(10.5 * PS, 0, TRIMS[:4]))


def test_sample_drift_fails():
    steps = search(10.5 * PS, 50 * PS, TRIMS)
    drifted = [(t, o + k * 2 * PS, d) for k, (t, o, d) in enumerate(steps)]
    with pytest.raises(MeasureError, match="one sample"):
        balance(drifted)


def test_too_few_runs_fail():
    with pytest.raises(MeasureError, match="at least"):
        balance(search(10.5 * PS, 0, TRIMS[:3]))


def test_recorded_search():
    steps, figures = read_log((CASES / "trim_search.log").read_text())
    assert len(steps) == 9
    assert steps[2] == (pytest.approx(-131.442 * PS), pytest.approx(-64.836 * PS), 1)
    assert figures["window_middle_ps"] == pytest.approx(-2.317)
    value, bracket, _ = balance(steps)
    assert value == pytest.approx(-2.325 * PS, abs=0.01 * PS)
    assert bracket == pytest.approx(1 * PS, abs=0.01 * PS)


def test_recorded_secant_search():
    steps, figures = read_log((CASES / "trim_search_secant.log").read_text())
    assert len(steps) == 4
    assert steps[2] == (pytest.approx(-30.9954 * PS), pytest.approx(-17.02 * PS), 1)
    assert figures["window_middle_ps"] == pytest.approx(-13.9405)
    value, bracket, hold = balance(steps)
    assert value == pytest.approx(-15.652 * PS, abs=0.01 * PS)
    assert bracket == pytest.approx(2 * PS, abs=0.01 * PS)
    assert hold == pytest.approx(1.534 * PS, abs=0.01 * PS)


def test_recorded_settled_search():
    steps, figures = read_log((CASES / "trim_search_settled.log").read_text())
    assert len(steps) == 4
    assert steps[2] == (pytest.approx(-43.6591 * PS), pytest.approx(-19.998 * PS), 1)
    assert figures["window_middle_ps"] == pytest.approx(10.452)
    value, bracket, hold = balance(steps)
    assert value == pytest.approx(-18.430 * PS, abs=0.01 * PS)
    assert bracket == pytest.approx(2 * PS, abs=0.01 * PS)
    assert hold == pytest.approx(2.027 * PS, abs=0.01 * PS)


def test_end_line_is_not_a_step():
    steps, figures = read_log("trim_end 0 time = 3.06408E-09\n")
    assert steps == [] and figures == {}


def test_latch_line_is_not_a_step():
    steps, figures = read_log("trim_latch 0 trim = 0 latch = 0.303001\n")
    assert steps == [] and figures == {}


def test_garbled_log_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        read_log((CASES / "trim_search_garbled.log").read_text())


def test_deck_failure_line_fails():
    with pytest.raises(MeasureError, match="measure failed"):
        read_log("trim_step 0 trim = 0 offset = 1e-12 late = 1\n"
                 "detector bench: a measure failed at trim 0\n")


def test_step_out_of_order_fails():
    with pytest.raises(MeasureError, match="out of order"):
        read_log("trim_step 1 trim = 0 offset = 1e-12 late = 1\n")


def test_figure_twice_fails():
    with pytest.raises(MeasureError, match="twice"):
        read_log("window_middle_ps = 1\nwindow_middle_ps = 2\n")


def test_empty_log_has_no_balance():
    steps, _ = read_log("")
    with pytest.raises(MeasureError):
        balance(steps)


def test_undecided_last_run_marks_the_balance():
    steps = search(10.5 * PS, 50 * PS, TRIMS[:-1])
    steps.append((10.5 * PS, 60.5 * PS, UNDECIDED))
    value, bracket, _ = balance(steps)
    assert value == pytest.approx(60.5 * PS, abs=1e-15)
    assert bracket == 0


def test_early_undecided_run_ends_the_search():
    steps = [(0.0, 50 * PS, 0), (-50 * PS, 0.0, UNDECIDED)]
    value, bracket, _ = balance(steps)
    assert value == pytest.approx(0.0, abs=1e-15)
    assert bracket == 0


def test_undecided_run_before_the_last_fails():
    steps = search(10.5 * PS, 50 * PS, TRIMS)
    steps[3] = (steps[3][0], steps[3][1], UNDECIDED)
    with pytest.raises(MeasureError, match="last"):
        balance(steps)


def test_undecided_run_outside_the_decided_ones_fails():
    steps = search(10.5 * PS, 50 * PS, TRIMS[:-1])
    steps.append((30 * PS, 80 * PS, UNDECIDED))
    with pytest.raises(MeasureError, match="outside"):
        balance(steps)


def test_undecided_line_is_read():
    steps, _ = read_log("trim_step 0 trim = 0 offset = 1e-12 late = undecided\n")
    assert steps == [(0.0, 1e-12, UNDECIDED)]
