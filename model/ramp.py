# ---------------------------------------------------------------------------
# ramp.py: DAC headroom while the die ramps after band search
# ---------------------------------------------------------------------------
import numpy as np

from model.loop import ModelError

CODE_MAX    = 255
MID_CODE    = 128
COUNT_CYCLES = 64


class Tuning:
    """Ring frequency against band and code at one temperature.

    bands maps a band to {code: Hz}. Between measured codes ln f is
    interpolated linearly in code, and beyond them it is extended along the
    end segment so that a target past a rail gives a code past the rail.
    """

    def __init__(self, bands):
        if not bands:
            raise ModelError("a tuning table needs at least one band")
        self.bands = {}
        for band, row in bands.items():
            codes = np.array(sorted(row), dtype=float)
            if len(codes) < 2:
                raise ModelError(f"band {band} needs at least two codes")
            logs = np.log([row[int(c)] for c in codes])
            if not np.all(np.isfinite(logs)) or np.any(np.diff(logs) <= 0):
                raise ModelError(f"band {band}: frequency does not rise with code")
            self.bands[int(band)] = (codes, logs)

    def frequency(self, band, code):
        codes, logs = self.bands[band]
        return float(np.exp(np.interp(code, codes, logs)))

    def centre(self, band):
        return self.frequency(band, MID_CODE)

    def code_for(self, band, target):
        """Code that puts the band on target, extrapolated past the rails."""
        codes, logs = self.bands[band]
        value = np.log(target)
        if value < logs[0]:
            slope = (logs[1] - logs[0]) / (codes[1] - codes[0])
            return float(codes[0] + (value - logs[0]) / slope)
        if value > logs[-1]:
            slope = (logs[-1] - logs[-2]) / (codes[-1] - codes[-2])
            return float(codes[-1] + (value - logs[-1]) / slope)
        return float(np.interp(value, logs, codes))


def searched_bands(tuning, target, count_error=1):
    """Bands that band search can keep for target, one count of error either way.

    Search keeps the band whose centre lies nearest the target as counted;
    a count off moves the counted target by 1/64.
    """
    bands = sorted(tuning.bands)
    chosen = set()
    for offset in range(-count_error, count_error + 1):
        seen = target * (1 + offset / COUNT_CYCLES)
        distance = [abs(np.log(tuning.centre(b) / seen)) for b in bands]
        chosen.add(bands[int(np.argmin(distance))])
    return sorted(chosen)


def headroom(start, end, targets, count_error=1):
    """Least distance from either rail, in LSB, over targets and search outcomes.

    Band search runs at the start temperature, and the code must then follow
    the die to the end temperature in the same band. The code moves between
    its start and end values, so the worst is at one of them.
    Returns (least, worst case as (target, band, code at start, code at end)).
    """
    least, worst = None, None
    for target in targets:
        for band in searched_bands(start, target, count_error):
            first = start.code_for(band, target)
            last = end.code_for(band, target)
            room = min(first, last, CODE_MAX - first, CODE_MAX - last)
            if least is None or room < least:
                least, worst = room, (float(target), band, first, last)
    if least is None:
        raise ModelError("no target to ramp")
    return least, worst


def targets(f_ref, dividers, low, high, step=0.0025):
    """Targets N f_ref for every divider, and a grid across the whole range.

    The grid places a target every step (as a ratio) from low to high, so
    every place across a band step is visited.
    """
    grid = np.exp(np.arange(np.log(low), np.log(high) + step / 2, step))
    exact = np.array([n * f_ref for n in dividers], dtype=float)
    return np.unique(np.concatenate([exact, grid[(grid >= low) & (grid <= high)]]))
