# ---------------------------------------------------------------------------
# test_measure_wave.py: wrdata reader on both layouts and bad files
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.wave import read_wrdata

CASES = Path(__file__).resolve().parent / "cases" / "measure"
TIME = [0.0, 1e-10, 2e-10, 3e-10]
A = [0.0, 0.6, 1.2, 0.6]
B = [1.2, 0.6, 0.0, 0.6]


# paired layout

def test_pairs_without_header():
    data = read_wrdata(CASES / "pairs.txt", ["a", "b"])
    assert sorted(data) == ["a", "b", "time"]
    np.testing.assert_array_equal(data["time"], TIME)
    np.testing.assert_array_equal(data["a"], A)
    np.testing.assert_array_equal(data["b"], B)


@pytest.mark.parametrize("names", [["v(a)", "v(b)"], ["a", "b"], ["V(A)", "B"]])
def test_pairs_with_header(names):
    data = read_wrdata(CASES / "pairs_names.txt", names)
    np.testing.assert_array_equal(data[names[0]], A)
    np.testing.assert_array_equal(data[names[1]], B)


def test_names_from_header():
    data = read_wrdata(CASES / "pairs_names.txt")
    np.testing.assert_array_equal(data["v(b)"], B)
    data = read_wrdata(CASES / "single_names.txt")
    np.testing.assert_array_equal(data["i(vdd)"], [-1e-3, -2e-3, -3e-3, -2e-3])


# single-scale layout

def test_single_without_header():
    data = read_wrdata(CASES / "single.txt", ["a", "b", "current"])
    np.testing.assert_array_equal(data["a"], A)
    np.testing.assert_array_equal(data["b"], B)
    np.testing.assert_array_equal(data["current"], [-1e-3, -2e-3, -3e-3, -2e-3])


def test_single_with_header():
    data = read_wrdata(CASES / "single_names.txt", ["a", "b", "i(vdd)"])
    np.testing.assert_array_equal(data["time"], TIME)
    np.testing.assert_array_equal(data["b"], B)


# names that do not fit

def test_swapped_names_against_header():
    with pytest.raises(MeasureError, match="header"):
        read_wrdata(CASES / "pairs_names.txt", ["b", "a"])


def test_paired_file_with_a_name_too_many():
    with pytest.raises(MeasureError, match="paired"):
        read_wrdata(CASES / "pairs.txt", ["a", "b", "c"])


def test_single_file_with_a_name_too_few():
    with pytest.raises(MeasureError, match="time column"):
        read_wrdata(CASES / "single.txt", ["a", "b"])


def test_no_names_and_no_header():
    with pytest.raises(MeasureError, match="names must be given"):
        read_wrdata(CASES / "pairs.txt")


def test_reserved_and_repeated_names():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "pairs.txt", ["time", "b"])
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "pairs.txt", ["a", "a"])


# bad files

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "no such file"),
    ("empty.txt", "empty"),
    ("blank.txt", "empty"),
    ("garbled.txt", "non-numeric"),
    ("nan.txt", "non-finite"),
    ("columns.txt", "columns"),
    ("five_columns.txt", "do not fit"),
    ("backwards.txt", "backwards"),
    ("pairs_skew.txt", "time column"),
    ("header_only.txt", "no data"),
    ("not_header.txt", "neither data nor a header"),
])
def test_bad_file_raises(name, message):
    names = ["a", "b"]
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name, names)


def test_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)
