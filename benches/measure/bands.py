# ---------------------------------------------------------------------------
# bands.py: band span, overlap and band and code choice
# ---------------------------------------------------------------------------
import math

import numpy as np

from measure import MeasureError

CODES = (0, 64, 128, 192, 255)
END_CODES = (0, 255)


def _checked(freqs, least=3):
    """Codes and a {band: [Hz by code]} table, after every check of the input.

    Every band must hold the same codes, at least least of them and both
    ends of the DAC.
    """
    if not isinstance(freqs, dict) or len(freqs) < 2:
        raise MeasureError("at least two bands are needed, as a dict of band -> {code: Hz}")
    bands = sorted(freqs)
    if bands != list(range(len(bands))):
        raise MeasureError(f"bands {bands} are not numbered 0 to {len(bands) - 1}")
    if not all(isinstance(freqs[band], dict) for band in bands):
        raise MeasureError("every band needs a dict of code -> Hz")

    codes = sorted(freqs[0])
    if len(codes) < least or codes[0] != 0 or codes[-1] != 255:
        between = " and one between" if least > 2 else ""
        raise MeasureError(f"codes {codes} need 0, 255{between}")
    table = {}
    for band in bands:
        row = freqs[band]
        if sorted(row) != codes:
            raise MeasureError(f"band {band} has codes {sorted(row)}, band 0 has {codes}")
        try:
            values = [float(row[code]) for code in codes]
        except (TypeError, ValueError):
            raise MeasureError(f"band {band} has a frequency that is not a number") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise MeasureError(f"band {band} has a frequency that is not positive: {values}")
        if not all(a < b for a, b in zip(values, values[1:])):
            raise MeasureError(f"band {band} does not rise with code: {values}")
        table[band] = values

    # band order
    for band in bands[1:]:
        if not (table[band][0] > table[band - 1][0] and table[band][-1] > table[band - 1][-1]):
            raise MeasureError(f"band {band} does not sit above band {band - 1}")
    return codes, table


def band_table(freqs):
    """Range, per-band span and adjacent overlap from codes 0 to 255.

    An overlap is the shared range of two adjacent bands as a share of the
    narrower band's span in Hz, so a negative figure is a gap. Codes between
    the ends are checked to rise and are otherwise not used.
    """
    _, table = _checked(freqs, least=len(END_CODES))
    bands = sorted(table)

    rows = {}
    for band in bands:
        low = table[band][0]
        high = table[band][-1]
        rows[band] = {"low": low, "high": high, "span_pct": 100.0 * (high - low) / low}

    pairs = []
    for band in bands[:-1]:
        lower = rows[band]
        upper = rows[band + 1]
        narrower = min(lower["high"] - lower["low"], upper["high"] - upper["low"])
        overlap = 100.0 * (lower["high"] - upper["low"]) / narrower
        pairs.append({"lower": band, "upper": band + 1, "overlap_pct": overlap})

    worst = min(pairs, key=lambda pair: pair["overlap_pct"])
    return {
        "f_low": rows[bands[0]]["low"],
        "f_high": rows[bands[-1]]["high"],
        "bands": rows,
        "pairs": pairs,
        "overlap_pct": worst["overlap_pct"],
        "worst_pair": (worst["lower"], worst["upper"]),
    }


def pick_band_code(freqs, target_hz):
    """Band, code and expected frequency for a target frequency.

    Margin is taken in log frequency, min(ln(f/low), ln(high/f)), because
    drift with temperature and supply is a share of the frequency. The code
    comes from piecewise-linear frequency against the measured codes.
    """
    codes, table = _checked(freqs)
    target = float(target_hz)
    if not (math.isfinite(target) and target > 0):
        raise MeasureError(f"target {target_hz!r} is not a positive frequency")

    best = None
    for band in sorted(table):
        low = table[band][0]
        high = table[band][-1]
        if not low <= target <= high:
            continue
        margin = min(math.log(target / low), math.log(high / target))
        if best is None or margin > best[1]:
            best = (band, margin)
    if best is None:
        raise MeasureError(f"target {target:.6e} Hz lies outside every band "
                           f"({table[0][0]:.6e} to {table[len(table) - 1][-1]:.6e} Hz)")

    band = best[0]
    code = min(255, max(0, math.floor(float(np.interp(target, table[band], codes)) + 0.5)))
    expected = float(np.interp(code, codes, table[band]))
    return band, code, expected
