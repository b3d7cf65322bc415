# ---------------------------------------------------------------------------
# edges.py: threshold crossings, periods and mean frequency
# ---------------------------------------------------------------------------
import numpy as np

from measure import MeasureError


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if len(time) < 2:
        raise MeasureError(f"{len(time)} points, at least 2 are needed for a crossing")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("non-finite time or value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    return time, value


def _edge_array(edge_times, least):
    edges = np.asarray(edge_times, dtype=float)
    if edges.ndim != 1:
        raise MeasureError("edge times must be a one-dimensional sequence")
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} edges, at least {least} are needed")
    if not np.all(np.isfinite(edges)):
        raise MeasureError("non-finite edge time")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must rise strictly")
    return edges


def crossings(time, value, level, direction="rise"):
    """Times where value crosses level, by linear interpolation.

    A rising crossing goes from below level to at or above it, a falling one
    from at or above to below, so a sample sitting on the level counts once.
    """
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither 'rise' nor 'fall'")
    time, value = _series(time, value)
    above = value >= level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period_stats(edge_times):
    """Mean period and rms deviation of the periods between edges."""
    edges = _edge_array(edge_times, 3)
    periods = np.diff(edges)
    mean = float(np.mean(periods))
    return mean, float(np.sqrt(np.mean((periods - mean) ** 2)))


def mean_frequency(edge_times):
    """Frequency in Hz from a least-squares fit of edge index against time."""
    edges = _edge_array(edge_times, 3)
    index = np.arange(len(edges), dtype=float)
    centred = edges - np.mean(edges)
    return float(np.sum(centred * (index - np.mean(index))) / np.sum(centred ** 2))


def transition_times(time, value, low, high, direction="rise"):
    """Start times and durations of every full transition between low and high.

    A rise runs from a crossing of low upward to the next crossing of high,
    and a fall from high downward to low. A transition cut by the start or
    end of the record is left out.
    """
    if not high > low:
        raise MeasureError(f"high level {high!r} is not above low level {low!r}")
    if direction == "rise":
        starts = crossings(time, value, low, "rise")
        ends = crossings(time, value, high, "rise")
    elif direction == "fall":
        starts = crossings(time, value, high, "fall")
        ends = crossings(time, value, low, "fall")
    else:
        raise MeasureError(f"direction {direction!r} is neither 'rise' nor 'fall'")
    begin, length = [], []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            break
        restart = starts[(starts > start) & (starts < later[0])]
        if len(restart):
            continue
        begin.append(start)
        length.append(later[0] - start)
    return np.asarray(begin, dtype=float), np.asarray(length, dtype=float)


def phase_times(time, phase, offset=0.0):
    """Times at which a phase in cycles passes offset plus each whole number, by linear interpolation.

    The phase must never fall. Flat stretches, such as a phase held before its
    oscillator starts, are allowed.
    """
    time, phase = _series(time, phase)
    if np.any(np.diff(phase) < 0):
        raise MeasureError("phase falls, so it is no oscillator's phase")
    levels = np.arange(np.floor(phase[0] - offset) + 1, np.floor(phase[-1] - offset) + 1) + offset
    if len(levels) == 0:
        return np.zeros(0)
    after = np.searchsorted(phase, levels, side="left")
    before = after - 1
    if before[0] < 0:
        levels, before, after = levels[1:], before[1:], after[1:]
    p0 = phase[before]
    p1 = phase[after]
    t0 = time[before]
    t1 = time[after]
    return t0 + (levels - p0) * (t1 - t0) / (p1 - p0)

