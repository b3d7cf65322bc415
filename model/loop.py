# ---------------------------------------------------------------------------
# loop.py: per-reference-cycle loop transfer and bang-bang gain
# ---------------------------------------------------------------------------
import math

import numpy as np

F_REF          = 50e6
ALPHA_LOCKED   = 1 / 7
GAIN_LOCKED    = 1 / 512
SIGMA_FLOOR    = 2e-12
UPDATE_DELAY   = 0.5


class ModelError(ValueError):
    """A model input that is missing, out of range or not a number."""


def _positive(name, value):
    if value is None or not np.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# ---------------------------------------------------------------- proportional path
def proportional_share(slope, alpha, gain_ratio=1.0):
    """Share of the phase error the pump removes in one reference cycle.

    The net pulse is 2 dt wide and raises the control current by alpha of
    itself, so the ring gains s alpha 2 dt of time over it.
    """
    share = 2 * _positive("slope", slope) * _positive("alpha", alpha) * \
        _positive("gain_ratio", gain_ratio)
    if share >= 1:
        raise ModelError(f"proportional share {share:.3f} is not below 1, the map overshoots")
    return share


def bang_bang_gain(sigma):
    """Describing-function gain of a sign decision on Gaussian error, per second."""
    return math.sqrt(2 / math.pi) / max(_positive("sigma", sigma), SIGMA_FLOOR)


# ---------------------------------------------------------------- transfers
def _z(frequency, f_ref):
    return np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)


def integral_per_cycle(lsb_fraction, step_lsb, sigma, f_ref=F_REF):
    """Output time gained per reference cycle per second of error, from one decision.

    lsb_fraction is d ln f / d code, the fractional frequency of one LSB.
    """
    return _positive("lsb_fraction", lsb_fraction) * _positive("step_lsb", step_lsb) * \
        bang_bang_gain(sigma) / f_ref


def open_loop(frequency, share, integral=0.0, f_ref=F_REF, delay=UPDATE_DELAY):
    """Per-cycle open-loop gain G(z) from the error to the output phase.

    The proportional share acts within the cycle of the error. The decision's
    DAC step lands delay of a cycle later, so that cycle gains only the rest.
    """
    z = _z(frequency, f_ref)
    integral_path = integral * ((1 - delay) + 1 / (z - 1))
    return (share + integral_path) / (z - 1)


def closed_loop(frequency, share, integral=0.0, f_ref=F_REF):
    """Reference-to-output phase transfer H = G / (1 + G)."""
    gain = open_loop(frequency, share, integral, f_ref)
    return gain / (1 + gain)


def error_transfer(frequency, share, integral=0.0, f_ref=F_REF):
    """Oscillator-to-output phase transfer 1 - H."""
    return 1 - closed_loop(frequency, share, integral, f_ref)


def dither_transfer(frequency, share, integral, integral_unit, f_ref=F_REF):
    """Output time per unit of decision noise, through the accumulator."""
    z = _z(frequency, f_ref)
    path = integral_unit * ((1 - UPDATE_DELAY) + 1 / (z - 1)) / (z - 1)
    return path / (1 + open_loop(frequency, share, integral, f_ref))


# ---------------------------------------------------------------- figures
def grid(f_ref=F_REF, points=4000):
    return np.logspace(3, math.log10(f_ref / 2), points)


def bandwidth(share, integral=0.0, f_ref=F_REF):
    """-3 dB frequency of |H|, found on a log grid and refined by bisection."""
    frequency = grid(f_ref)
    magnitude = np.abs(closed_loop(frequency, share, integral, f_ref))
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ModelError("the closed loop does not fall 3 dB below the reference's Nyquist rate")
    index = below[0]
    if index == 0:
        raise ModelError("the closed loop is already 3 dB down at the grid's lowest frequency")
    low, high = frequency[index - 1], frequency[index]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(closed_loop(middle, share, integral, f_ref)) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def peaking_db(share, integral=0.0, f_ref=F_REF):
    """Largest |H| in dB, zero for a loop that never rises above unity."""
    frequency = grid(f_ref)
    magnitude = np.abs(closed_loop(frequency, share, integral, f_ref))
    return max(0.0, 20 * math.log10(float(magnitude.max())))


def step_response(cycles, share, integral=0.0):
    """Error left after each reference cycle of a unit phase step, per-cycle map."""
    error = np.empty(cycles + 1)
    error[0] = 1.0
    accumulated = 0.0
    for n in range(cycles):
        gained = share * error[n] + accumulated + (1 - UPDATE_DELAY) * integral * error[n]
        accumulated += integral * error[n]
        error[n + 1] = error[n] - gained
    return error
