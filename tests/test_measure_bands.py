# ---------------------------------------------------------------------------
# test_measure_bands.py: band table and band and code choice
# ---------------------------------------------------------------------------
import math

import pytest

from measure import MeasureError
from measure.bands import band_table, pick_band_code

MHZ = 1e6


def bands(*rows):
    return {band: {0: low * MHZ, 128: middle * MHZ, 255: high * MHZ}
            for band, (low, middle, high) in enumerate(rows)}


# smallest overlap between the first two bands
FIRST = bands((400, 450, 500), (480, 540, 600), (570, 640, 700))

# smallest overlap between the last two bands
LAST = bands((400, 450, 500), (460, 525, 590), (575, 640, 705))


# band table

def test_range_and_spans():
    table = band_table(FIRST)
    assert table["f_low"] == 400 * MHZ
    assert table["f_high"] == 700 * MHZ
    assert table["bands"][0]["span_pct"] == pytest.approx(25.0)
    assert table["bands"][1]["low"] == 480 * MHZ
    assert table["bands"][1]["high"] == 600 * MHZ
    assert table["bands"][2]["span_pct"] == pytest.approx(100 * 130 / 570)


def test_overlap_uses_the_narrower_span():
    table = band_table(FIRST)
    assert [pair["overlap_pct"] for pair in table["pairs"]] == pytest.approx([20.0, 25.0])


def test_least_overlap_first():
    table = band_table(FIRST)
    assert table["overlap_pct"] == pytest.approx(20.0)
    assert table["worst_pair"] == (0, 1)


def test_least_overlap_last():
    table = band_table(LAST)
    assert [pair["overlap_pct"] for pair in table["pairs"]] == pytest.approx([40.0, 100 * 15 / 130])
    assert table["overlap_pct"] == pytest.approx(100 * 15 / 130)
    assert table["worst_pair"] == (1, 2)


def test_gap_is_negative():
    table = band_table(bands((400, 450, 500), (510, 560, 610)))
    assert table["overlap_pct"] == pytest.approx(-10.0)


@pytest.mark.parametrize("freqs, message", [
    (bands((400, 450, 500)), "two bands"),
    ({0: FIRST[0], 2: FIRST[1]}, "numbered"),
    ({0: {0: 400 * MHZ, 255: 500 * MHZ}, 1: FIRST[1]}, "band 1 has codes"),
    ({0: {0: 400 * MHZ}, 1: {0: 480 * MHZ}}, "need 0, 255"),
    ({0: {64: 420 * MHZ, 255: 500 * MHZ}, 1: {64: 500 * MHZ, 255: 600 * MHZ}}, "need 0, 255"),
    ({0: FIRST[0], 1: {0: 480 * MHZ, 64: 510 * MHZ, 255: 600 * MHZ}}, "band 0 has"),
    ({0: {0: 400 * MHZ, 128: 450 * MHZ, 192: 500 * MHZ}, 1: FIRST[1]}, "codes"),
    ({0: FIRST[0], 1: {0: 480 * MHZ, 128: "fast", 255: 600 * MHZ}}, "not a number"),
    ({0: FIRST[0], 1: [480 * MHZ, 540 * MHZ, 600 * MHZ]}, "dict of code"),
    (bands((400, 450, 500), (600, 540, 480)), "rise with code"),
    (bands((480, 540, 600), (400, 450, 500)), "above band 0"),
    (bands((400, 450, 500), (0, 540, 600)), "not positive"),
    (bands((400, 450, math.nan), (480, 540, 600)), "not positive"),
    ([400, 500], "two bands"),
])
def test_bad_band_tables(freqs, message):
    with pytest.raises(MeasureError, match=message):
        band_table(freqs)


# five codes a band

def five(*rows):
    return {band: dict(zip((0, 64, 128, 192, 255), (value * MHZ for value in row)))
            for band, row in enumerate(rows)}


def test_five_codes_take_the_ends():
    table = band_table(five((300, 320, 340, 360, 390), (340, 362, 385, 410, 440)))
    assert table["f_low"] == 300 * MHZ
    assert table["f_high"] == 440 * MHZ
    assert table["bands"][0]["span_pct"] == pytest.approx(30.0)
    assert table["bands"][1]["span_pct"] == pytest.approx(100 * 100 / 340)
    assert table["overlap_pct"] == pytest.approx(100 * 50 / 90)


def test_five_codes_must_rise():
    with pytest.raises(MeasureError, match="rise with code"):
        band_table(five((300, 320, 319, 360, 390), (340, 362, 385, 410, 440)))


def test_five_codes_interpolate_between_neighbours():
    freqs = five((300, 320, 340, 360, 390), (340, 362, 385, 410, 440))
    band, code, expected = pick_band_code(freqs, 357 * MHZ)
    assert band == 0
    assert code == 182
    assert expected == pytest.approx((340 + 20 * 54 / 64) * MHZ)


# both ends of the DAC alone

def ends(freqs):
    return {band: {code: row[code] for code in (0, 255)} for band, row in freqs.items()}


@pytest.mark.parametrize("freqs", [
    FIRST,
    LAST,
    five((300, 320, 340, 360, 390), (340, 362, 385, 410, 440)),
])
def test_ends_alone_give_the_same_table(freqs):
    assert band_table(ends(freqs)) == band_table(freqs)


def test_ends_alone_known_figures():
    table = band_table(ends(LAST))
    assert table["f_low"] == 400 * MHZ
    assert table["f_high"] == 705 * MHZ
    assert table["bands"][1]["span_pct"] == pytest.approx(100 * 130 / 460)
    assert table["overlap_pct"] == pytest.approx(100 * 15 / 130)
    assert table["worst_pair"] == (1, 2)


def test_ends_alone_must_rise():
    freqs = ends(FIRST)
    freqs[1] = {0: 600 * MHZ, 255: 480 * MHZ}
    with pytest.raises(MeasureError, match="rise with code"):
        band_table(freqs)


def test_code_choice_needs_a_code_between_the_ends():
    with pytest.raises(MeasureError, match="one between"):
        pick_band_code(ends(FIRST), 450 * MHZ)


# band and code choice

def test_code_by_interpolation():
    assert pick_band_code(FIRST, 425 * MHZ) == (0, 64, pytest.approx(425 * MHZ))
    band, code, expected = pick_band_code(FIRST, 475 * MHZ)
    assert (band, code) == (0, 192)
    assert expected == pytest.approx((450 + 50 * 64 / 127) * MHZ)


def test_code_on_the_band_edges():
    assert pick_band_code(FIRST, 400 * MHZ)[:2] == (0, 0)
    assert pick_band_code(FIRST, 700 * MHZ)[:2] == (2, 255)


def test_most_margin_in_the_lower_band():
    assert pick_band_code(FIRST, 485 * MHZ)[0] == 0


def test_most_margin_in_the_upper_band():
    assert pick_band_code(FIRST, 497 * MHZ)[0] == 1


@pytest.mark.parametrize("target", [300 * MHZ, 399.9 * MHZ, 700.1 * MHZ, 800 * MHZ])
def test_target_outside_every_band(target):
    with pytest.raises(MeasureError, match="outside every band"):
        pick_band_code(FIRST, target)


def test_bad_target():
    with pytest.raises(MeasureError, match="positive"):
        pick_band_code(FIRST, -450 * MHZ)
