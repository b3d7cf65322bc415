# ---------------------------------------------------------------------------
# test_oscillator.py: oscillator bench's own parsing and frequency code
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

import oscillator
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "oscillator"
VDD = 1.2


TAP_SHIFTS = {"lead": -0.3e-9, "main": 0.0, "lag": 0.3e-9, "cnt": 0.7e-9}


def write_clock(path, edges_rise, edges_fall, stop, step=5e-12, rise=40e-12, taps=TAP_SHIFTS):
    """wrdata file of the four taps, each main's clock shifted by its own delay."""
    time = np.arange(0.0, stop, step)
    columns = []
    for shift in taps.values():
        level = np.zeros_like(time)
        for t_rise, t_fall in zip(edges_rise, edges_fall):
            level += np.clip((time - t_rise - shift) / rise, 0, 1)
            level -= np.clip((time - t_fall - shift) / rise, 0, 1)
        columns.append(VDD * level)
    rows = "\n".join(" ".join(f"{v:.6e}" for v in (t, *values))
                     for t, *values in zip(time, *columns))
    header = " time " + " ".join(f"v({tap})" for tap in taps)
    path.write_text(header + "\n" + rows + "\n")
    return path


# supply from the header

def test_vdd_from_header():
    assert oscillator.header_vdd(CASES / "header_typ.inc") == 1.2
    assert oscillator.header_vdd(CASES / "header_spaced.inc") == 1.14


@pytest.mark.parametrize("name", ["header_no_vdd.inc", "header_garbled.inc"])
def test_bad_header_fails(name):
    with pytest.raises(oscillator.BenchError, match="param vdd"):
        oscillator.header_vdd(CASES / name)


def test_missing_header_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        oscillator.header_vdd(tmp_path / "absent.inc")


# band and code bits

def test_levels_put_msb_first():
    levels = oscillator._levels(6, 128)
    assert (levels["band2"], levels["band1"], levels["band0"]) == (1, 1, 0)
    assert levels["code7"] == 1
    assert all(levels[f"code{k}"] == 0 for k in range(7))
    assert all(levels[f"sub{k}"] == 0 for k in range(8))


def test_levels_low_bits():
    levels = oscillator._levels(1, 3)
    assert (levels["band2"], levels["band1"], levels["band0"]) == (0, 0, 1)
    assert [levels[f"code{k}"] for k in range(8)] == [1, 1, 0, 0, 0, 0, 0, 0]


def test_deck_steps_band_bits_at_segment_starts():
    segments = [(7, 0.0, 3e-9), (6, 10e-9, 10.7e-9), (5, 20e-9, 20.7e-9)]
    text = oscillator.deck(Path("h.inc"), Path("n.sp"), 255, segments, 2e-11, 3e-8, "a.txt", VDD)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("Vband")}
    # band2 stays high, band1 falls at 20 ns, band0 falls at 10 ns and rises at 20 ns
    assert lines["Vband2"] == "Vband2 band2_drive 0 1.2000"
    assert lines["Vband1"] == "Vband1 band1_drive 0 PWL(0.0000e+00 1.2000 2.0000e-08 1.2000 " \
                              "2.0100e-08 0.0000)"
    assert lines["Vband0"] == "Vband0 band0_drive 0 PWL(0.0000e+00 1.2000 1.0000e-08 1.2000 " \
                              "1.0100e-08 0.0000 2.0000e-08 0.0000 2.0100e-08 1.2000)"
    assert "Vcode0 code0_drive 0 1.2000" in text
    assert text.count("tran ") == 1
    assert "IKICK p0 0 PWL" in text
    assert "BNOISE" not in text
    assert "VRST rst_drive 0 {vdd}" in text


def test_deck_sets_code_bits_msb_first():
    text = oscillator.deck(Path("h.inc"), Path("n.sp"), 64, [(3, 0.0, 3e-9)], 2e-11, 2e-8,
                           "a.txt", VDD)
    assert "Vcode6 code6_drive 0 1.2000" in text
    assert "Vcode7 code7_drive 0 0.0000" in text
    assert "Vcode0 code0_drive 0 0.0000" in text


def test_reset_deck_releases_rst_n_with_noise_stand_in():
    text = oscillator.deck(Path("h.inc"), Path("n.sp"), 0, [(0, 0.0, 0.0)], 5e-11, 6e-8,
                           "s.txt", VDD, start="reset")
    assert "IKICK" not in text
    assert "BNOISE p0 0 I = u(time - 5.000e-10)" in text
    assert "1.000e-05 * (1 - cos(2 * pi * kick_phase(time - 5.000e-10) / 4.000e-10))" in text
    assert "PULSE(" not in text
    assert "VRST rst_drive 0 PWL(0 0 5.000e-10 0 6.000e-10 {vdd})" in text


def test_only_the_start_run_loosens_the_truncation_error():
    kick = oscillator.deck(Path("h.inc"), Path("n.sp"), 255, [(7, 0.0, 3e-9)], 2e-11, 2e-8,
                           "a.txt", VDD)
    start = oscillator.deck(Path("h.inc"), Path("n.sp"), 0, [(0, 0.0, 0.0)], 2e-10, 2e-7,
                            "s.txt", VDD, start="reset")
    assert ".options method=trap klu noopiter\n" in kick
    assert "trtol" not in kick
    assert f".options method=trap klu noopiter trtol={oscillator.START_TRTOL}\n" in start


def test_deck_refuses_bad_start_and_empty_segments():
    with pytest.raises(oscillator.BenchError):
        oscillator.deck(Path("h.inc"), Path("n.sp"), 0, [(0, 0.0, 0.0)], 5e-11, 6e-8,
                        "s.txt", VDD, start="cold")
    with pytest.raises(oscillator.BenchError):
        oscillator.deck(Path("h.inc"), Path("n.sp"), 0, [], 5e-11, 6e-8, "s.txt", VDD)


# timing

def test_sweep_timing():
    segments, step, stop = oscillator.sweep_timing([(7, 800e6), (6, 400e6)])
    first = oscillator.T_SETTLE + oscillator.SEGMENT_CYCLES * oscillator.MARGIN / 800e6
    settle = oscillator.T_SEGMENT_SETTLE + oscillator.MARGIN / 400e6
    second = settle + oscillator.SEGMENT_CYCLES * oscillator.MARGIN / 400e6
    assert segments[0] == (7, 0.0, pytest.approx(oscillator.T_SETTLE))
    assert segments[1][0] == 6
    assert segments[1][1] == pytest.approx(first)
    assert segments[1][2] == pytest.approx(first + settle)
    assert stop == pytest.approx(first + second)
    assert step == pytest.approx(1 / (oscillator.POINTS_PER_CYCLE * oscillator.MARGIN * 800e6))
    with pytest.raises(oscillator.BenchError):
        oscillator.sweep_timing([])


def test_next_frequency_takes_the_band_slope():
    low, high = oscillator.dac_current(192), oscillator.dac_current(255)
    measured = {255: 600e6, 192: 600e6 * (low / high) ** 0.5}
    expected = 600e6 * (oscillator.dac_current(128) / high) ** 0.5
    assert oscillator.next_frequency(measured, 128) == pytest.approx(expected)


def test_next_frequency_from_one_code():
    ratio = oscillator.dac_current(192) / oscillator.dac_current(255)
    assert oscillator.next_frequency({255: 700e6}, 192) == \
        pytest.approx(700e6 * ratio ** oscillator.SLOPE)
    with pytest.raises(oscillator.BenchError):
        oscillator.next_frequency({}, 192)


def test_run_timing():
    step, stop = oscillator.run_timing(1e9, 0.5e9)
    assert step == pytest.approx(1 / (oscillator.PROBE_POINTS * 1e9))
    assert stop == pytest.approx(oscillator.T_SETTLE + oscillator.WINDOW_CYCLES * 2e-9)


# ring frequency from the taps

def test_frequency_known(tmp_path):
    period = 2e-9
    rises = np.arange(0.5e-9, 30e-9, period)
    wave = write_clock(tmp_path / "w.txt", rises, rises + 0.6e-9, 30e-9)
    assert oscillator.segment_frequency(wave, VDD, 8e-9, 30e-9) == pytest.approx(500e6, rel=1e-4)


@pytest.mark.parametrize("begin", [5.2e-9, 5.9e-9, 6.6e-9, 7.3e-9])
def test_frequency_from_a_window_of_one_and_a_half_periods(tmp_path, begin):
    period = 2.5e-9
    rises = np.arange(0.5e-9, 30e-9, period)
    wave = write_clock(tmp_path / "w.txt", rises, rises + 1.25e-9, 30e-9)
    assert oscillator.segment_frequency(wave, VDD, begin, begin + 1.5 * period) == \
        pytest.approx(400e6, rel=1e-4)


def test_window_under_a_period_fails(tmp_path):
    period = 2.5e-9
    rises = np.arange(0.5e-9, 30e-9, period)
    wave = write_clock(tmp_path / "w.txt", rises, rises + 1.25e-9, 30e-9)
    with pytest.raises(MeasureError, match="whole periods"):
        oscillator.segment_frequency(wave, VDD, 5.2e-9, 5.2e-9 + 0.9 * period)


def test_wandering_falling_edges_fail(tmp_path):
    period = 2.5e-9
    rises = np.arange(0.5e-9, 30e-9, period)
    falls = rises + np.where(np.arange(len(rises)) % 2 == 0, 0.5e-9, 1.5e-9)
    wave = write_clock(tmp_path / "w.txt", rises, falls, 30e-9)
    with pytest.raises(MeasureError, match="not settled"):
        oscillator.segment_frequency(wave, VDD, 5e-9, 30e-9)


def test_frequency_skips_start(tmp_path):
    # fast edges before the window do not count
    early = np.arange(0.2e-9, 6e-9, 1e-9)
    late = np.arange(6.5e-9, 30e-9, 2e-9)
    rises = np.concatenate([early, late])
    wave = write_clock(tmp_path / "w.txt", rises, rises + 0.4e-9, 30e-9)
    assert oscillator.segment_frequency(wave, VDD, 8.2e-9, 30e-9) == pytest.approx(500e6, rel=1e-4)


def test_frequency_of_one_segment(tmp_path):
    # 400 MHz up to 20 ns, then 500 MHz
    first = np.arange(0.5e-9, 20e-9, 2.5e-9)
    second = np.arange(first[-1] + 2e-9, 40e-9, 2e-9)
    rises = np.concatenate([first, second])
    wave = write_clock(tmp_path / "w.txt", rises, rises + 0.8e-9, 40e-9)
    assert oscillator.segment_frequency(wave, VDD, 1e-9, 18e-9) == pytest.approx(400e6, rel=1e-4)
    assert oscillator.segment_frequency(wave, VDD, 22e-9, 39e-9) == pytest.approx(500e6, rel=1e-4)


def test_unsettled_ring_fails(tmp_path):
    rises = np.cumsum(np.linspace(1.6e-9, 2.4e-9, 14))
    wave = write_clock(tmp_path / "w.txt", rises, rises + 0.5e-9, rises[-1] + 2e-9)
    with pytest.raises(MeasureError, match="not settled"):
        oscillator.segment_frequency(wave, VDD, 0.0, rises[-1] + 2e-9)


def test_stopped_ring_fails(tmp_path):
    rises = np.array([1e-9, 3e-9, 5e-9])
    wave = write_clock(tmp_path / "w.txt", rises, rises + 1e-9, 30e-9)
    with pytest.raises(MeasureError, match="stopped"):
        oscillator.segment_frequency(wave, VDD, 0.0, 30e-9)


def test_garbled_wave_fails(tmp_path):
    wave = tmp_path / "w.txt"
    wave.write_text(" time v(lead) v(main) v(lag) v(cnt)\n0 0 0 0 0\n1e-10 0 high 0 0\n")
    with pytest.raises(MeasureError):
        oscillator.segment_frequency(wave, VDD, 0.0, 1e-9)


def test_wave_without_the_taps_fails(tmp_path):
    wave = tmp_path / "w.txt"
    wave.write_text(" time v(main)\n0 0\n1e-10 1.2\n")
    with pytest.raises(MeasureError):
        oscillator.segment_frequency(wave, VDD, 0.0, 1e-9)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        oscillator.segment_frequency(tmp_path / "absent.txt", VDD, 0.0, 1e-9)


# report

def test_report_lines():
    table = {band: {0: (300 + 50 * band) * 1e6, 128: (330 + 50 * band) * 1e6,
                    255: (360 + 50 * band) * 1e6} for band in range(8)}
    table[3][255] = 495e6
    lines = oscillator.report_lines(table)
    values = dict(line.split(" = ") for line in lines)
    assert values["f_low_mhz"] == "300.00"
    assert values["f_high_mhz"] == "710.00"
    assert values["band3_span_pct"] == "10.00"
    assert values["overlap23_pct"] == "22.22"
    assert values["overlap34_pct"] == "-11.11"
    assert values["overlap_pct"] == "-11.11"
    assert values["overlap01_pct"] == "16.67"
    assert len(lines) == 3 + 3 * 8 + 7


def test_stdcells_included_once(tmp_path):
    bare = tmp_path / "bare.sp"
    bare.write_text(".subckt vco vdd vss\n.ends vco\n")
    with_cells = tmp_path / "cells.sp"
    with_cells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    args = (7, [(7, 0.0, 3e-9)], 2e-11, 2e-8, "a.txt", VDD)
    assert "sg13g2_stdcell.spice" in oscillator.deck(Path("h.inc"), bare, *args)
    assert "sg13g2_stdcell.spice" not in oscillator.deck(Path("h.inc"), with_cells, *args)


# codes and runs

def bench_places(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt vco vdd vss\n.ends vco\n")
    return CASES / "header_typ.inc", netlist, tmp_path / "run"


def test_rows_take_the_dac_ends_and_a_plot_five_codes():
    assert oscillator.sweep_codes(None) == (0, 255)
    assert oscillator.sweep_codes(Path("tuning.png")) == (0, 64, 128, 192, 255)


def fake_bench(tmp_path, monkeypatch, slope=0.78):
    """measure_bands with ngspice left out: each run's name is recorded and
    every segment reads a ring of known frequency."""
    runs = []
    segments = {}

    def run(workdir, name, text):
        runs.append(name)

    def frequency(wave, vdd, begin, end):
        name = Path(wave).stem
        if name.startswith("osc_b"):
            return 830e6
        code = int(name[len("osc_c"):])
        band = 7 - segments.setdefault(name, 0)
        segments[name] += 1
        current = oscillator.dac_current(code) / oscillator.dac_current(255)
        return 830e6 * 1.13 ** (band - 7) * current ** slope

    monkeypatch.setattr(oscillator, "_run", run)
    monkeypatch.setattr(oscillator, "segment_frequency", frequency)
    return runs, bench_places(tmp_path)


def test_row_codes_run_the_top_code_then_code_0(tmp_path, monkeypatch):
    runs, places = fake_bench(tmp_path, monkeypatch)
    table = oscillator.measure_bands(*places, codes=oscillator.sweep_codes(None))
    assert runs == ["osc_probe", "osc_c255", "osc_c0"]
    assert all(sorted(row) == [0, 255] for row in table.values())
    values = dict(line.split(" = ") for line in oscillator.report_lines(table))
    assert values["f_high_mhz"] == "830.00"
    assert float(values["f_low_mhz"]) == pytest.approx(830 / 1.13 ** 7 / 1.5375 ** 0.78, rel=1e-3)


def test_plot_codes_run_every_code_downwards(tmp_path, monkeypatch):
    runs, places = fake_bench(tmp_path, monkeypatch)
    table = oscillator.measure_bands(*places, codes=oscillator.sweep_codes(Path("p.png")))
    assert runs == ["osc_probe", "osc_c255", "osc_c192", "osc_c128", "osc_c64", "osc_c0"]
    assert all(sorted(row) == [0, 64, 128, 192, 255] for row in table.values())


def test_row_figures_equal_the_plot_run_ends(tmp_path, monkeypatch):
    _, places = fake_bench(tmp_path, monkeypatch)
    five = oscillator.measure_bands(*places, codes=oscillator.sweep_codes(Path("p.png")))
    ends = {band: {code: row[code] for code in (0, 255)} for band, row in five.items()}
    assert oscillator.report_lines(ends) == oscillator.report_lines(five)


def test_start_check_and_sweeps_side_by_side(tmp_path, monkeypatch):
    called = []
    monkeypatch.setattr(oscillator, "check_start",
                        lambda *places, vdd=None: called.append("start") or 5)
    monkeypatch.setattr(oscillator, "measure_bands",
                        lambda *places, codes, vdd=None: called.append(codes) or {"table": 1})
    monkeypatch.setattr(oscillator, "supply_pushing",
                        lambda *places, vdd=None: called.append("push") or ({}, 0.1))
    places = bench_places(tmp_path)
    for workers in (1, 2):
        called.clear()
        assert oscillator.run_bench(places, 1.2, (0, 255), workers) == ({"table": 1}, ({}, 0.1))
        assert sorted(map(str, called)) == ["(0, 255)", "push", "start"]


def test_failed_start_check_fails_the_bench_with_two_workers(tmp_path, monkeypatch):
    def stopped(*places, vdd=None):
        raise MeasureError("the ring did not start from reset release")

    monkeypatch.setattr(oscillator, "check_start", stopped)
    monkeypatch.setattr(oscillator, "measure_bands", lambda *places, codes, vdd=None: {})
    with pytest.raises(MeasureError, match="did not start"):
        oscillator.run_bench(bench_places(tmp_path), 1.2, (0, 255), 2)


# ---------------------------------------------------------------- supply pushing
def test_pushing_known_answer():
    # 1% over the 100 mV between the outer runs, against 500 MHz at the middle
    found = {1.15: 497.5e6, 1.2: 500e6, 1.25: 502.5e6}
    assert oscillator.pushing_pct(found, 1.2) == pytest.approx(1.0)


def test_pushing_scales_with_the_span_and_keeps_its_sign():
    # the same 5 MHz over 50 mV is 2% per 100 mV, and a falling ring is negative
    rising = {1.175: 497.5e6, 1.2: 500e6, 1.225: 502.5e6}
    falling = {1.15: 502.5e6, 1.2: 500e6, 1.25: 497.5e6}
    assert oscillator.pushing_pct(rising, 1.2) == pytest.approx(2.0)
    assert oscillator.pushing_pct(falling, 1.2) == pytest.approx(-1.0)


def test_pushing_in_either_order():
    found = {1.25: 502.5e6, 1.15: 497.5e6, 1.2: 500e6}
    assert oscillator.pushing_pct(found, 1.2) == pytest.approx(1.0)


@pytest.mark.parametrize("found", [
    {1.15: 497.5e6, 1.25: 502.5e6},
    {1.15: 497.5e6, 1.19: 500e6, 1.25: 502.5e6},
    {1.15: 497.5e6, 1.2: float("nan"), 1.25: 502.5e6},
    {1.15: 0.0, 1.2: 500e6, 1.25: 502.5e6},
])
def test_pushing_without_three_good_runs_fails(found):
    with pytest.raises(oscillator.BenchError):
        oscillator.pushing_pct(found, 1.2)


def test_pushing_runs_the_supply_on_the_rail_and_inputs(tmp_path, monkeypatch):
    places = bench_places(tmp_path)
    decks = []
    monkeypatch.setattr(oscillator, "_run", lambda workdir, name, text: decks.append(text))
    monkeypatch.setattr(oscillator, "segment_frequency",
                        lambda wave, vdd, begin, end: 500e6 * (1 + 0.1 * (vdd - 1.2)))
    table = {oscillator.PUSH_BAND: {0: 400e6, 255: 600e6}}
    found, pct = oscillator.supply_pushing(*places, table, vdd=1.2)
    assert sorted(found) == pytest.approx([1.15, 1.2, 1.25])
    assert pct == pytest.approx(1.0)
    assert "VDD vdd 0 {vdd-0.0500}" in decks[0] and "Vcode7 code7_drive 0 1.1500" in decks[0]
    assert "VDD vdd 0 {vdd}" in decks[1] and "Vcode7 code7_drive 0 1.2000" in decks[1]
    assert "VDD vdd 0 {vdd+0.0500}" in decks[2] and "VRST rst_drive 0 {vdd+0.0500}" in decks[2]


def test_pushing_needs_the_band_in_the_table(tmp_path):
    with pytest.raises(oscillator.BenchError, match="no band"):
        oscillator.supply_pushing(*bench_places(tmp_path), {0: {0: 1e8}}, vdd=1.2)


def test_report_prints_pushing_as_magnitude_and_sign():
    table = {0: {0: 300e6, 255: 380e6}, 1: {0: 340e6, 255: 430e6}}
    lines = oscillator.report_lines(table, ({1.15: 497.5e6, 1.2: 500e6, 1.25: 502.5e6}, -0.4))
    assert "supply_push_pct = 0.400" in lines
    assert "supply_push_signed_pct = -0.400" in lines
    assert "push_1150mv_mhz = 497.5000" in lines


def test_split_deck_gives_the_bias_and_dac_their_own_supply(tmp_path):
    segments = [(4, 0.0, 3e-9)]
    ring = oscillator.deck(Path("h.inc"), Path("n.sp"), 128, segments, 2e-11, 2e-8, "a.txt", VDD,
                           offset=-0.05, control_offset=0.0)
    control = oscillator.deck(Path("h.inc"), Path("n.sp"), 128, segments, 2e-11, 2e-8, "a.txt",
                              VDD, offset=0.0, control_offset=0.05)
    assert "VDD vdd 0 {vdd-0.0500}" in ring and "VDDC vddc 0 {vdd}" in ring
    assert "Xbias vddc 0 rst_n ibias bias" in ring and "Xidac vddc 0 ibias" in ring
    assert "Vcode7 code7_drive 0 1.2000" in ring and "Vband2 band2_drive 0 1.1500" in ring
    assert "VDD vdd 0 {vdd}" in control and "VDDC vddc 0 {vdd+0.0500}" in control
    assert "Vcode7 code7_drive 0 1.2500" in control and "VRST rst_drive 0 {vdd+0.0500}" in control
    assert "Vband2 band2_drive 0 1.2000" in control
    assert "Xvco vdd 0 ictl" in control and "XMPUMP pump_d ictl vdd vdd" in control
    whole = oscillator.deck(Path("h.inc"), Path("n.sp"), 128, segments, 2e-11, 2e-8, "a.txt", VDD,
                            offset=0.05)
    assert "VDDC" not in whole and "Xbias vdd 0 rst_n ibias bias" in whole


@pytest.mark.parametrize("part, rails", [
    ("ring", ("{vdd-0.0500}", "{vdd}")),
    ("control", ("{vdd}", "{vdd-0.0500}")),
])
def test_split_pushing_moves_one_supply(tmp_path, monkeypatch, part, rails):
    decks = []
    thresholds = []
    monkeypatch.setattr(oscillator, "_run", lambda workdir, name, text: decks.append((name, text)))

    def frequency(wave, vdd, begin, end):
        thresholds.append(vdd)
        return 500e6

    monkeypatch.setattr(oscillator, "segment_frequency", frequency)
    table = {oscillator.PUSH_BAND: {0: 400e6, 255: 600e6}}
    found, pct = oscillator.supply_pushing(*bench_places(tmp_path), table, vdd=1.2, part=part)
    assert sorted(found) == pytest.approx([1.15, 1.2, 1.25])
    assert pct == pytest.approx(0.0)
    name, text = decks[0]
    assert name == f"push_{part}_0"
    assert f"VDD vdd 0 {rails[0]}" in text and f"VDDC vddc 0 {rails[1]}" in text
    # the taps sit on the ring's supply, so their threshold follows it alone
    expected = [1.15, 1.2, 1.25] if part == "ring" else [1.2, 1.2, 1.2]
    assert thresholds == pytest.approx(expected)


def test_pushing_refuses_an_unknown_part(tmp_path):
    with pytest.raises(oscillator.BenchError, match="part"):
        oscillator.supply_pushing(*bench_places(tmp_path), {4: {128: 5e8}}, vdd=1.2, part="taps")


# ---------------------------------------------------------------- pushing inside the supply range
@pytest.mark.parametrize("vdd, steps", [
    (1.14, [(1.14, 1.19)]),
    (1.26, [(1.21, 1.26)]),
    (1.20, [(1.15, 1.20), (1.20, 1.25)]),
    (1.10, []),
])
def test_steps_inside_the_supply_range(vdd, steps):
    supplies = [vdd - 0.05, vdd, vdd + 0.05]
    assert oscillator.steps_in_range(supplies) == [pytest.approx(step) for step in steps]
    assert oscillator.steps_in_range(list(reversed(supplies))) == \
        [pytest.approx(step) for step in steps]


def test_pushing_in_range_takes_the_upper_step_at_the_low_corner():
    # 1.14 V: only 1.14 to 1.19 V counts, 1% per 100 mV there against 4% below
    found = {1.09: 490e6, 1.14: 500e6, 1.19: 502.5e6}
    assert oscillator.pushing_in_range_pct(found, 1.14) == pytest.approx(1.0)


def test_pushing_in_range_takes_the_lower_step_at_the_high_corner():
    found = {1.21: 497.5e6, 1.26: 500e6, 1.31: 510e6}
    assert oscillator.pushing_in_range_pct(found, 1.26) == pytest.approx(1.0)


@pytest.mark.parametrize("found", [
    {1.15: 497.5e6, 1.2: 500e6, 1.25: 497.0e6},
    {1.25: 497.0e6, 1.15: 497.5e6, 1.2: 500e6},
])
def test_pushing_in_range_takes_the_worse_step_either_way(found):
    # 1.0% on the lower step, -1.2% on the upper one
    assert oscillator.pushing_in_range_pct(found, 1.2) == pytest.approx(-1.2)


def test_pushing_in_range_refuses_a_supply_outside():
    with pytest.raises(oscillator.BenchError, match="inside"):
        oscillator.pushing_in_range_pct({1.05: 495e6, 1.1: 500e6, 1.15: 505e6}, 1.1)
    with pytest.raises(oscillator.BenchError):
        oscillator.pushing_in_range_pct({1.14: 500e6, 1.19: 502.5e6}, 1.14)


def test_report_prints_the_split_parts():
    table = {0: {0: 300e6, 255: 380e6}, 1: {0: 340e6, 255: 430e6}}
    pushing = ({1.09: 490e6, 1.14: 500e6, 1.19: 502.5e6}, 1.25)
    parts = {"ring": ({1.09: 492e6, 1.14: 500e6, 1.19: 503e6}, 2.2),
             "control": ({1.09: 503e6, 1.14: 500e6, 1.19: 499e6}, -0.8)}
    lines = oscillator.report_lines(table, pushing, parts)
    assert "supply_push_in_range_pct = 1.000" in lines
    assert "supply_push_ring_signed_pct = 2.200" in lines
    assert "supply_push_control_signed_pct = -0.800" in lines
    assert "push_control_1090mv_mhz = 503.0000" in lines
