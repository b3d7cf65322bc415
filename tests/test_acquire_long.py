# ---------------------------------------------------------------------------
# test_acquire_long.py: readers of the long acquisition run
# ---------------------------------------------------------------------------
import json

import numpy as np
import pytest

import acquire_long
from measure import MeasureError

VDD = 1.2
T_REF = 20e-9
STEP = 0.5e-9


# ---------------------------------------------------------------- synthetic waves
def clock_wave(cycles, start=1e-9):
    """cycles rises of clk_logic from start, T_REF apart, high for half a period, with 0.1 ns edges."""
    time = np.arange(0, start + (cycles - 0.25) * T_REF, STEP / 5)
    phase = ((time - start) / T_REF) % 1
    clock = np.where((time >= start) & (phase < 0.5), VDD, 0.0)
    return time, clock


def flag_wave(time, pattern, start=1e-9, shift=-5e-9):
    """in_window holding pattern[k] from shift before the k-th clock rise to shift before the next."""
    index = np.floor((time - start - shift) / T_REF).astype(int)
    values = np.array([pattern[k] if 0 <= k < len(pattern) else 0 for k in index], dtype=float)
    return values * VDD


def window(pattern, **kwargs):
    time, clock = clock_wave(len(pattern))
    return acquire_long.window_runs(time, clock, flag_wave(time, pattern, **kwargs), VDD, 0.0)


# ---------------------------------------------------------------- runs of in_window
def test_runs_are_counted_at_each_clock():
    pattern = [0, 0] + [1] * 70 + [0] * 3 + [1] * 10 + [0]
    found = window(pattern)
    assert list(found["flags"]) == pattern
    assert found["runs"] == [70, 10]
    assert found["longest"] == 70
    assert found["locks"] == 1
    assert found["margin"] == pytest.approx(5e-9, abs=0.2e-9)


@pytest.mark.parametrize("pattern", [[1] * 64 + [0] + [1] * 63, [1] * 63 + [0] + [1] * 64])
def test_a_run_of_64_locks_and_63_does_not_in_either_order(pattern):
    found = window(pattern)
    assert found["longest"] == 64
    assert found["locks"] == 1
    assert sorted(found["runs"]) == [63, 64]


def test_two_runs_of_64_count_twice():
    found = window([1] * 64 + [0] + [1] * 128)
    assert found["locks"] == 2
    assert found["longest"] == 128


def test_reads_take_the_rising_edge_not_the_falling():
    # in_window set for 4 ns around each clock rise only, so a read at the
    # falling edge would see it low every cycle
    time, clock = clock_wave(30)
    phase = ((time - 1e-9) / T_REF) % 1
    flag = np.where((phase < 0.1) | (phase > 0.9), VDD, 0.0)
    found = acquire_long.window_runs(time, clock, flag, VDD, 0.0)
    assert found["longest"] == 30
    assert found["locks"] == 0


def test_a_window_never_set_has_no_run():
    found = window([0] * 20)
    assert found["longest"] == 0
    assert found["runs"] == []


def test_reads_start_after_the_given_time():
    time, clock = clock_wave(40)
    flag = flag_wave(time, [0] * 10 + [1] * 30)
    found = acquire_long.window_runs(time, clock, flag, VDD, 1e-9 + 9.5 * T_REF)
    assert len(found["flags"]) == 30
    assert found["runs"] == [30]


def test_window_input_of_another_length_fails():
    time, clock = clock_wave(10)
    with pytest.raises(MeasureError):
        acquire_long.window_runs(time, clock, np.zeros(len(time) - 1), VDD, 0.0)


def test_too_few_clocks_fail():
    time, clock = clock_wave(1)
    with pytest.raises(MeasureError):
        acquire_long.window_runs(time, clock, np.zeros(len(time)), VDD, 0.0)


# ---------------------------------------------------------------- code hunt
def test_hunt_reads_the_last_half():
    found = acquire_long.late_hunt([100, 110, 120, 130, 126, 127, 128.5, 129.5])
    assert found["mean"] == pytest.approx(127.75)
    assert found["low"] == 126
    assert found["high"] == 129.5
    assert found["reads"] == 4


def test_hunt_with_an_odd_count_keeps_the_middle_read():
    found = acquire_long.late_hunt([0, 0, 10, 20, 30])
    assert found["mean"] == pytest.approx(20)
    assert found["low"] == 10


@pytest.mark.parametrize("codes", [[1, 2, 3], [1, 2, float("nan"), 4], [[1, 2], [3, 4]]])
def test_hunt_refuses_short_or_bad_codes(codes):
    with pytest.raises(MeasureError):
        acquire_long.late_hunt(codes)


def test_codes_add_the_eighths_to_the_integer_lines():
    time = np.array([0.0, 1.0, 2.0])
    table = {"time": time}
    for k in range(8):
        table[f"v(code{k})"] = np.array([0.0, VDD * ((137 >> k) & 1), VDD * ((200 >> k) & 1)])
        table[f"v(sub{k})"] = np.array([0.0, VDD * (k < 3), VDD * (k < 8)])
    codes = acquire_long.loop.dac_codes(table, [0.0, 1.0, 2.0], VDD)
    assert list(codes) == [0.0, 137.375, 201.0]


# ---------------------------------------------------------------- run control
def test_chunks_write_every_fifty_cycles_and_run_to_the_end():
    lines = acquire_long.chunk_control(1e-6, 1e-6 + 400 * T_REF, "part.txt")
    stops = [line for line in lines if line.startswith("stop when")]
    assert len(stops) == 7
    assert float(stops[0].split(">")[1]) == pytest.approx(1e-6 + 50 * T_REF)
    assert lines[1] == "run"
    assert lines[-1] == "resume"
    assert lines.count("wrdata part.txt " + " ".join(acquire_long.SAVED)) == 7


def test_a_short_run_has_no_chunks():
    assert acquire_long.chunk_control(0.0, 30 * T_REF, "part.txt") == ["run"]


# ---------------------------------------------------------------- whole read
def write_run(folder, pattern, codes, garble=False, **changes):
    cycles = len(pattern)
    start = 0.5e-9
    time, clock = clock_wave(cycles)
    # the reference rises half a period before each clock, and the feedback 30 ps after it
    ref = np.roll(clock, -int(round(0.5 * T_REF / (STEP / 5))))
    ref[time > time[-1] - 0.5 * T_REF] = 0.0
    feedback = np.roll(ref, 3)
    feedback[:3] = 0.0
    columns = [ref, feedback, clock, flag_wave(time, pattern)]
    index = np.clip(np.floor((time - 1e-9 - 1e-9) / T_REF).astype(int), 0, cycles - 1)
    value = np.array([int(codes[k] * 8) for k in index])
    columns += [VDD * ((value >> (3 + k)) & 1) for k in range(8)]
    columns += [VDD * ((value & 7) > k) for k in range(8)]
    rows = [" ".join(f"{x:.6e}" for x in row) for row in np.column_stack([time] + columns)]
    if garble:
        rows[len(rows) // 2] = rows[len(rows) // 2][:20]
    (folder / "acquire.txt").write_text("\n".join(rows) + "\n")
    run = {"start": start, "stop": start + cycles * T_REF, "vdd": VDD, "lock_code": 130.0, "start_code": 130.0,
           "n_div": 12, "band": 7, "cycles": cycles, "data": "acquire.txt"}
    run.update(changes)
    (folder / "run.json").write_text(json.dumps({k: v for k, v in run.items() if v is not None}))


def test_a_written_run_reads_back(tmp_path):
    pattern = [1] * 66 + [0, 0] + [1] * 12
    codes = [130 + 0.5 * (k % 4) for k in range(len(pattern))]
    write_run(tmp_path, pattern, codes)
    found = acquire_long.read_run(tmp_path)
    assert found["window"]["longest"] == 66
    assert found["window"]["locks"] == 1
    assert found["hunt"]["low"] == 130
    assert found["hunt"]["high"] == 131.5
    assert found["hunt"]["mean"] == pytest.approx(130.75, abs=0.05)


def test_a_garbled_waveform_fails(tmp_path):
    write_run(tmp_path, [1] * 20, [130] * 20, garble=True)
    with pytest.raises(MeasureError):
        acquire_long.read_run(tmp_path)


def test_a_run_without_its_start_fails(tmp_path):
    write_run(tmp_path, [1] * 20, [130] * 20, start=None)
    with pytest.raises(MeasureError):
        acquire_long.read_run(tmp_path)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        acquire_long.read_run(tmp_path / "missing")


def test_a_missing_waveform_fails(tmp_path):
    write_run(tmp_path, [1] * 20, [130] * 20)
    with pytest.raises(MeasureError):
        acquire_long.read_run(tmp_path, "acquire_part.txt")
