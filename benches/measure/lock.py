# ---------------------------------------------------------------------------
# lock.py: reference-to-feedback offset and lock criteria
# ---------------------------------------------------------------------------
import numpy as np

from measure import MeasureError
from measure.edges import _edge_array, mean_frequency

FREQUENCY_LIMIT_PPM = 100.0
OFFSET_SPAN_LIMIT_PS = 40.0


def cycle_offsets(ref_edges, div_edges):
    """Per reference edge, the nearest div_main edge time minus the reference edge time."""
    ref = _edge_array(ref_edges, 1)
    div = _edge_array(div_edges, 1)
    after = np.clip(np.searchsorted(div, ref), 0, len(div) - 1)
    before = np.clip(after - 1, 0, len(div) - 1)
    late = div[after] - ref
    early = div[before] - ref
    return np.where(np.abs(early) <= np.abs(late), early, late)


def assess_lock(ref_edges, div_edges, spine_edges, window_flags, f_ref, n_div, t_start, t_stop):
    """Lock over [t_start, t_stop] from edge times and per-cycle in_window samples.

    window_flags holds one 0 or 1 for each reference edge, in the same order.
    """
    ref = _edge_array(ref_edges, 1)
    flags = np.asarray(window_flags)
    if flags.shape != ref.shape:
        raise MeasureError(f"{flags.size} window flags for {ref.size} reference edges")
    if not np.all((flags == 0) | (flags == 1)):
        raise MeasureError("window flags must be 0 or 1")
    if not (f_ref > 0 and n_div > 0):
        raise MeasureError(f"f_ref {f_ref!r} and n_div {n_div!r} must be positive")
    if not t_stop > t_start:
        raise MeasureError(f"window [{t_start!r}, {t_stop!r}] is empty")

    inside = (ref >= t_start) & (ref <= t_stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{np.count_nonzero(inside)} reference edges in the window, at least 2 are needed")
    spine = _edge_array(spine_edges, 3)
    spine = spine[(spine >= t_start) & (spine <= t_stop)]
    if len(spine) < 3:
        raise MeasureError(f"{len(spine)} spine edges in the window, at least 3 are needed")

    offsets = cycle_offsets(ref[inside], div_edges) * 1e12
    freq_error_ppm = 1e6 * (mean_frequency(spine) / (n_div * f_ref) - 1.0)
    offset_span_ps = float(np.max(offsets) - np.min(offsets))
    window_all = bool(np.all(flags[inside] == 1))

    reasons = []
    if not window_all:
        misses = int(np.count_nonzero(flags[inside] == 0))
        reasons.append(f"in_window low in {misses} of {np.count_nonzero(inside)} cycles")
    if not abs(freq_error_ppm) < FREQUENCY_LIMIT_PPM:
        reasons.append(f"spine frequency off by {freq_error_ppm:.1f} ppm")
    if not offset_span_ps < OFFSET_SPAN_LIMIT_PS:
        reasons.append(f"reference-to-div_main offset spans {offset_span_ps:.1f} ps")

    return {
        "locked": not reasons,
        "freq_error_ppm": float(freq_error_ppm),
        "offset_mean_ps": float(np.mean(offsets)),
        "offset_span_ps": offset_span_ps,
        "window_all": window_all,
        "reasons": reasons,
    }


def settle_time(offsets, times, tolerance, final_fraction=0.25):
    """First time after which |offset - final mean| stays under tolerance.

    The final mean is taken over the last final_fraction of the samples.
    """
    offsets = np.asarray(offsets, dtype=float)
    times = np.asarray(times, dtype=float)
    if offsets.ndim != 1 or offsets.shape != times.shape:
        raise MeasureError(f"offsets and times differ in shape ({offsets.shape} and {times.shape})")
    if len(offsets) < 2:
        raise MeasureError(f"{len(offsets)} offsets, at least 2 are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(times))):
        raise MeasureError("non-finite offset or time")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must rise strictly")
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance!r} must be positive")
    if not 0 < final_fraction <= 1:
        raise MeasureError(f"final_fraction {final_fraction!r} must lie in (0, 1]")

    tail = max(1, int(round(final_fraction * len(offsets))))
    final_mean = np.mean(offsets[-tail:])
    outside = np.flatnonzero(np.abs(offsets - final_mean) >= tolerance)
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(offsets) - 1:
        raise MeasureError(f"the last offset is {offsets[-1] - final_mean:.3e} from the final mean, "
                           f"outside the tolerance {tolerance:.3e}, so the run has not settled")
    return float(times[outside[-1] + 1])


def approach(offsets, r_low=0.2, r_high=0.995, steps=1591):
    """Fit offsets[k] = lock + a r^k: the lock point, the ratio r kept per cycle, and the rms residual.

    r is searched on a grid from r_low to r_high, with lock and a fitted by least
    squares at each r. A ratio on either end of the grid means that the offsets
    do not approach a point within it, and is returned as found, for the caller
    to reject.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) < 4:
        raise MeasureError(f"{offsets.size} offsets, at least 4 are needed to fit an approach")
    if not np.all(np.isfinite(offsets)):
        raise MeasureError("non-finite offset")
    if not 0 < r_low < r_high < 1:
        raise MeasureError(f"ratio bounds {r_low!r} and {r_high!r} must satisfy 0 < low < high < 1")
    k = np.arange(len(offsets), dtype=float)
    best = None
    for ratio in np.linspace(r_low, r_high, steps):
        basis = np.vstack([np.ones_like(k), ratio ** k]).T
        coef, *_ = np.linalg.lstsq(basis, offsets, rcond=None)
        rms = float(np.sqrt(np.mean((offsets - basis @ coef) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, float(ratio), float(coef[0]), float(coef[1]))
    rms, ratio, lock_point, amplitude = best
    return {"lock": lock_point, "ratio": ratio, "amplitude": amplitude, "rms": rms}


def hunt_centre(codes):
    """Mean, span and length of the last whole hunt period in a code read once a cycle.

    The integral path moves the code by a fixed step each decision, so the
    hunt turns where the step changes sign. The last whole period runs from
    the third-last turn to the last, which are turns of the same kind, and
    its mean does not depend on where the run ends.
    """
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or len(values) < 3:
        raise MeasureError("at least three codes in one sequence are needed")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite code")
    moving = np.flatnonzero(np.diff(values) != 0)
    signs = np.sign(np.diff(values)[moving])
    turns = moving[1:][signs[1:] != signs[:-1]]
    if len(turns) < 3:
        raise MeasureError(f"{len(turns)} turns of the hunt, three are needed for a whole period")
    first, last = int(turns[-3]), int(turns[-1])
    period = values[first:last]
    return {"mean": float(np.mean(period)), "low": float(np.min(period)), "high": float(np.max(period)),
            "start": first, "cycles": last - first}
