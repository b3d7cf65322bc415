# ---------------------------------------------------------------------------
# noise.py: ring sensitivity, noise sources and integrated jitter
# ---------------------------------------------------------------------------
import math

import numpy as np

from model import loop
from model.loop import ModelError

F_LOW  = 10e3
F_HIGH = 25e6


# ---------------------------------------------------------------- impulse sensitivity
def rising_crossings(time, value, level=0.0):
    """Interpolated times where value rises through level."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise ModelError("a waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ModelError("a waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ModelError("a waveform's time does not increase")
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_sensitivity(reference_edges, kicked_edges, kick_times, charge):
    """Edge shift per coulomb for each kick, and the kick's phase in the cycle.

    reference_edges are the unkicked run's rising edges of the node that was
    kicked, kicked_edges the same edges with the kicks. A kick's shift is the
    change of the edges' lag from just before it to just before the next one,
    so every kick must have at least one edge after it before the next. A
    positive shift is a late edge. The phase is the kick's place after the
    last unkicked edge, in periods.
    """
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kicks = np.sort(np.asarray(kick_times, dtype=float))
    if charge == 0 or not np.isfinite(charge):
        raise ModelError("the kick charge must be a nonzero number")
    if len(reference) < 3 or len(kicked) < 3 or len(kicks) < 1:
        raise ModelError("too few edges or kicks for a sensitivity")
    count = min(len(reference), len(kicked))
    reference, kicked = reference[:count], kicked[:count]
    period = float(np.median(np.diff(reference)))
    if np.any(np.abs(kicked - reference) > period / 4):
        raise ModelError("the kicked run lost or gained an edge against the reference run")
    lag = kicked - reference

    phases, shifts = [], []
    bounds = list(kicks[1:]) + [reference[-1]]
    for kick, end in zip(kicks, bounds):
        before = np.nonzero(reference <= kick)[0]
        between = np.nonzero((reference > kick) & (reference <= end))[0]
        if len(before) == 0:
            raise ModelError(f"no edge before the kick at {kick:.4e} s")
        if len(between) == 0:
            raise ModelError(f"no edge between the kick at {kick:.4e} s and the next")
        shifts.append((lag[between[-1]] - lag[before[-1]]) / charge)
        phases.append(((kick - reference[before[-1]]) / period) % 1.0)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(shifts)[order], period


def periodic_interpolate(phases, values, at):
    """Linear interpolation of a function of phase with period one."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped_phase = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    wrapped_value = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.asarray(at, dtype=float) % 1.0, wrapped_phase, wrapped_value)


# ---------------------------------------------------------------- ring noise
def ring_rates(isf_phases, isf, bias_phases, white, flicker, nodes):
    """Rate of timing error of the free ring, white and flicker parts.

    white[j] (A^2/Hz) and flicker[j] (A^2, the numerator of K/f) are the
    noise current at one ring node at bias point j. Each of the nodes has the
    same sensitivity and noise, shifted in phase, and their noise is taken
    as uncorrelated. Returns (a, b), so that the one-sided spectrum of
    dx/dt is a + b/f.
    """
    h = periodic_interpolate(isf_phases, isf, bias_phases)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if np.any(white < 0) or np.any(flicker < 0) or not np.all(np.isfinite(white + flicker)):
        raise ModelError("a noise density is negative or not a number")
    a = nodes * float(np.mean(h ** 2 * white))
    b = nodes * float(np.mean(h * np.sqrt(flicker))) ** 2
    return a, b


def timing_spectrum(frequency, rates):
    """One-sided spectrum of the free ring's timing error, s^2/Hz.

    rates is either (a, b) of a + b/f or the rate spectrum itself on the
    frequency grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    if isinstance(rates, tuple):
        a, b = rates
        rates = a + b / frequency
    return np.asarray(rates, dtype=float) / (2 * np.pi * frequency) ** 2


# ---------------------------------------------------------------- simulated spectra
def _spectrum_arrays(simulated_frequency, simulated_density):
    f = np.asarray(simulated_frequency, dtype=float)
    s = np.asarray(simulated_density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise ModelError("a simulated spectrum needs matching frequency and density arrays of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(f <= 0) or np.any(s <= 0):
        raise ModelError("a simulated spectrum holds a value that is not a positive number")
    if np.any(np.diff(f) <= 0):
        raise ModelError("a simulated spectrum's frequency does not increase")
    return f, s


def on_grid(frequency, simulated_frequency, simulated_density, white, flicker):
    """A simulated density at the model's frequencies.

    Inside the simulated band the density is interpolated between its own
    points, linearly in log density against log frequency, so a peak that a
    white and flicker fit would miss is kept. Outside that band the fit
    white + flicker/f stands in.
    """
    f, s = _spectrum_arrays(simulated_frequency, simulated_density)
    if not (np.isfinite(white) and np.isfinite(flicker)) or white < 0 or flicker < 0:
        raise ModelError("a white or flicker level is negative or not a number")
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= f[0]) & (frequency <= f[-1])
    result = white + flicker / frequency
    result[inside] = np.exp(np.interp(np.log(frequency[inside]), np.log(f), np.log(s)))
    return result


def source_density(frequency, source):
    """A source's density on the grid, from its simulated spectrum and fit."""
    try:
        return on_grid(frequency, source["frequency"], source["density"], source["white"], source["flicker"])
    except (KeyError, TypeError):
        raise ModelError("a noise source needs its simulated frequency, density, white and flicker") from None


def ring_rate_spectrum(frequency, isf_phases, isf, bias_phases, sources, nodes):
    """Rate of timing error of the free ring, from each bias point's spectrum.

    sources[j] is the noise current at one ring node at bias point j, as
    given to source_density. Its white part, cyclostationary, counts through
    the ISF's rms; the rest, slow against the cycle, through the ISF's mean
    weighted by each bias point's level. Nodes are taken as uncorrelated.
    """
    h = periodic_interpolate(isf_phases, isf, bias_phases)
    if len(sources) != len(h):
        raise ModelError("the ring needs one noise spectrum for each bias point")
    white = np.array([float(source["white"]) for source in sources])
    slow = np.array([np.maximum(source_density(frequency, source) - source["white"], 0.0) for source in sources])
    a = nodes * float(np.mean(h ** 2 * white))
    b = nodes * np.mean(h[:, None] * np.sqrt(slow), axis=0) ** 2
    return a + b


def log_sensitivity(levels, frequencies):
    """d ln f / d x from ring frequencies read at two or more levels of x."""
    x = np.asarray(levels, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if x.ndim != 1 or x.shape != f.shape or len(x) < 2:
        raise ModelError("a sensitivity needs matching levels and frequencies, two or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(f))) or np.any(f <= 0):
        raise ModelError("a sensitivity reading is not a positive finite frequency")
    if np.ptp(x) <= 0:
        raise ModelError("a sensitivity needs two different levels")
    return float(np.polyfit(x, np.log(f), 1)[0])


def white_flicker_fit(frequency, density, low=1e3, high=3e8):
    """White level W and flicker numerator K of density = W + K/f.

    The fit is least squares in relative error between low and high.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) != len(density) or len(frequency) < 3:
        raise ModelError("a noise spectrum needs matching frequency and density arrays")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ModelError("a noise spectrum holds a value that is not a positive number")
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 3:
        raise ModelError("fewer than three spectrum points inside the fit band")
    f, s = frequency[keep], density[keep]
    basis = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(s), rcond=None)
    if white < 0 or flicker < 0:
        white, flicker = max(white, 0.0), max(flicker, 0.0)
    return float(white), float(flicker)


# ---------------------------------------------------------------- jitter
def integrate(frequency, spectrum, low=F_LOW, high=F_HIGH):
    """rms of a one-sided spectrum between low and high, trapezoids on log spacing."""
    frequency = np.asarray(frequency, dtype=float)
    keep = (frequency >= low) & (frequency <= high)
    if keep.sum() < 2:
        raise ModelError("too few points inside the integration band")
    return math.sqrt(float(np.trapezoid(np.asarray(spectrum)[keep], frequency[keep])))


def sigma_delta_spectrum(frequency, lsb_fraction, f_ref=loop.F_REF, cell=1 / 8):
    """Timing spectrum from the first-order modulator on the 1/8 LSB cell.

    The cell's error is taken as white and uniform, shaped once by the
    modulator and integrated by the ring, before the loop's error transfer.
    """
    z = np.exp(2j * np.pi * np.asarray(frequency) / f_ref)
    error = cell ** 2 / 12 * 2 / f_ref
    shaped = np.abs(1 - 1 / z) ** 2 * error
    return shaped * (lsb_fraction / f_ref) ** 2 / np.abs(z - 1) ** 2


def decision_spectrum(frequency, share, integral, integral_unit, f_ref=loop.F_REF):
    """Timing spectrum from the bang-bang decisions' residual noise.

    A sign decision on Gaussian error is K e plus an uncorrelated residual of
    power 1 - 2/pi, taken as white at the reference rate.
    """
    residual = (1 - 2 / math.pi) * 2 / f_ref
    transfer = loop.dither_transfer(frequency, share, integral, integral_unit, f_ref)
    return np.abs(transfer) ** 2 * residual


def tracking_sigma(frequency, free_spectrum, share, integral, f_ref=loop.F_REF):
    """rms phase error between reference and feedback, up to the reference's Nyquist rate."""
    shaped = np.abs(loop.error_transfer(frequency, share, integral, f_ref)) ** 2 * free_spectrum
    return integrate(frequency, shaped, frequency[0], f_ref / 2)
