# ---------------------------------------------------------------------------
# detector_check.py: detector, pump and sampler sweep over reference offset
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError, edges, wave  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ["dffr", "detector", "pump", "sampler"]

# ---------------------------------------------------------------- run plan
T_REF       = 20e-9
FIRST       = 15e-9
EDGE        = 60e-12
I_CTL       = 800e-6
SINK        = I_CTL
C_CTL       = "w=154.8u l=154.8u"
T_STEP      = 20e-12
PULSE_GUARD = 0.5e-9
QUIET       = 3e-9
STATE_HOLD  = 60e-9
STATE_READ  = 10e-9
FINE_SPAN   = 10e-12
FINE_STEP   = 2e-12
COARSE_OUT  = [9.4e-9, 5e-9, 2e-9]
COARSE_EDGE = 0.15e-9
COARSE_IN   = [0.0, 0.4, 0.8]
FLOP_GUARD  = 0.3e-9
GAIN_SPAN   = 0.6
SAVED = ["e1", "e2", "late", "in_window", "div_lead", "div_lag", "ref_t", "ref_c",
         "i(vpump)", "i(vdut)", "ictl", "xsampler.capa", "xsampler.capb"]
NAMES = ["e1", "e2", "late", "in_window", "div_lead", "div_lag", "ref_t", "ref_c",
         "ipump", "idut", "ictl", "capa", "capb"]


class RunError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurements
def _crossing_pairs(time, value, level, start, stop):
    rises = edges.crossings(time, value, level, "rise")
    falls = edges.crossings(time, value, level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    falls = falls[(falls >= start) & (falls < stop)]
    return rises, falls


def pulse_widths(time, value, level, bounds):
    """Total high time of value above level inside each [start, stop) interval.

    A level already high at an interval's start, or still high at its stop,
    is an error, because the pulse would then be cut by the interval.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    widths = []
    for start, stop in bounds:
        if not stop > start:
            raise MeasureError(f"interval {start:g} to {stop:g} is empty")
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasureError(f"no samples between {start:g} and {stop:g}")
        if np.interp(start, time, value) >= level or np.interp(stop, time, value) >= level:
            raise MeasureError(f"signal is high at an edge of {start:g} to {stop:g}")
        rises, falls = _crossing_pairs(time, value, level, start, stop)
        if len(rises) != len(falls) or np.any(falls - rises <= 0):
            raise MeasureError(f"unpaired edges between {start:g} and {stop:g}")
        widths.append(float(np.sum(falls - rises)))
    return np.array(widths)


def net_charge(time, current, bounds, quiet):
    """Charge of current above its quiet level inside each interval, the
    quiet level being the mean over the span quiet just before the interval."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or len(time) < 2:
        raise MeasureError("time and current differ in shape or are too short")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time goes backwards")
    if not quiet > 0:
        raise MeasureError(f"quiet span {quiet:g} is not positive")
    charges = []
    for start, stop in bounds:
        if not stop > start:
            raise MeasureError(f"interval {start:g} to {stop:g} is empty")
        if start - quiet < time[0] or stop > time[-1]:
            raise MeasureError(f"interval {start - quiet:g} to {stop:g} runs off the record")
        grid = np.linspace(start - quiet, start, 201)
        base = float(np.mean(np.interp(grid, time, current)))
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.interp(t, time, current) - base
        charges.append(float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))))
    return np.array(charges)


def levels_at(time, value, times, vdd):
    """Logic levels (0 or 1) of value at the given times; a level between
    0.2 and 0.8 of vdd is an error."""
    sampled = np.interp(np.asarray(times, dtype=float), np.asarray(time, dtype=float),
                        np.asarray(value, dtype=float))
    bad = (sampled > 0.2 * vdd) & (sampled < 0.8 * vdd)
    if np.any(bad):
        raise MeasureError(f"undecided logic level {sampled[bad][0]:.3f} V")
    return (sampled >= 0.5 * vdd).astype(int)


def flip_point(offsets, decisions):
    """Offset where the decision goes from 1 (reference early, negative
    offset) to 0, taken midway between the last 1 and the first 0.

    Offsets must be sorted and the decisions monotonic with exactly one flip.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions)
    if offsets.shape != decisions.shape or len(offsets) < 2:
        raise MeasureError("offsets and decisions differ in shape or are too short")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must rise strictly")
    if not set(np.unique(decisions)) <= {0, 1}:
        raise MeasureError("decisions must be 0 or 1")
    steps = np.diff(decisions.astype(int))
    if np.count_nonzero(steps) != 1 or steps[steps != 0][0] != -1:
        raise MeasureError(f"decisions {decisions.tolist()} do not flip once from 1 to 0")
    k = int(np.flatnonzero(steps)[0])
    return 0.5 * (offsets[k] + offsets[k + 1])


def charge_gain(offsets, charges, span):
    """Least-squares slope of charge against offset for |offset| <= span."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape:
        raise MeasureError("offsets and charges differ in shape")
    pick = np.abs(offsets) <= span
    if np.count_nonzero(pick) < 3:
        raise MeasureError(f"fewer than 3 offsets within {span:g}")
    return float(np.polyfit(offsets[pick], charges[pick], 1)[0])


# ---------------------------------------------------------------- stimulus
def pwl(points):
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def square(rises, high, vdd, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    points.append((stop, 0.0))
    return pwl(points)


def reference_levels(centres, offsets, t_vco):
    """Rise and fall times of ref_t as the reference flop gives them: set at
    the reference edge, held clear while div_half is high."""
    rises, falls = [], []
    for centre, offset in zip(centres, offsets):
        rises.append(centre + max(offset, -t_vco))
        falls.append(centre + T_REF / 2)
    return rises, falls


def stimulus(f_vco, offsets, vdd):
    t_vco = 1 / f_vco
    centres = FIRST + T_REF * np.arange(len(offsets))
    stop = centres[-1] + T_REF / 2 + 2e-9
    lead = square(centres - t_vco / 5, T_REF / 2, vdd, stop)
    lag = square(centres + t_vco / 5, T_REF / 2, vdd, stop)
    rises, falls = reference_levels(centres, offsets, t_vco)
    true_points, comp_points = [(0.0, 0.0)], [(0.0, vdd)]
    for rise, fall in zip(rises, falls):
        true_points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        comp_points += [(rise, vdd), (rise + EDGE, 0.0), (fall, 0.0), (fall + EDGE, vdd)]
    true_points.append((stop, 0.0))
    comp_points.append((stop, vdd))
    return centres, stop, {"lead": lead, "lag": lag, "ref_t": pwl(true_points),
                           "ref_c": pwl(comp_points)}


def states_stimulus(vdd):
    """Static e1, e2 and acq states, each held STATE_HOLD."""
    order = [(0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1), (1, 0, 1), (0, 1, 1)]
    waves = {"e1": [], "e2": [], "acq": []}
    for k, state in enumerate(order):
        start = k * STATE_HOLD
        for name, level in zip(("e1", "e2", "acq"), state):
            waves[name] += [(start + EDGE, level * vdd), (start + STATE_HOLD, level * vdd)]
    return order, len(order) * STATE_HOLD, {name: pwl([(0.0, 0.0)] + points)
                                           for name, points in waves.items()}


# ---------------------------------------------------------------- decks
def ctl_node(lines):
    lines += [
        "* control node as the oscillator presents it, with a bench sink",
        "XPload ictl ictl vdd vdd sg13_lv_pmos w=128u l=0.26u ng=28",
        "XCctl  ictl vss cap_cmim " + C_CTL,
        f"Isink  vdd nsink {SINK:g}",
        "XMsr   nsink nsink vss vss sg13_lv_nmos w=4u l=1u m=8",
        "XMsk   ictl  nsink vss vss sg13_lv_nmos w=4u l=1u m=8",
        "XWictl ictl vss cparasitic c=25f",
    ]


def deck_header(header, title):
    lines = [f"* {title}",
             "* ---------------------------------------------------------------------------",
             "* generated by detector_check.py",
             "* ---------------------------------------------------------------------------",
             f".include {header}",
             f".include {STDCELLS}"]
    lines += [f".include {ROOT / 'ip' / (block + '.sp')}" for block in BLOCKS]
    lines += ["vdd  vdd 0 {vdd}", "vss  vss 0 0",
              "vdut vdd vddut 0",
              ".options method=trap"]
    return lines


def sweep_deck(header, f_vco, offsets, vdd, data_file):
    centres, stop, waves = stimulus(f_vco, offsets, vdd)
    lines = deck_header(header, "detector sweep")
    for name, node in (("lead", "div_lead"), ("lag", "div_lag"), ("ref_t", "ref_t"),
                       ("ref_c", "ref_c")):
        lines += [f"Vs_{name} s_{name} 0 PWL({waves[name]})",
                  f"Xa_{name} m_{name} s_{name} vdd vss sg13g2_inv_1",
                  f"Xb_{name} {node} m_{name} vdd vss sg13g2_inv_2"]
    lines += [
        "XWdlead div_lead vss cparasitic c=10f",
        "XWdlag  div_lag  vss cparasitic c=12f",
        "XWref_t ref_t    vss cparasitic c=8f",
        "XWref_c ref_c    vss cparasitic c=8f",
        "XWe1    e1       vss cparasitic c=10f",
        "XWe2    e2       vss cparasitic c=10f",
        "XWlate  late     vss cparasitic c=10f",
        "XWwin   in_window vss cparasitic c=10f",
        "Xdetector vddut vss ref_t ref_c div_lead div_lag e1 e2 in_window detector",
        "Xpump     vddut vss e1 e2 vss ictl_pump pump",
        "vpump   ictl_pump ictl 0",
        "Xsampler  vddut vss e1 e2 div_lag late sampler",
        "* next stages: a logic flop on late and one on in_window",
        "Xlate  q_late  qn_late  clk_logic late  vdd vdd vss sg13g2_dfrbp_1",
        "Xwin   q_win   qn_win   clk_logic in_window vdd vdd vss sg13g2_dfrbp_1",
        "vclk   clk_logic 0 0",
    ]
    ctl_node(lines)
    lines += [
        ".control",
        f"tran {T_STEP:g} {stop:g} 0 {T_STEP:g}",
        "set wr_singlescale",
        f"wrdata {data_file} " + " ".join(f"v({n})" if not n.startswith("i(") else n
                                          for n in SAVED),
        ".endc",
        ".end",
    ]
    return centres, "\n".join(lines) + "\n"


def states_deck(header, vdd, data_file, hold=None):
    order, stop, waves = states_stimulus(vdd)
    lines = deck_header(header, "pump states")
    for name in ("e1", "e2", "acq"):
        lines += [f"Vs_{name} s_{name} 0 PWL({waves[name]})",
                  f"Xa_{name} m_{name} s_{name} vdd vss sg13g2_inv_1",
                  f"Xb_{name} {name} m_{name} vdd vss sg13g2_inv_1"]
    lines += ["Xpump vddut vss e1 e2 acq ictl_pump pump",
              "vpump ictl_pump ictl 0",
              "vload vdd vload 0"]
    ctl_node(lines)
    lines = [line.replace("XPload ictl ictl vdd vdd", "XPload ictl ictl vload vdd") for line in lines]
    if hold is not None:
        lines.append(f"vhold ictl 0 {hold:.6f}")
    lines += [".control",
              f"tran 50p {stop:g}",
              "set wr_singlescale",
              f"wrdata {data_file} i(vpump) i(vload) i(vdut) v(ictl)",
              ".endc", ".end"]
    return order, "\n".join(lines) + "\n"


# ---------------------------------------------------------------- running
def run_deck(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/lib/spiceinit", folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"ngspice failed on {name}.sp, see {folder / (name + '.log')}")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() and "simulation(s) aborted" not in line.lower():
            raise RunError(f"ngspice reported '{line.strip()}' on {name}.sp")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def write_header(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "benches/lib/header.py"), corner],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(result.stderr.strip() or f"header.py failed for {corner}")
    (folder / "corner.inc").write_text(result.stdout)
    for line in result.stdout.splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    raise RunError(f"no supply in the header of {corner}")


def sweep(folder, name, f_vco, offsets, vdd):
    data = folder / f"{name}.dat"
    centres, text = sweep_deck("corner.inc", f_vco, offsets, vdd, data.name)
    cpu = run_deck(folder, name, text)
    w = wave.read_wrdata(data, NAMES)
    t_vco = 1 / f_vco
    pulses = [(c - t_vco / 5 - PULSE_GUARD, c + t_vco / 5 + 2 * PULSE_GUARD) for c in centres]
    window = [(c - t_vco, c + t_vco) for c in centres]
    half = vdd / 2
    open_edges = edges.crossings(w["time"], w["div_lead"], half, "rise")
    close_edges = edges.crossings(w["time"], w["div_lag"], half, "rise")
    if len(open_edges) != len(centres) or len(close_edges) != len(centres):
        raise MeasureError(f"{len(open_edges)} div_lead and {len(close_edges)} div_lag edges "
                           f"for {len(centres)} cycles")
    pin_centres = 0.5 * (open_edges + close_edges)
    ref_edges = edges.crossings(w["time"], w["ref_t"], half, "rise")
    if len(ref_edges) != len(centres):
        raise MeasureError(f"{len(ref_edges)} ref_t edges for {len(centres)} cycles")
    read = centres + T_REF / 2 - 2e-9
    result = {
        "offset": np.asarray(offsets, dtype=float),
        "pin_offset": ref_edges - pin_centres,
        "w1": pulse_widths(w["time"], w["e1"], half, window),
        "w2": pulse_widths(w["time"], w["e2"], half, window),
        "charge": net_charge(w["time"], -w["ipump"], pulses, QUIET),
        "late": levels_at(w["time"], w["late"], read, vdd),
        "in_window": levels_at(w["time"], w["in_window"], read, vdd),
        "power": float(np.mean(w["idut"]) * vdd),
        "ictl": float(np.mean(w["ictl"])),
        "cpu": cpu,
        "pin_skew": float(np.mean(pin_centres - centres)),
    }
    return result


def states(folder, vdd):
    """Pump pin current, load current and supply power in each static state,
    with ictl held at its free neutral level so that the copy stays fixed."""
    figures, cpu = {}, 0.0
    hold = None
    for name in ("states_free", "states_held"):
        data = folder / f"{name}.dat"
        order, text = states_deck("corner.inc", vdd, data.name, hold)
        cpu += run_deck(folder, name, text)
        w = wave.read_wrdata(data, ["ipump", "iload", "idut", "ictl"])
        for k, state in enumerate(order):
            stop = (k + 1) * STATE_HOLD
            pick = (w["time"] > stop - STATE_READ) & (w["time"] <= stop)
            if np.count_nonzero(pick) < 5:
                raise MeasureError(f"too few samples in state {state}")
            figures[state] = (float(-np.mean(w["ipump"][pick])), float(np.mean(w["iload"][pick])),
                              float(np.mean(w["idut"][pick]) * vdd), float(np.mean(w["ictl"][pick])))
        hold = figures[order[0]][3]
    return figures, cpu


# ---------------------------------------------------------------- report
def coarse_offsets(t_vco):
    """Offsets far out, just outside the window edge and at fractions of the
    half window inside it."""
    half = t_vco / 5
    points = set(COARSE_OUT) | {half + COARSE_EDGE} | {k * half for k in COARSE_IN}
    points |= {-p for p in points}
    return np.array(sorted(points))


def balance_offset(offsets, w1, w2, span):
    """Offset where e1 and e2 are equally wide, interpolated within |offset| <= span."""
    offsets = np.asarray(offsets, dtype=float)
    excess = np.asarray(w1, dtype=float) - np.asarray(w2, dtype=float)
    pick = np.abs(offsets) <= span
    if np.count_nonzero(pick) < 2:
        raise MeasureError(f"fewer than 2 offsets within {span:g}")
    x, y = offsets[pick], excess[pick]
    if np.any(np.diff(y) <= 0):
        raise MeasureError("e1 - e2 does not rise with offset inside the window")
    if not y[0] < 0 < y[-1]:
        raise MeasureError("e1 - e2 does not change sign inside the window")
    return float(np.interp(0.0, y, x))


def check_sweep(result, f_vco):
    """Sign, saturation and window checks of one coarse sweep; returns faults."""
    faults = []
    t_vco = 1 / f_vco
    offset = result["pin_offset"]
    difference = result["w2"] - result["w1"]
    outside = np.abs(offset) > t_vco / 5 + 30e-12
    if np.any(np.sign(difference[np.abs(offset) > 20e-12]) != -np.sign(offset[np.abs(offset) > 20e-12])):
        faults.append("e2 - e1 width has the wrong sign somewhere")
    if np.any(np.diff(difference) > 5e-12):
        faults.append("e2 - e1 width is not monotonic in offset")
    saturated = np.abs(difference[outside])
    if np.any(np.abs(saturated - 2 * t_vco / 5) > 0.1 * t_vco):
        faults.append("saturated width differs from 2 T_vco/5 by more than T_vco/10")
    late_expect = (offset < -20e-12).astype(int)
    far = np.abs(offset) > 20e-12
    if np.any(result["late"][far] != late_expect[far]):
        faults.append("sampler decision has the wrong sign away from zero")
    # The window flops need setup, so in_window is judged away from the edges.
    core = np.abs(offset) <= t_vco / 10
    clear = np.abs(offset) >= t_vco / 5 + FLOP_GUARD
    if np.any(result["in_window"][core] != 1) or np.any(result["in_window"][clear] != 0):
        faults.append("in_window disagrees with the window")
    if np.any(np.sign(result["charge"][far]) != -np.sign(offset[far])):
        faults.append("pump net charge has the wrong sign")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append",
                        help="corner name from the limits file, repeatable (default all three)")
    parser.add_argument("--f-vco", type=float, action="append",
                        help="ring frequency in Hz, repeatable (default 400e6 and 600e6)")
    parser.add_argument("--run", type=Path, default=Path("/tmp/detector_check"),
                        help="run folder")
    parser.add_argument("--coarse-only", action="store_true")
    args = parser.parse_args(argv)
    corners = args.corner or ["typ_1p20V_27C", "slow_1p14V_125C", "fast_1p26V_m40C"]
    frequencies = args.f_vco or [400e6, 600e6]

    failed = False
    for corner in corners:
        folder = args.run / corner
        vdd = write_header(folder, corner)
        figures, cpu = states(folder, vdd)
        neutral, down, up = figures[(0, 0, 0)], figures[(1, 0, 0)], figures[(0, 1, 0)]
        neutral_acq, down_acq, up_acq = figures[(0, 0, 1)], figures[(1, 0, 1)], figures[(0, 1, 1)]
        ich_up, ich_down = up[0] - neutral[0], neutral[0] - down[0]
        ideal = neutral[1] / 8
        print(f"{corner} pump at ictl {neutral[3]:.3f} V: I_ctl {neutral[1] * 1e6:.2f} uA, "
              f"I_ctl/8 {ideal * 1e6:.3f} uA, up {ich_up * 1e6:.3f} uA, "
              f"down {ich_down * 1e6:.3f} uA, "
              f"up/down mismatch {(ich_up - ich_down) / ideal * 100:+.2f} %, "
              f"net standing sink {neutral[0] * 1e6:+.2f} uA")
        print(f"{corner} pump with acq: up {(up_acq[0] - neutral_acq[0]) * 1e6:.3f} uA, "
              f"down {(neutral_acq[0] - down_acq[0]) * 1e6:.3f} uA, "
              f"standing step on acq {(neutral_acq[0] - neutral[0]) * 1e9:+.1f} nA, "
              f"pump supply {neutral[2] * 1e6:.1f} uW ({cpu:.1f} s)")
        ich = 0.5 * (ich_up + ich_down)

        for f_vco in frequencies:
            tag = f"{corner} {f_vco / 1e6:.0f} MHz"
            coarse = sweep(folder, f"coarse_{f_vco / 1e6:.0f}", f_vco,
                           coarse_offsets(1 / f_vco), vdd)
            faults = check_sweep(coarse, f_vco)
            span = GAIN_SPAN / f_vco / 5
            gain = -charge_gain(coarse["pin_offset"], coarse["charge"], span)
            print(f"{tag}: gain {gain / ich:.3f} x Ich per unit offset (ideal 2), "
                  f"window centre skew at pins {coarse['pin_skew'] * 1e12:+.1f} ps, "
                  f"detector, pump and sampler supply {coarse['power'] * 1e6:.0f} uW, "
                  f"ictl {coarse['ictl']:.3f} V ({coarse['cpu']:.0f} s)")
            for k in range(len(coarse["offset"])):
                print(f"  offset {coarse['pin_offset'][k] * 1e12:+8.1f} ps  "
                      f"e1 {coarse['w1'][k] * 1e12:7.1f} ps  e2 {coarse['w2'][k] * 1e12:7.1f} ps  "
                      f"charge {coarse['charge'][k] * 1e15:+7.2f} fC  "
                      f"late {coarse['late'][k]}  in_window {coarse['in_window'][k]}")
            for fault in faults:
                print(f"{tag}: FAIL {fault}")
                failed = True
            if args.coarse_only:
                continue

            # Fine sweep about the width balance
            centre = balance_offset(coarse["offset"], coarse["w1"], coarse["w2"], span)
            # One more sweep beside the first if the flip lies outside it
            for attempt in range(2):
                fine = centre + np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)
                result = sweep(folder, f"fine_{f_vco / 1e6:.0f}", f_vco, fine, vdd)
                if np.all(result["late"] == 1):
                    centre += 2 * FINE_SPAN
                elif np.all(result["late"] == 0):
                    centre -= 2 * FINE_SPAN
                else:
                    break
            try:
                flip = flip_point(result["pin_offset"], result["late"])
            except MeasureError as error:
                print(f"{tag}: FAIL fine sweep: {error}")
                failed = True
                continue
            inner = np.abs(coarse["pin_offset"]) <= span
            width_zero = float(np.interp(0.0, coarse["pin_offset"][inner],
                                         (coarse["w2"] - coarse["w1"])[inner]))
            charge_zero = float(np.interp(0.0, coarse["pin_offset"][inner],
                                          coarse["charge"][inner]))
            print(f"{tag}: sampler flip at {flip * 1e12:+.1f} ps of reference offset at the "
                  f"detector pins, e2 - e1 at zero offset {width_zero * 1e12:+.2f} ps, "
                  f"pump charge at zero offset {charge_zero * 1e15:+.3f} fC "
                  f"({result['cpu']:.0f} s)")
    if failed:
        print("detector_check: FAILED")
        return 1
    print("detector_check: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
