# ---------------------------------------------------------------------------
# test_idac_step.py: accumulator mapping and step figures of the DAC bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
sys.path.insert(0, str(ROOT / "benches"))
import idac_step  # noqa: E402
from idac_step import BenchError  # noqa: E402


def ideal_table(points):
    # current in 1/8 LSB units, so the dither mean of a value is value / 128
    return {(code, thermometer, dithered): 8 * code + thermometer + dithered
            for code, thermometer, dithered in points}


# ---------------------------------------------------------------- mapping
def test_fields_of_a_known_value():
    value = (127 << 10) + (3 << 7) + 64
    assert idac_step.accumulator_fields(value) == (127, 3, 0.5)


def test_fields_keep_bit_order():
    assert idac_step.accumulator_fields((1 << 10) + (1 << 7)) == (1, 1, 0.0)
    assert idac_step.accumulator_fields((1 << 7) + 1) == (0, 1, 1 / 128)


@pytest.mark.parametrize("value", [-1, 256 << 10, 1.5, "127"])
def test_fields_refuse_bad_values(value):
    with pytest.raises(BenchError):
        idac_step.accumulator_fields(value)


def test_sub_bits_are_thermometer_then_dither():
    assert idac_step.sub_bits(3, 1) == [1, 1, 1, 0, 0, 0, 0, 1]
    assert idac_step.sub_bits(0, 0) == [0] * 8
    with pytest.raises(BenchError):
        idac_step.sub_bits(8, 0)


def test_ideal_dac_gives_the_accumulator_back():
    values = list(range(127 << 10, (129 << 10) + 1, 16))
    table = ideal_table(idac_step.needed_points(values))
    means = idac_step.mean_currents(values, table)
    assert means == pytest.approx([v / 128 for v in values], abs=1e-12)


def test_missing_point_fails():
    values = [(127 << 10) + 64]
    table = {(127, 0, 0): 1016.0}
    with pytest.raises(KeyError):
        idac_step.mean_currents(values, table)


# ---------------------------------------------------------------- figures
def test_ideal_steps_are_one_sixty_fourth():
    values = list(range(127 << 10, (129 << 10) + 1, 16))
    means = idac_step.mean_currents(values, ideal_table(idac_step.needed_points(values)))
    monotonic, largest, smallest = idac_step.step_figures(means, 8.0)
    assert monotonic
    assert largest == pytest.approx(1 / 64)
    assert smallest == pytest.approx(1 / 64)


@pytest.mark.parametrize("currents", [[0.0, 0.1, 0.6], [0.0, 0.5, 0.6]])
def test_largest_step_in_either_order(currents):
    monotonic, largest, smallest = idac_step.step_figures(currents, 1.0)
    assert monotonic
    assert largest == pytest.approx(0.5)
    assert smallest == pytest.approx(0.1)


@pytest.mark.parametrize("currents", [[0.0, -0.2, 0.6], [0.0, 0.8, 0.6]])
def test_a_falling_step_is_not_monotonic(currents):
    monotonic, _, smallest = idac_step.step_figures(currents, 1.0)
    assert not monotonic
    assert smallest == pytest.approx(-0.2)


def test_step_is_scaled_by_the_lsb():
    assert idac_step.step_figures([0.0, 1.0], 4.0)[1] == pytest.approx(0.25)


@pytest.mark.parametrize("currents, lsb", [([1.0], 1.0), ([0.0, 1.0], 0.0), ([0.0, 1.0], -1.0)])
def test_step_figures_refuse_bad_input(currents, lsb):
    with pytest.raises(BenchError):
        idac_step.step_figures(currents, lsb)


def test_code_linearity_of_a_wide_code():
    currents = [0.0, 1.0, 2.5, 3.0, 4.0]
    dnl, inl = idac_step.code_linearity(currents)
    assert dnl == pytest.approx([0.0, 0.5, -0.5, 0.0])
    assert inl == pytest.approx([0.0, 0.0, 0.5, 0.0, 0.0])


def test_code_linearity_refuses_a_falling_span():
    with pytest.raises(BenchError):
        idac_step.code_linearity([3.0, 2.0, 1.0])


# ---------------------------------------------------------------- ngspice output
def test_parse_reads_points_in_order():
    rows = idac_step.parse((CASES / "idac_step_points.txt").read_text(), 3)
    assert rows[1] == pytest.approx((9.46497612345e-05, 0.614337, -0.000235871), rel=1e-12)
    assert rows[0][0] < rows[2][0]


def test_parse_fails_on_a_missing_point():
    with pytest.raises(BenchError):
        idac_step.parse((CASES / "idac_step_points.txt").read_text(), 4)


def test_parse_fails_on_a_garbled_value():
    with pytest.raises(BenchError):
        idac_step.parse((CASES / "idac_step_garbled.txt").read_text(), 2)


def test_parse_fails_on_a_repeated_point():
    text = "POINT 0\ni(vsense) = 1e-5\nPOINT 0\ni(vsense) = 2e-5\n"
    with pytest.raises(BenchError):
        idac_step.parse(text, 1)


def test_parse_fails_on_a_nan():
    with pytest.raises(BenchError):
        idac_step.parse("POINT 0\ni(vsense) = nan\nv(ictl) = 0.6\ni(vdd) = -1e-4\n", 1)


def test_parse_fails_on_a_missing_value():
    text = "POINT 0\ni(vsense) = 1e-5\ni(vdd) = -1e-4\n"
    with pytest.raises(BenchError):
        idac_step.parse(text, 1)


def test_parse_fails_on_empty_output():
    with pytest.raises(BenchError):
        idac_step.parse("", 1)


def test_simulation_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(idac_step.shutil, "which", lambda name: None)
    with pytest.raises(BenchError):
        idac_step.simulate([(0, 0, 0)], "typ_1p20V_27C", tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SystemExit):
        idac_step.simulate([(0, 0, 0)], "nokit_corner", tmp_path)
