# ---------------------------------------------------------------------------
# spur.py: reference spur from output edge times
# ---------------------------------------------------------------------------
import math

import numpy as np

from measure import MeasureError
from measure.edges import _edge_array


def reference_spur_dbc(edge_times, f_ref, f_out):
    """Reference spur in dBc from the spine's rising edge times.

    The timing error against a fitted straight line is projected on f_ref over
    a whole number of reference periods, with the edge times as sample
    instants. Its peak a gives beta = 2 pi f_out a and the narrowband FM
    sideband 20 log10(beta / 2).
    """
    edges = _edge_array(edge_times, 3)
    if not (f_ref > 0 and f_out > 0):
        raise MeasureError(f"f_ref {f_ref!r} and f_out {f_out!r} must be positive")
    edge_period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if edge_period * f_ref > 0.5:
        raise MeasureError(f"edges every {edge_period:.3e} s cannot resolve {f_ref:.3e} Hz")

    # whole reference periods
    periods = math.floor((edges[-1] - edges[0] + edge_period) * f_ref + 1e-6)
    if periods < 2:
        raise MeasureError(f"edges span {periods} reference periods, at least 2 are needed")
    stop = edges[0] + periods / f_ref - 0.5 * edge_period
    edges = edges[edges < stop]

    index = np.arange(len(edges), dtype=float)
    slope, intercept = np.polyfit(index, edges, 1)
    error = edges - (intercept + slope * index)

    phasor = 2.0 / len(edges) * np.sum(error * np.exp(-2j * np.pi * f_ref * edges))
    beta = 2.0 * np.pi * f_out * abs(phasor)
    if beta == 0.0:
        return float("-inf")
    return float(20.0 * np.log10(beta / 2.0))


def larger_spur(figures):
    """The larger (worse) of named spur figures in dBc, as (name, value)."""
    figures = dict(figures)
    if not figures:
        raise MeasureError("no spur figures to choose from")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or math.isnan(value) or value == math.inf:
            raise MeasureError(f"spur figure {name!r} is {value!r}, not a level in dBc")
    name = max(figures, key=lambda key: figures[key])
    return name, float(figures[name])
