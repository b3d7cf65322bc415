# ---------------------------------------------------------------------------
# test_measure_dac_lines.py: DAC line responses from known waveforms
# ---------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, dac_lines  # noqa: E402

START, HOLD, LEAD = 300e-9, 70e-9, 150e-9
LSB   = 1.25e-6
BASE  = 700e-6
STEP  = 0.1e-9


def level(code, cells):
    return code + cells / 8


def waveform(taus=None, delays=None, unary_lead=0.0, swapped=None):
    """Current of a DAC whose every line moves as a first-order lag after a dead time.

    taus and delays give a line's own values (default 10 ns and 5 ns). A
    unary line leads the lines below it by unary_lead at its carry.
    """
    taus = taus or {}
    delays = delays or {}
    time = np.arange(0.0, dac_lines.change_times(START, HOLD, LEAD)[-1] + HOLD + STEP / 2, STEP)
    current = np.full_like(time, BASE + LSB * level(dac_lines.START_CODE, 0))
    code, cells = dac_lines.START_CODE, 0
    for (name, new_code, new_cells), at in zip(dac_lines.SCHEDULE, dac_lines.change_times(START, HOLD, LEAD)):
        for line in dac_lines.LINES:
            if line == "sub":
                move = (new_cells - cells) / 8
            else:
                bit = int(line[4:])
                move = ((new_code >> bit & 1) - (code >> bit & 1)) * 2.0 ** bit
            if move == 0:
                continue
            if swapped == line:
                move = -move
            tau, dead = taus.get(line, 10e-9), delays.get(line, 5e-9)
            if line in ("code5", "code6", "code7") and unary_lead:
                dead -= unary_lead
            age = np.clip(time - at - dead, 0.0, None)
            current += LSB * move * (1 - np.exp(-age / tau))
        code, cells = new_code, new_cells
    return time, current


def t63(tau, dead):
    return dead + tau


def test_known_lags_give_their_63_percent_times_and_moves():
    taus = {"sub": 6e-9, "code0": 12e-9, "code7": 8e-9}
    time, current = waveform(taus=taus)
    grid, table, lsb = dac_lines.measure(time, current, START, HOLD, LEAD)
    assert lsb == pytest.approx(LSB, rel=0.01)
    assert table["sub"]["rise"]["t63_s"] == pytest.approx(t63(6e-9, 5e-9), abs=0.3e-9)
    assert table["code0"]["fall"]["t63_s"] == pytest.approx(t63(12e-9, 5e-9), abs=0.3e-9)
    assert table["code3"]["rise"]["t63_s"] == pytest.approx(t63(10e-9, 5e-9), abs=0.3e-9)
    assert table["code7"]["rise"]["t63_s"] == pytest.approx(t63(8e-9, 5e-9), abs=0.3e-9)
    assert table["code7"]["fall"]["t63_s"] == pytest.approx(t63(8e-9, 5e-9), abs=0.3e-9)
    for line in dac_lines.LINES:
        weight = 1.0 if line == "sub" else 2.0 ** int(line[4:])
        assert table[line]["rise"]["move_lsb"] == pytest.approx(weight, rel=0.01)
        assert table[line]["fall"]["move_lsb"] == pytest.approx(-weight, rel=0.01)
        assert table[line]["rise"]["share"][-1] == pytest.approx(1.0, abs=0.01)


def test_a_unary_line_that_leads_its_carry_is_read_as_leading():
    time, current = waveform(unary_lead=2e-9)
    _, table, _ = dac_lines.measure(time, current, START, HOLD, LEAD)
    for line in ("code5", "code6", "code7"):
        assert table[line]["rise"]["t63_s"] == pytest.approx(t63(10e-9, 3e-9), abs=0.3e-9)
    assert table["code4"]["rise"]["t63_s"] == pytest.approx(t63(10e-9, 5e-9), abs=0.3e-9)


def test_a_line_that_moves_the_wrong_way_fails():
    time, current = waveform(swapped="code2")
    with pytest.raises(MeasureError):
        dac_lines.measure(time, current, START, HOLD, LEAD)


def test_a_short_or_garbled_run_fails():
    time, current = waveform()
    with pytest.raises(MeasureError):
        dac_lines.measure(time[: len(time) // 2], current[: len(time) // 2], START, HOLD, LEAD)
    bad = current.copy()
    bad[100] = math.nan
    with pytest.raises(MeasureError):
        dac_lines.measure(time, bad, START, HOLD, LEAD)
    with pytest.raises(MeasureError):
        dac_lines.measure(time[::-1], current, START, HOLD, LEAD)
    with pytest.raises(MeasureError):
        dac_lines.measure(time, current, START, 4e-9, LEAD)


def test_schedule_matches_the_deck():
    deck = (ROOT / "benches" / "model" / "dac_step.sp").read_text()
    labels = re.findall(r"^\.param e(\d+)\s*=\s*\{\S+\}\s*\$ (.+)$", deck, flags=re.M)
    assert [int(n) for n, _ in labels] == list(range(len(dac_lines.SCHEDULE)))
    assert [label.strip() for _, label in labels] == [name for name, _, _ in dac_lines.SCHEDULE]
    jumps = re.findall(r"^\.param e(\d+)\s*=\s*\{e(\d+)\+lead\}", deck, flags=re.M)
    assert [int(n) - 1 for n, _ in jumps] == [k for k, (name, _, _) in enumerate(dac_lines.SCHEDULE)
                                               if name.startswith("jump")]
