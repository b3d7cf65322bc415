# ---------------------------------------------------------------------------
# dac_lines.py: each DAC line's step response at the control node
# ---------------------------------------------------------------------------
import numpy as np

from measure import MeasureError

# dac_step.sp's changes in order: (name, code after, sub cells on after).
# A jump only moves the code to the next carry and is not read.
SCHEDULE = (
    ("sub cells rise", 127, 8), ("sub cells fall", 127, 0),
    ("code0 falls", 126, 0), ("code0 rises", 127, 0),
    ("code1 falls", 125, 0), ("code1 rises", 127, 0),
    ("code2 falls", 123, 0), ("code2 rises", 127, 0),
    ("code3 falls", 119, 0), ("code3 rises", 127, 0),
    ("code4 falls", 111, 0), ("code4 rises", 127, 0),
    ("carry 127 to 128", 128, 0), ("carry 128 to 127", 127, 0),
    ("jump to 63", 63, 0),
    ("carry 63 to 64", 64, 0), ("carry 64 to 63", 63, 0),
    ("jump to 31", 31, 0),
    ("carry 31 to 32", 32, 0), ("carry 32 to 31", 31, 0),
)
START_CODE = 127
BINARY     = 5
LINES      = ("sub",) + tuple(f"code{k}" for k in range(8))
FINAL      = 5e-9
GRID       = 0.5e-9


def change_times(start, hold, lead):
    """Time of every change in SCHEDULE."""
    times, now = [], start
    for name, _, _ in SCHEDULE:
        times.append(now)
        now += lead if name.startswith("jump") else hold
    return times


def _mean(time, value, first, last, what):
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{what}: fewer than two points from {first * 1e9:.2f} to {last * 1e9:.2f} ns")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def responses(time, current, start, hold, lead):
    """Current change after each read change, on a grid from the change to the end of its hold.

    Returns the grid and, by the change's name, the change in current (A)
    from its value just before the change.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise MeasureError("time and current must be equal one-dimensional arrays")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise MeasureError("the current is not finite or the time does not rise")
    if not 0 < FINAL < hold or lead < hold:
        raise MeasureError(f"hold {hold} and lead {lead} do not leave {FINAL} s to read the final value")
    grid = np.arange(0.0, hold + GRID / 2, GRID)
    found = {}
    for (name, _, _), at in zip(SCHEDULE, change_times(start, hold, lead)):
        if name.startswith("jump"):
            continue
        if at - FINAL < time[0] or at + hold > time[-1] + 1e-15:
            raise MeasureError(f"{name}: the run does not cover {at * 1e9:.1f} to {(at + hold) * 1e9:.1f} ns")
        before = _mean(time, current, at - FINAL, at, name)
        found[name] = np.interp(at + grid, time, current) - before
    return grid, found


def line_responses(found):
    """Each line's change in current after it rises and after it falls, alone.

    The binary lines and the sub-LSB cells are read straight from their own
    steps. A unary line only ever changes at a carry, together with every
    line below it, so its own part is the carry's response less those of the
    lines that moved the other way.
    """
    lines = {"sub": {"rise": found["sub cells rise"], "fall": found["sub cells fall"]}}
    for k in range(BINARY):
        lines[f"code{k}"] = {"rise": found[f"code{k} rises"], "fall": found[f"code{k} falls"]}
    for line, low, high in (("code5", 31, 32), ("code6", 63, 64), ("code7", 127, 128)):
        below = [f"code{k}" for k in range(int(line[4:]))]
        lines[line] = {
            "rise": found[f"carry {low} to {high}"] - sum(lines[b]["fall"] for b in below),
            "fall": found[f"carry {high} to {low}"] - sum(lines[b]["rise"] for b in below),
        }
    return lines


def normalized(grid, lines, lsb):
    """Each line's response as a share of its final move, with its move in LSB.

    A response whose final move has the wrong sign, or is under a tenth of
    the line's weight, is refused.
    """
    if not lsb > 0:
        raise MeasureError(f"LSB {lsb} is not positive")
    tail = grid >= grid[-1] - FINAL
    table = {}
    for line, steps in lines.items():
        weight = 1.0 if line == "sub" else float(2 ** int(line[4:]))
        table[line] = {}
        for direction, step in steps.items():
            move = float(np.mean(step[tail])) / lsb
            sign = 1 if direction == "rise" else -1
            if not sign * move > 0.1 * weight:
                raise MeasureError(f"{line} {direction}: a move of {move:+.3f} LSB against a weight of "
                                   f"{sign * weight:+g}")
            share = step / (move * lsb)
            table[line][direction] = {"move_lsb": move, "share": share,
                                      "t63_s": first_crossing(grid, share, 1 - np.exp(-1)),
                                      "t10_s": first_crossing(grid, share, 0.1)}
    return table


def first_crossing(grid, share, level):
    """First time the share reaches level, by linear interpolation."""
    above = np.nonzero(share >= level)[0]
    if len(above) == 0:
        raise MeasureError(f"the response never reaches {level:.3f} of its move")
    k = above[0]
    if k == 0:
        return float(grid[0])
    return float(np.interp(level, [share[k - 1], share[k]], [grid[k - 1], grid[k]]))


def measure(time, current, start, hold, lead):
    """Grid, per-line tables and the LSB (A) from one dac_step.sp run.

    The LSB is the mean of code0's two moves, and the current is the one the
    ring copies, so a rise of a line raises it.
    """
    grid, found = responses(time, current, start, hold, lead)
    tail = grid >= grid[-1] - FINAL
    lsb = (np.mean(found["code0 rises"][tail]) - np.mean(found["code0 falls"][tail])) / 2
    return grid, normalized(grid, line_responses(found), lsb), float(lsb)
