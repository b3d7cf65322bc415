# ---------------------------------------------------------------------------
# power.py: average supply power over a window
# ---------------------------------------------------------------------------
import numpy as np

from measure import MeasureError


def average_power_mw(time, supply_current, vdd, t_start, t_stop, sign=-1):
    """Trapezoidal time average of vdd * sign * i over [t_start, t_stop], in mW.

    ngspice reports a voltage source's current flowing into its positive
    node, so a supply that delivers power reads negative and the default
    sign=-1 turns it into the current drawn. A negative average means the
    sign does not suit the source and raises instead of being folded by abs.
    """
    if sign not in (1, -1):
        raise MeasureError(f"sign {sign!r} must be 1 or -1")
    time = np.asarray(time, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise MeasureError(f"time and current differ in shape ({time.shape} and {current.shape})")
    if len(time) < 2:
        raise MeasureError(f"{len(time)} points, at least 2 are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("non-finite time or current")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd!r} must be positive")
    if not t_stop > t_start:
        raise MeasureError(f"window [{t_start!r}, {t_stop!r}] is empty")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"window [{t_start:.6e}, {t_stop:.6e}] s leaves the run "
                           f"[{time[0]:.6e}, {time[-1]:.6e}] s")

    # window edges interpolated
    inner = (time > t_start) & (time < t_stop)
    t = np.concatenate(([t_start], time[inner], [t_stop]))
    i = np.concatenate(([np.interp(t_start, time, current)], current[inner],
                        [np.interp(t_stop, time, current)]))
    power = vdd * sign * i
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(t))
    average = energy / (t_stop - t_start)
    if average < 0:
        raise MeasureError(f"average power {average * 1e3:.4f} mW is negative, so sign={sign} "
                           f"does not match the supply current's direction")
    return float(average * 1e3)
