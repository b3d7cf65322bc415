# ---------------------------------------------------------------------------
# test_detector_duty.py: reading and sign of the detector duty sweep
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from detector_duty import TREF, UNDECIDED, WINDOW, expected, fold, judge, read_log, report
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "detector_duty"
NS = 1e-9
PS = 1e-12


def deck_output(offset, late, e1_ps, e2_ps):
    lines = [f"offset = {offset:.5E}"]
    lines += [f"decision {k} late = {late} e1_ps = {e1_ps} e2_ps = {e2_ps}" for k in (2, 3)]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- reading
def test_case_log_reads_offset_and_both_decisions():
    offset, decisions = read_log((CASES / "early_reference.log").read_text())
    assert offset == pytest.approx(-0.5994 * NS, abs=1e-15)
    assert sorted(decisions) == [2, 3]
    late, e1, e2 = decisions[2]
    assert late == 1
    assert e2 == pytest.approx(842.17 * PS)
    assert e1 == pytest.approx(-0.0499637 * PS)


def test_undecided_is_kept():
    _, decisions = read_log(deck_output(-3 * NS, "undecided", 400, 400))
    assert decisions[3][0] == UNDECIDED


def test_garbled_case_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        read_log((CASES / "garbled.log").read_text())


def test_missing_decision_fails():
    text = deck_output(-3 * NS, 1, 0, 800).splitlines()
    with pytest.raises(MeasureError, match="window 3"):
        read_log("\n".join(text[:2]))


def test_missing_offset_fails():
    text = deck_output(-3 * NS, 1, 0, 800).splitlines()
    with pytest.raises(MeasureError, match="no offset"):
        read_log("\n".join(text[1:]))


def test_repeated_offset_fails():
    text = deck_output(-3 * NS, 1, 0, 800)
    with pytest.raises(MeasureError, match="repeated"):
        read_log("offset = 1e-9\n" + text)


def test_deck_failure_line_fails():
    with pytest.raises(MeasureError, match="window 2 was not read"):
        read_log("detector duty bench: window 2 was not read\n")


# ---------------------------------------------------------------- sign
def test_fold_into_one_period():
    assert fold(-12 * NS) == pytest.approx(8 * NS)
    assert fold(12 * NS) == pytest.approx(-8 * NS)
    assert fold(-TREF / 2) == pytest.approx(TREF / 2)
    assert fold(3 * NS) == pytest.approx(3 * NS)


def test_leading_reference_owes_late():
    assert expected(-3 * NS) == 1
    assert expected(-9.9 * NS) == 1
    assert expected(-WINDOW - 10 * PS) == 1


def test_trailing_reference_owes_early():
    assert expected(3 * NS) == 0
    assert expected(9.9 * NS) == 0
    assert expected(WINDOW + 10 * PS) == 0


def test_window_is_a_fifth_of_the_ring_period_either_side():
    assert expected(-0.45 * NS) == 1
    assert expected(0.45 * NS) == 0
    assert expected(-0.35 * NS) is None
    assert expected(0.35 * NS) is None


def test_inside_window_not_judged():
    assert expected(WINDOW - 10 * PS) is None
    assert expected(-WINDOW + 10 * PS) is None
    assert judge(0.1 * NS, {2: (0, 800 * PS, 0), 3: (1, 0, 800 * PS)}) == (False, False)


def test_right_decisions_pass():
    assert judge(-3 * NS, {2: (1, 0, 800 * PS), 3: (1, 0, 800 * PS)}) == (False, False)
    assert judge(3 * NS, {2: (0, 800 * PS, 0), 3: (0, 800 * PS, 0)}) == (False, False)


def test_swapped_sign_caught():
    assert judge(-3 * NS, {2: (0, 800 * PS, 0), 3: (0, 800 * PS, 0)}) == (True, True)
    assert judge(3 * NS, {2: (1, 0, 800 * PS), 3: (1, 0, 800 * PS)}) == (True, True)


def test_one_wrong_window_in_either_order_caught():
    right, wrong = (1, 0, 800 * PS), (0, 0, 800 * PS)
    assert judge(-3 * NS, {2: right, 3: wrong}) == (True, False)
    assert judge(-3 * NS, {2: wrong, 3: right}) == (True, False)


def test_undecided_outside_window_is_wrong():
    assert judge(-3 * NS, {2: (UNDECIDED, 0, 800 * PS), 3: (1, 0, 800 * PS)})[0]


def test_sign_beyond_half_period_follows_fold():
    assert judge(-12 * NS, {2: (0, 800 * PS, 0), 3: (0, 800 * PS, 0)}) == (False, False)


# ---------------------------------------------------------------- report
def test_report_counts_wrong_phases():
    results = [
        (0.3, -3.0, deck_output(-3 * NS, 1, 0, 800)),
        (0.3, 3.0, deck_output(3 * NS, 1, 0, 800)),
        (0.3, -9.4, deck_output(-9.4 * NS, 0, 800, 0)),
        (0.3, 0.0, deck_output(0.0, 0, 400, 390)),
    ]
    lines, wrong = report(results)
    assert wrong == 2
    assert "duty30_wrong_sign = 2" in lines
    assert "duty30_phases_checked = 3" in lines
    assert "duty30_checked_from_ns = -9.400" in lines
    assert "duty30_checked_to_ns = 3.000" in lines


def test_report_fails_on_a_misplaced_reference():
    with pytest.raises(MeasureError, match="sits at"):
        report([(0.7, 3.0, deck_output(-3 * NS, 1, 0, 800))])
