# ---------------------------------------------------------------------------
# test_idac_step.py: accumulator mapping and step figures of the DAC bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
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


# ---------------------------------------------------------------- carry steps
def carry_wave(schedule, lsb, overshoots, tau=4e-9, dt=0.1e-9):
    """Current holding code * lsb, with each one-code step overshooting by the given LSB."""
    changes, steps, stop = schedule
    time = np.arange(0.0, stop + dt / 2, dt)
    codes = np.zeros_like(time)
    for start, code in changes:
        codes[time >= start] = code
    extra = np.zeros_like(time)
    for (start, before, after, _), overshoot in zip(steps, overshoots):
        after_step = time > start
        sign = 1.0 if after > before else -1.0
        extra[after_step] = sign * overshoot * np.exp(-(time[after_step] - start) / tau)
    return time, lsb * (codes + extra)


def test_schedule_steps_up_and_down_at_every_carry():
    _, steps, stop = idac_step.carry_schedule()
    pairs = [(before, after) for _, before, after, _ in steps]
    assert pairs[:2] == [(31, 32), (32, 31)]
    assert (127, 128) in pairs and (128, 127) in pairs
    assert (223, 224) in pairs and (224, 223) in pairs
    assert len(pairs) == 14
    assert stop == pytest.approx(idac_step.CARRY_STOP)


def test_committed_code_sequence_matches_its_generator():
    changes, _, _ = idac_step.carry_schedule()
    assert idac_step.CARRY_CODES.read_text() == idac_step.carry_sources(changes)


def test_code_sources_switch_the_right_bits():
    text = idac_step.carry_sources([(0.0, 31), (80e-9, 32)])
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vc")}
    assert "80.000n {0*vdd} 80.050n {1*vdd}" in lines["Vc5"]
    assert "80.000n {1*vdd} 80.050n {0*vdd}" in lines["Vc0"]
    assert lines["Vc7"].endswith("PWL(0 {0*vdd})")


def test_known_overshoot_and_settling():
    schedule = idac_step.carry_schedule(carries=(32, 64), lead=40e-9, hold=40e-9)
    steps = schedule[1]
    time, current = carry_wave(schedule, 1e-7, [1.0, 0.5, 0.0, 2.0])
    results, lsb = idac_step.step_response(time, current, steps)
    assert lsb == pytest.approx(1e-7, rel=1e-3)
    assert [r["overshoot_lsb"] for r in results] == pytest.approx([1.0, 0.5, 0.0, 2.0], abs=0.03)
    # exp(-t/tau) falls to 1/4 LSB at tau * ln(4 * overshoot)
    expected = [4e-9 * np.log(4.0), 4e-9 * np.log(2.0), 0.0, 4e-9 * np.log(8.0)]
    assert [r["settle_s"] for r in results] == pytest.approx(expected, abs=0.15e-9)
    assert [r["step_lsb"] for r in results] == pytest.approx([1, -1, 1, -1], abs=1e-3)


def test_overshoot_is_taken_in_the_step_direction():
    schedule = idac_step.carry_schedule(carries=(32,), lead=40e-9, hold=40e-9)
    steps = schedule[1]
    time, current = carry_wave(schedule, 1e-7, [-0.6, 0.0])
    results, _ = idac_step.step_response(time, current, steps)
    assert results[0]["overshoot_lsb"] == pytest.approx(0.0, abs=1e-3)
    assert results[0]["settle_s"] > 3e-9


@pytest.mark.parametrize("values", [[0.3, 1.2], [1.2, 0.3]])
def test_worst_step_in_either_order(values):
    results = [{"overshoot_lsb": v, "settle_s": v * 1e-8} for v in values]
    overshoot, settle = idac_step.worst_step(results)
    assert overshoot["overshoot_lsb"] == 1.2
    assert settle["settle_s"] == pytest.approx(1.2e-8)


def test_step_response_refuses_bad_waveforms():
    schedule = idac_step.carry_schedule(carries=(32,), lead=40e-9, hold=40e-9)
    steps = schedule[1]
    time, current = carry_wave(schedule, 1e-7, [1.0, 1.0])
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(BenchError):
        idac_step.step_response(time, broken, steps)
    with pytest.raises(BenchError):
        idac_step.step_response(time[::-1], current, steps)
    with pytest.raises(BenchError):
        idac_step.step_response(time[: len(time) // 2], current[: len(time) // 2], steps)
    with pytest.raises(BenchError):
        idac_step.step_response(time, np.full_like(current, 1e-7), steps)
    with pytest.raises(BenchError):
        idac_step.worst_step([])


def test_garbled_waveform_file_fails(tmp_path):
    wave = tmp_path / "idac_carry.txt"
    wave.write_text((CASES / "idac_carry_garbled.txt").read_text())
    with pytest.raises(idac_step.MeasureError):
        idac_step.read_wrdata(wave, ["i(vring)"])


# ---------------------------------------------------------------- error after the settling time
def late_wave(schedule, lsb, offsets, tau=10e-9, dt=0.1e-9):
    """Current holding code * lsb, each step leaving an offset that decays with tau."""
    changes, steps, stop = schedule
    time = np.arange(0.0, stop + dt / 2, dt)
    codes = np.zeros_like(time)
    for start, code in changes:
        codes[time >= start] = code
    extra = np.zeros_like(time)
    for (start, _, _, _), offset in zip(steps, offsets):
        after_step = time > start
        extra[after_step] = offset * np.exp(-(time[after_step] - start) / tau)
    return time, lsb * (codes + extra)


def test_known_error_after_twenty_nanoseconds():
    schedule = idac_step.carry_schedule(carries=(32, 64), lead=80e-9, hold=80e-9)
    offsets = [2.0, -3.0, 0.5, 4.0]
    time, current = late_wave(schedule, 1e-7, offsets)
    results, _ = idac_step.step_response(time, current, schedule[1])
    expected = [abs(offset) * np.exp(-2.0) for offset in offsets]
    assert [r["late_error_lsb"] for r in results] == pytest.approx(expected, rel=0.03)


def test_error_after_twenty_nanoseconds_scales_with_the_offset():
    schedule = idac_step.carry_schedule(carries=(32,), lead=80e-9, hold=80e-9)
    single, _ = idac_step.step_response(*late_wave(schedule, 1e-7, [1.0, 1.0]), schedule[1])
    double, _ = idac_step.step_response(*late_wave(schedule, 1e-7, [2.0, 2.0]), schedule[1])
    assert double[0]["late_error_lsb"] == pytest.approx(2 * single[0]["late_error_lsb"], rel=0.02)
    assert single[0]["late_error_lsb"] == pytest.approx(np.exp(-2.0), rel=0.03)


def test_error_is_read_from_twenty_nanoseconds_not_from_the_step():
    schedule = idac_step.carry_schedule(carries=(32,), lead=80e-9, hold=80e-9)
    time, current = late_wave(schedule, 1e-7, [1.0, 1.0], tau=2e-9)
    results, _ = idac_step.step_response(time, current, schedule[1])
    assert results[0]["late_error_lsb"] < 1e-3
    assert results[0]["settle_s"] > 1e-9


@pytest.mark.parametrize("values", [[0.2, 0.9], [0.9, 0.2]])
def test_worst_late_error_in_either_order(values):
    results = [{"from": k, "to": k + 1, "late_error_lsb": v} for k, v in enumerate(values)]
    worst = idac_step.worst_late_error(results)
    assert worst["late_error_lsb"] == 0.9
    assert worst["from"] == values.index(0.9)


def test_late_error_refuses_short_holds_and_no_results():
    schedule = idac_step.carry_schedule(carries=(32,), lead=40e-9, hold=20e-9)
    time, current = late_wave(schedule, 1e-7, [1.0, 1.0])
    with pytest.raises(BenchError):
        idac_step.step_response(time, current, schedule[1])
    with pytest.raises(BenchError):
        idac_step.worst_late_error([])


def test_report_prints_every_late_error_and_the_worst():
    results = [
        {"from": 31, "to": 32, "step_lsb": 1.0, "overshoot_lsb": 0.1, "settle_s": 5e-9,
         "late_error_lsb": 0.12},
        {"from": 32, "to": 31, "step_lsb": -1.0, "overshoot_lsb": 0.3, "settle_s": 9e-9,
         "late_error_lsb": 0.31},
    ]
    lines = idac_step.carry_report(results, 1.6e-7)
    figures = dict(line.split(" = ") for line in lines)
    assert figures["carry_31_32_error20_lsb"] == "0.1200"
    assert figures["carry_32_31_error20_lsb"] == "0.3100"
    assert figures["carry_error20_lsb"] == "0.3100"
    assert (figures["carry_error20_from"], figures["carry_error20_to"]) == ("32", "31")
