# ---------------------------------------------------------------------------
# detector.py: detector gain and sampler threshold from sweeps
# ---------------------------------------------------------------------------
import math

import numpy as np

from model.loop import ModelError


def cycle_averages(time, current, starts, period):
    """Average of current over each cycle [start, start + period)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or len(time) < 2:
        raise ModelError("a current waveform needs matching time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ModelError("a current waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ModelError("a current waveform's time does not increase")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    averages = []
    for start in starts:
        end = start + period
        if start < time[0] or end > time[-1]:
            raise ModelError(f"cycle from {start:.4e} s is outside the waveform")
        averages.append((np.interp(end, time, charge) - np.interp(start, time, charge)) / period)
    return np.asarray(averages)


def gain(offsets, averages, reference_period, linear_span):
    """Detector gain in A per radian of reference phase.

    offsets are the reference edge's delays against the window's middle (a
    positive offset is a late feedback edge, which must raise the control
    current), averages the average pump current out of the control node over
    each cycle. The slope is fitted over |offset| <= linear_span.
    """
    offsets = np.asarray(offsets, dtype=float)
    averages = np.asarray(averages, dtype=float)
    keep = np.abs(offsets) <= linear_span
    if keep.sum() < 3 or len(np.unique(offsets[keep])) < 3:
        raise ModelError("fewer than three sweep points inside the linear span")
    if not np.all(np.isfinite(averages)):
        raise ModelError("a sweep average is not a number")
    phase = 2 * math.pi * offsets[keep] / reference_period
    slope, _ = np.polyfit(phase, averages[keep], 1)
    return float(slope)


def ideal_gain(pump_current):
    """Ideal gain 2 Ich / 2 pi of the window detector, A per radian."""
    return 2 * pump_current / (2 * math.pi)


def threshold(imbalances, decisions):
    """Imbalance where the decision turns from 0 to 1, midway between the sweep points.

    The decisions must rise once with the imbalance; anything else fails.
    """
    imbalances = np.asarray(imbalances, dtype=float)
    decisions = np.asarray(decisions)
    order = np.argsort(imbalances)
    imbalances, decisions = imbalances[order], decisions[order]
    if not set(np.unique(decisions)) <= {0, 1}:
        raise ModelError("a decision is neither 0 nor 1")
    changes = np.nonzero(np.diff(decisions) != 0)[0]
    if len(changes) != 1 or decisions[0] != 0:
        raise ModelError("the decisions do not turn once from 0 to 1 across the sweep")
    index = changes[0]
    return float((imbalances[index] + imbalances[index + 1]) / 2)
