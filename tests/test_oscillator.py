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


def write_clock(path, edges_rise, edges_fall, stop, step=5e-12, rise=40e-12):
    """wrdata file of a clock with given rising and falling edge times."""
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for t_rise, t_fall in zip(edges_rise, edges_fall):
        up = np.clip((time - t_rise) / rise, 0, 1)
        down = np.clip((time - t_fall) / rise, 0, 1)
        level += up - down
    rows = "\n".join(f"{t:.6e} {VDD * v:.6e}" for t, v in zip(time, level))
    path.write_text(" time v(main)\n" + rows + "\n")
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


def test_deck_alters_only_changed_bits():
    runs = [(7, 0, 2e-11, 2e-8, "a.txt"), (7, 255, 2e-11, 2e-8, "b.txt")]
    text = oscillator.deck(Path("h.inc"), Path("n.sp"), runs, VDD)
    assert "alter Vcode0 dc=1.2000" in text
    assert "alter Vband0" not in text
    assert text.count("tran ") == 2
    assert "IKICK p0 0 PWL" in text
    assert "VRST rst_drive 0 {vdd}" in text


def test_reset_deck_releases_rst_n_without_kick():
    runs = [(0, 0, 5e-11, 6e-8, "s.txt")]
    text = oscillator.deck(Path("h.inc"), Path("n.sp"), runs, VDD, start="reset")
    assert "IKICK" not in text
    assert "VRST rst_drive 0 PWL(0 0 5.000e-10 0 6.000e-10 {vdd})" in text
    with pytest.raises(oscillator.BenchError):
        oscillator.deck(Path("h.inc"), Path("n.sp"), runs * 2, VDD, start="reset")


# timing

def test_run_timing():
    step, stop = oscillator.run_timing(1e9, 0.5e9)
    assert step == pytest.approx(1 / (oscillator.POINTS_PER_CYCLE * 1e9))
    assert stop == pytest.approx(oscillator.T_SETTLE + oscillator.WINDOW_CYCLES * 2e-9)


# main tap frequency

def test_frequency_known(tmp_path):
    period = 2e-9
    rises = np.arange(0.5e-9, 30e-9, period)
    wave = write_clock(tmp_path / "w.txt", rises, rises + 0.6e-9, 30e-9)
    assert oscillator.main_frequency(wave, VDD, 8e-9) == pytest.approx(500e6, rel=1e-4)


def test_frequency_ignores_falling_edges(tmp_path):
    # falling edges wander, rising edges are regular
    period = 2.5e-9
    rises = np.arange(0.5e-9, 30e-9, period)
    falls = rises + np.where(np.arange(len(rises)) % 2 == 0, 0.5e-9, 1.5e-9)
    wave = write_clock(tmp_path / "w.txt", rises, falls, 30e-9)
    assert oscillator.main_frequency(wave, VDD, 5e-9) == pytest.approx(400e6, rel=1e-4)


def test_frequency_skips_start(tmp_path):
    # fast edges before the settling time do not count
    early = np.arange(0.2e-9, 6e-9, 1e-9)
    late = np.arange(6.5e-9, 30e-9, 2e-9)
    rises = np.concatenate([early, late])
    wave = write_clock(tmp_path / "w.txt", rises, rises + 0.4e-9, 30e-9)
    assert oscillator.main_frequency(wave, VDD, 6.2e-9) == pytest.approx(500e6, rel=1e-4)


def test_unsettled_ring_fails(tmp_path):
    rises = np.cumsum(np.linspace(1.6e-9, 2.4e-9, 14))
    wave = write_clock(tmp_path / "w.txt", rises, rises + 0.5e-9, rises[-1] + 2e-9)
    with pytest.raises(MeasureError, match="not settled"):
        oscillator.main_frequency(wave, VDD, 0.0)


def test_stopped_ring_fails(tmp_path):
    rises = np.array([1e-9, 3e-9])
    wave = write_clock(tmp_path / "w.txt", rises, rises + 1e-9, 30e-9)
    with pytest.raises(MeasureError, match="rising edges"):
        oscillator.main_frequency(wave, VDD, 0.0)


def test_garbled_wave_fails(tmp_path):
    wave = tmp_path / "w.txt"
    wave.write_text(" time v(main)\n0 0\n1e-10 high\n")
    with pytest.raises(MeasureError):
        oscillator.main_frequency(wave, VDD, 0.0)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        oscillator.main_frequency(tmp_path / "absent.txt", VDD, 0.0)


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
    runs = [(7, 0, 2e-11, 2e-8, "a.txt")]
    bare = tmp_path / "bare.sp"
    bare.write_text(".subckt vco vdd vss\n.ends vco\n")
    with_cells = tmp_path / "cells.sp"
    with_cells.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    assert "sg13g2_stdcell.spice" in oscillator.deck(Path("h.inc"), bare, runs, VDD)
    assert "sg13g2_stdcell.spice" not in oscillator.deck(Path("h.inc"), with_cells, runs, VDD)
