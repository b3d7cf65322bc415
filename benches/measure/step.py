# ---------------------------------------------------------------------------
# step.py: the model's phase step from a transistor run's state
# ---------------------------------------------------------------------------
import math

import numpy as np

from measure import MeasureError
from measure.lock import approach


def correction(offsets, averages, gain, share, reference_period):
    """Time the proportional path removes in one cycle at each phase error, from the detector sweep.

    offsets and averages are the sweep's points (s, and A out of the control
    node), gain its fitted slope in A per radian and share the model's
    small-signal share. Between the points the sweep is interpolated, so a
    detector whose gain falls off away from zero removes less.
    """
    offsets = np.asarray(offsets, dtype=float)
    averages = np.asarray(averages, dtype=float)
    if offsets.ndim != 1 or offsets.shape != averages.shape or len(offsets) < 3:
        raise MeasureError("the detector sweep needs at least three offsets with one average each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(averages))):
        raise MeasureError("a detector sweep point is not a number")
    order = np.argsort(offsets)
    offsets, averages = offsets[order], averages[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two detector sweep points share an offset")
    if not (gain > 0 and 0 < share < 1 and reference_period > 0):
        raise MeasureError(f"gain {gain!r}, share {share!r} and period {reference_period!r} are out of range")
    scale = share * reference_period / (2 * math.pi * gain)

    def removed(error):
        if not offsets[0] <= error <= offsets[-1]:
            raise MeasureError(f"phase error {error * 1e12:.1f} ps lies outside the detector sweep's "
                               f"{offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps")
        return scale * float(np.interp(error, offsets, averages))

    return removed


def predicted_offsets(first, drift, removed, count):
    """Offsets of the per-cycle map from first.

    Each cycle the frequency offset moves the feedback edge later by drift,
    and the proportional path takes back removed(error).
    """
    if count < 2:
        raise MeasureError(f"{count} offsets asked for, at least 2 are needed")
    if not (math.isfinite(first) and math.isfinite(drift)):
        raise MeasureError("the starting offset and the drift must be numbers")
    values = [float(first)]
    for _ in range(count - 1):
        values.append(values[-1] + drift - removed(values[-1]))
    return np.asarray(values)


def model_share(first, drift, removed, count):
    """Share removed per cycle by the model from a transistor run's state, fitted as the run is."""
    fit = approach(predicted_offsets(first, drift, removed, count))
    return 1 - fit["ratio"], fit


def error_pct(model, transistor):
    """Model's share against the transistor run's, in percent of the transistor run's."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0:
        raise MeasureError(f"shares {model!r} and {transistor!r} can't be compared")
    return 100 * abs(model - transistor) / transistor
