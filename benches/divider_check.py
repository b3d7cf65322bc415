# ---------------------------------------------------------------------------
# divider_check.py: divider and reference buffer timing over N and corners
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

from measure import MeasureError  # noqa: E402
from measure.edges import crossings, transition_times  # noqa: E402
from measure.power import average_power_mw  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ["dffr", "divider", "refbuf", "detector", "sampler"]
CORNERS = ["typ_1p20V_27C", "slow_1p14V_125C", "fast_1p26V_m40C"]

# ---------------------------------------------------------------- run plan
DIVIDES     = [8, 9, 10, 11, 12]
FREQUENCIES = [300e6, 750e6]
SEARCH      = [1000e6, 1250e6, 1500e6]
SEARCH_N    = [11]
RELEASE     = 4e-9
EDGE        = 50e-12
REF_PERIOD  = 7.3e-9
REF_HIGH    = 2.5e-9
REF_FIRST   = 6.3e-9
REF_EDGE    = 100e-12
STEPS       = 50
# The step limit is fixed in time, not a share of the period: with the
# period / 50 of the first cut (50 ps at 400 MHz) the 20 to 80% edges read
# 63.0 ps at slow_1p14V_125C, 400 MHz, against 43.8 ps with 12.5 ps steps.
STEP_LIMIT  = 10e-12
ROUTES      = {"ref_t": "8f", "ref_c": "8f", "div_lead": "12f", "div_main": "15f",
               "div_lag": "12f", "div_half": "8f", "e1": "10f", "e2": "10f",
               "clk_logic": "20f", "late": "10f", "win": "10f"}

# ---------------------------------------------------------------- limits
START_CYCLES   = 3       # first div_main within N + this many cnt edges
SPACING_TOL    = 0.1     # of T/5, for lead to main and main to lag
HIGH_LEAST     = 2.0     # div_* high at least this many cycles
HALF_EARLY     = 1.5     # div_half rises within N/2 - this ...
HALF_LATE      = 1.0     # ... to N/2 + this cycles after div_main
HALF_CLEAR     = 1.0     # div_half low this many cycles before div_lead
REF_DELAY      = 0.6e-9  # ref to ref_t, div_half to ref_t clear, ref to clk_logic
COMPLEMENT_TOL = 50e-12  # ref_t rise to ref_c fall
EDGE_LIMIT     = 60e-12  # 20 to 80% at the detector inputs, slow corner
EDGE_NAMES     = ("div_lead", "div_main", "div_lag", "ref_t", "ref_c")


class RunError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurements
def _need(waves, names):
    if "time" not in waves:
        raise MeasureError("no time vector")
    time = np.asarray(waves["time"], dtype=float)
    for name in names:
        if name not in waves:
            raise MeasureError(f"no vector '{name}'")
        if np.shape(waves[name]) != time.shape:
            raise MeasureError(f"vector '{name}' differs in shape from time")
        if not np.all(np.isfinite(waves[name])):
            raise MeasureError(f"vector '{name}' has non-finite values")
    return time


def _rises(time, value, level, start=-np.inf):
    edges = crossings(time, value, level, "rise")
    return edges[edges > start]


def _falls(time, value, level, start=-np.inf):
    edges = crossings(time, value, level, "fall")
    return edges[edges > start]


def _between(edges, start, stop):
    return edges[(edges >= start) & (edges < stop)]


def _max_over(time, value, start, stop):
    pick = (time >= start) & (time <= stop)
    if not np.any(pick):
        return float(np.interp(start, time, value))
    return float(np.max(value[pick]))


def _min_over(time, value, start, stop):
    pick = (time >= start) & (time <= stop)
    if not np.any(pick):
        return float(np.interp(start, time, value))
    return float(np.min(value[pick]))


def check_divider(waves, period, divide, release, vdd):
    """Timing checks of one divider run. Returns (figures, faults).

    waves holds time, cnt, lead, main, lag, div_lead, div_main, div_lag and
    div_half. period is the ring period, divide the programmed N, release
    the time rst_n rises. Bad input raises MeasureError, a divider that
    misbehaves adds to faults.
    """
    names = ["cnt", "lead", "main", "lag", "div_lead", "div_main", "div_lag", "div_half"]
    time = _need(waves, names)
    if not (period > 0 and divide >= 2 and vdd > 0):
        raise MeasureError(f"period {period!r}, N {divide!r} or vdd {vdd!r} out of range")
    if not time[0] < release < time[-1]:
        raise MeasureError(f"release {release!r} lies outside the run")
    level = vdd / 2
    faults = []
    figures = {}
    w = {name: np.asarray(waves[name], dtype=float) for name in names}

    # Reset
    settle = min(1e-9, release / 2)
    for name in ("div_lead", "div_main", "div_lag"):
        if _max_over(time, w[name], settle, release) > 0.1 * vdd:
            faults.append(f"{name} not low while rst_n is low")
    if _min_over(time, w["div_half"], settle, release) < 0.9 * vdd:
        faults.append("div_half not high while rst_n is low")

    # Edges after release
    cnt = _rises(time, w["cnt"], level, release)
    lead = _rises(time, w["lead"], level)
    main = _rises(time, w["main"], level)
    rise = {name: _rises(time, w[name], level, release)
            for name in ("div_lead", "div_main", "div_lag", "div_half")}
    fall = {name: _falls(time, w[name], level, release)
            for name in ("div_lead", "div_main", "div_lag", "div_half")}
    mains = rise["div_main"]
    if len(mains) < 3:
        faults.append(f"{len(mains)} div_main rises after release, at least 3 needed")
        return figures, faults

    # Start
    start_edges = len(_between(cnt, release, mains[0]))
    figures["start_cycles"] = start_edges
    if start_edges > divide + START_CYCLES:
        faults.append(f"first div_main after {start_edges} cnt edges, more than N + {START_CYCLES}")

    # Period
    periods = np.diff(mains) / period
    figures["divide"] = float(np.mean(periods))
    if np.any(np.abs(periods - divide) > 0.25):
        faults.append(f"div_main periods {np.round(periods, 2).tolist()} cycles, N is {divide}")

    # Order and spacing, one edge each per period
    spacing_lead, spacing_lag, clock_to_q = [], [], []
    for k, m in enumerate(mains[:-1]):
        stop = mains[k + 1]
        leads = _between(rise["div_lead"], m - period / 2, stop - period / 2)
        lags = _between(rise["div_lag"], m - period / 2, stop - period / 2)
        if len(leads) != 1 or len(lags) != 1:
            faults.append(f"period {k}: {len(leads)} div_lead and {len(lags)} div_lag rises, one each needed")
            continue
        spacing_lead.append((m - leads[0]) / period)
        spacing_lag.append((lags[0] - m) / period)
        before = main[main < m]
        if len(before):
            clock_to_q.append(m - before[-1])
        if k == 0:
            ahead = lead[lead < leads[0]]
            if len(ahead):
                figures["lead_clock_to_q"] = float(leads[0] - ahead[-1])
        for name, edge in (("div_lead", leads[0]), ("div_main", m), ("div_lag", lags[0])):
            after = fall[name][fall[name] > edge]
            high = (after[0] - edge) / period if len(after) else np.inf
            if high < HIGH_LEAST or high > divide - HIGH_LEAST:
                faults.append(f"period {k}: {name} high for {high:.2f} cycles")
    if spacing_lead:
        figures["lead_to_main"] = float(np.mean(spacing_lead))
        figures["main_to_lag"] = float(np.mean(spacing_lag))
        for label, values in (("div_lead to div_main", spacing_lead),
                              ("div_main to div_lag", spacing_lag)):
            if np.any(np.abs(np.asarray(values) - 0.2) > 0.2 * SPACING_TOL):
                faults.append(f"{label} {np.round(values, 3).tolist()} cycles, T/5 expected")
    if clock_to_q:
        figures["clock_to_q"] = float(np.mean(clock_to_q))

    # div_half, one rise per period near the mid-count, low well before the window
    half_rise, half_clear = [], []
    for k, m in enumerate(mains[:-1]):
        stop = mains[k + 1]
        rises = _between(rise["div_half"], m, stop)
        if len(rises) != 1:
            faults.append(f"period {k}: {len(rises)} div_half rises, one needed")
            continue
        after = (rises[0] - m) / period
        half_rise.append(after)
        if not divide / 2 - HALF_EARLY <= after <= divide / 2 + HALF_LATE:
            faults.append(f"period {k}: div_half rises {after:.2f} cycles after div_main")
        next_leads = _between(rise["div_lead"], stop - period / 2, stop)
        next_lags = _between(rise["div_lag"], stop, stop + period / 2)
        if len(next_leads) != 1 or len(next_lags) != 1:
            continue
        falls = _between(fall["div_half"], rises[0], next_leads[0])
        if len(falls) == 0:
            faults.append(f"period {k}: div_half still high at div_lead")
            continue
        clear = (next_leads[0] - falls[-1]) / period
        half_clear.append(clear)
        if clear < HALF_CLEAR:
            faults.append(f"period {k}: div_half falls {clear:.2f} cycles before div_lead")
        if _max_over(time, w["div_half"], next_leads[0] - HALF_CLEAR * period,
                     next_lags[0]) > 0.1 * vdd:
            faults.append(f"period {k}: div_half not low through the window")
    if half_rise:
        figures["half_rise"] = float(np.mean(half_rise))
    if half_clear:
        figures["half_clear"] = float(np.min(half_clear))
    return figures, faults


def check_refbuf(waves, vdd):
    """Reference buffer checks. Returns (figures, faults).

    waves holds time, ref, div_half, ref_t, ref_c and clk_logic.
    """
    names = ["ref", "div_half", "ref_t", "ref_c", "clk_logic"]
    time = _need(waves, names)
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd!r} must be positive")
    level = vdd / 2
    w = {name: np.asarray(waves[name], dtype=float) for name in names}
    faults, figures = [], {}
    stop = time[-1] - REF_DELAY
    ref_rise = _rises(time, w["ref"], level)
    ref_fall = _falls(time, w["ref"], level)
    half_rise = _rises(time, w["div_half"], level)
    half_fall = _falls(time, w["div_half"], level)
    t_rise = _rises(time, w["ref_t"], level)
    t_fall = _falls(time, w["ref_t"], level)
    c_rise = _rises(time, w["ref_c"], level)
    c_fall = _falls(time, w["ref_c"], level)
    if len(ref_rise) < 2:
        raise MeasureError(f"{len(ref_rise)} reference rises, at least 2 needed")

    def half_at(t):
        return np.interp(t, time, w["div_half"]) > level

    # Set by the reference edge when the clear is off
    delays, sets = [], 0
    for r in ref_rise[ref_rise < stop]:
        if half_at(r - 0.3e-9) or half_at(r) or half_at(r + REF_DELAY):
            continue
        sets += 1
        if np.interp(r, time, w["ref_t"]) > level:
            continue
        found = _between(t_rise, r, r + REF_DELAY)
        if len(found) == 0:
            faults.append(f"ref_t not set by the reference edge at {r * 1e9:.3f} ns")
        else:
            delays.append(found[0] - r)
    if sets == 0:
        faults.append("no reference edge with the clear off")
    if delays:
        figures["ref_to_ref_t"] = float(np.mean(delays))
    for t in t_rise:
        if len(_between(ref_rise, t - REF_DELAY, t)) == 0:
            faults.append(f"ref_t rises at {t * 1e9:.3f} ns with no reference edge before it")

    # Cleared by div_half
    clears = []
    for h in half_rise[half_rise < stop]:
        if np.interp(h, time, w["ref_t"]) > level:
            found = _between(t_fall, h, h + REF_DELAY)
            if len(found) == 0:
                faults.append(f"ref_t not cleared by div_half at {h * 1e9:.3f} ns")
                continue
            clears.append(found[0] - h)
        later = half_fall[half_fall > h]
        end = later[0] if len(later) else time[-1]
        if _max_over(time, w["ref_t"], h + REF_DELAY, end) > 0.1 * vdd:
            faults.append(f"ref_t high while div_half is high after {h * 1e9:.3f} ns")
    if clears:
        figures["clear_to_ref_t"] = float(np.mean(clears))

    # ref_c is the complement
    # Only the set edge is timed against the window, the clear comes a half
    # period away from it.
    skews = []
    for t in t_rise:
        near = _between(c_fall, t - COMPLEMENT_TOL, t + COMPLEMENT_TOL)
        if len(near) != 1:
            faults.append(f"ref_c does not fall within {COMPLEMENT_TOL * 1e12:.0f} ps "
                          f"of ref_t at {t * 1e9:.3f} ns")
        else:
            skews.append(near[0] - t)
    for t in t_fall:
        if len(_between(c_rise, t - REF_DELAY, t + REF_DELAY)) != 1:
            faults.append(f"ref_c does not rise with ref_t's clear at {t * 1e9:.3f} ns")
    if len(t_rise) != len(c_fall) or len(t_fall) != len(c_rise):
        faults.append("ref_t and ref_c edge counts differ")
    if skews:
        figures["complement_skew"] = float(np.max(np.abs(skews)))

    # clk_logic is the inverted reference
    logic_fall = _falls(time, w["clk_logic"], level)
    logic_rise = _rises(time, w["clk_logic"], level)
    lags = []
    for edges, opposite in ((ref_rise, logic_fall), (ref_fall, logic_rise)):
        for t in edges[edges < stop]:
            found = _between(opposite, t, t + REF_DELAY)
            if len(found) != 1:
                faults.append(f"clk_logic does not follow the reference edge at {t * 1e9:.3f} ns")
            else:
                lags.append(found[0] - t)
    if len(logic_fall) > len(ref_rise) or len(logic_rise) > len(ref_fall) + 1:
        faults.append("clk_logic has more edges than the reference")
    if lags:
        figures["ref_to_clk_logic"] = float(np.mean(lags))
    return figures, faults


def divider_power(time, current, mains, vdd):
    """Divider supply power in mW over whole divide periods, from the second
    div_main rise to the last. current is that of a source in series with the
    divider's supply, positive node at vdd, so it reads positive."""
    if len(mains) < 3:
        raise MeasureError(f"{len(mains)} div_main rises, at least 3 needed for power")
    return average_power_mw(time, current, vdd, mains[1], mains[-1], sign=1)


def output_edges(waves, vdd, release):
    """Edge places and 20 to 80% times of the retimed outputs.

    waves holds time, lead, main, lag, div_lead, div_main and div_lag. Each
    output's rise is placed against the last rise of its own tap before it
    (clock to output, mean over the run), and window_middle is the middle of
    the div_lead and div_lag rises less the div_main rise, mean over the
    divide periods. Rise and fall times are the slowest seen after release.
    """
    names = ["lead", "main", "lag", "div_lead", "div_main", "div_lag"]
    time = _need(waves, names)
    if not vdd > 0:
        raise MeasureError(f"vdd {vdd!r} must be positive")
    if not time[0] < release < time[-1]:
        raise MeasureError(f"release {release!r} lies outside the run")
    w = {name: np.asarray(waves[name], dtype=float) for name in names}
    figures = {}
    rises = {}
    for tap in ("lead", "main", "lag"):
        out = "div_" + tap
        edges = _rises(time, w[out], vdd / 2, release)
        clocks = _rises(time, w[tap], vdd / 2)
        if len(edges) < 2:
            raise MeasureError(f"{len(edges)} {out} rises after release, at least 2 needed")
        delays = []
        for edge in edges:
            before = clocks[clocks < edge]
            if len(before) == 0:
                raise MeasureError(f"{out} rises at {edge:g} before any {tap} edge")
            delays.append(edge - before[-1])
        rises[out] = edges
        figures[f"{out}_delay"] = float(np.mean(delays))
        for direction in ("rise", "fall"):
            starts, lengths = transition_times(time, w[out], 0.2 * vdd, 0.8 * vdd, direction)
            lengths = lengths[starts > release]
            if len(lengths) == 0:
                raise MeasureError(f"no whole {direction} of {out} after release")
            figures[f"{out}_{direction}"] = float(np.max(lengths))
    middles = []
    for m in rises["div_main"]:
        lead = rises["div_lead"][np.argmin(np.abs(rises["div_lead"] - m))]
        lag = rises["div_lag"][np.argmin(np.abs(rises["div_lag"] - m))]
        if not lead < m < lag:
            raise MeasureError(f"div_main rise at {m:g} does not lie between div_lead and div_lag")
        middles.append(0.5 * (lead + lag) - m)
    figures["window_middle"] = float(np.mean(middles))
    return figures


# ---------------------------------------------------------------- decks
def pulse(vdd, delay, period):
    return f"pulse(0 {vdd:g} {delay:g} {EDGE:g} {EDGE:g} {period / 2 - EDGE:g} {period:g})"


def deck(header, vdd, frequency, divides, data_file):
    period = 1 / frequency
    stop = RELEASE + (START_CYCLES + 2 * max(divides) + 2) * period
    stop = max(stop, REF_FIRST + 3 * REF_PERIOD)
    lines = ["* divider check",
             "* ---------------------------------------------------------------------------",
             "* generated by divider_check.py",
             "* ---------------------------------------------------------------------------",
             f".include {header}",
             f".include {STDCELLS}"]
    lines += [f".include {ROOT / 'ip' / (block + '.sp')}" for block in BLOCKS]
    # The five dividers' operating point did not converge at -40 C without
    # noopiter and a 1 TOhm shunt on every node.
    lines += ["vdd vdd 0 {vdd}", "vss vss 0 0", ".options method=trap noopiter rshunt=1e12",
              f"vrst rst_n 0 pwl(0 0 {RELEASE:g} 0 {RELEASE + EDGE:g} {vdd:g})",
              f"vref sref 0 pulse(0 {vdd:g} {REF_FIRST:g} {REF_EDGE:g} {REF_EDGE:g} "
              f"{REF_HIGH:g} {REF_PERIOD:g})"]

    # Ring stand-in, lead at 0, main T/5, lag 2T/5, cnt 7T/10
    phases = {"lead": 0.0, "main": 0.2, "lag": 0.4, "cnt": 0.7}
    for name, phase in phases.items():
        lines.append(f"v{name} s{name} 0 {pulse(vdd, 1e-9 + phase * period, period)}")
    saved = ["rst_n"]
    for n in divides:
        tag = f"n{n}"
        bits = [(n >> b) & 1 for b in (3, 2, 1, 0)]
        lines.append(f"* N = {n}")
        for name in phases:
            lines += [f"Xa{name}_{tag} a{name}_{tag} s{name} vdd vss sg13g2_inv_2",
                      f"Xb{name}_{tag} {name}_{tag} a{name}_{tag} vdd vss sg13g2_inv_4",
                      f"XW{name}_{tag} {name}_{tag} vss cparasitic c=5f"]
        lines += [f"vb{b}_{tag} nd{b}_{tag} 0 {bit * vdd:g}" for b, bit in zip((3, 2, 1, 0), bits)]
        lines += [f"vdut_{tag} vdd vd_{tag} 0",
                  f"Xdiv_{tag} vd_{tag} vss cnt_{tag} lead_{tag} main_{tag} lag_{tag} "
                  f"nd3_{tag} nd2_{tag} nd1_{tag} nd0_{tag} rst_n "
                  f"div_lead_{tag} div_main_{tag} div_lag_{tag} div_half_{tag} divider",
                  f"rref_{tag} sref ref_{tag} 50",
                  f"Xref_{tag} vdd vss ref_{tag} div_half_{tag} ref_t_{tag} ref_c_{tag} "
                  f"clk_logic_{tag} refbuf"]
        # next stages with the top level's routes
        lines += [f"Xdet_{tag} vdd vss ref_t_{tag} ref_c_{tag} div_lead_{tag} div_lag_{tag} "
                  f"e1_{tag} e2_{tag} win_{tag} detector",
                  f"Xsam_{tag} vdd vss e1_{tag} e2_{tag} div_lag_{tag} late_{tag} sampler",
                  f"Xlog_{tag} q_{tag} qn_{tag} div_main_{tag} vss vdd vdd vss sg13g2_dfrbp_1",
                  f"Xclk_{tag} qc_{tag} qcn_{tag} clk_logic_{tag} vss vdd vdd vss sg13g2_dfrbp_1"]
        for name, load in ROUTES.items():
            lines.append(f"XR{name}_{tag} {name}_{tag} vss cparasitic c={load}")
        saved += [f"{name}_{tag}" for name in ("cnt", "lead", "main", "lag", "div_lead",
                                               "div_main", "div_lag", "div_half", "ref",
                                               "ref_t", "ref_c", "clk_logic")]
        saved.append(f"i(vdut_{tag})")
    lines += [".control",
              f"tran {period / STEPS:g} {stop:g} 0 {min(period / STEPS, STEP_LIMIT):g}",
              "set wr_singlescale",
              f"wrdata {data_file} " + " ".join(s if s.startswith("i(") else f"v({s})"
                                                for s in saved),
              ".endc", ".end"]
    names = [s[2:-1] if s.startswith("i(") else s for s in saved]
    return names, "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    shutil.copy(ROOT / "benches/lib/spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"ngspice failed on {name}.sp (see {name}.log)")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() and "errors" not in line.lower():
            raise RunError(f"ngspice reported '{line.strip()}' on {name}.sp")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def write_header(folder, corner, options=()):
    header = folder / f"{corner}.inc"
    result = subprocess.run([sys.executable, str(ROOT / "benches/lib/header.py"), corner,
                             *options], capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(result.stderr.strip() or f"header.py failed for {corner}")
    header.write_text(result.stdout)
    for line in result.stdout.splitlines():
        if line.startswith(".param vdd="):
            return header, float(line.split("=", 1)[1])
    raise RunError(f"no supply in the header of {corner}")


def run_point(folder, corner, header, vdd, frequency, divides):
    name = f"{corner}_{frequency / 1e6:.0f}"
    data = f"{name}.txt"
    names, text = deck(header, vdd, frequency, divides, data)
    cpu = run_deck(folder, name, text)
    waves = read_wrdata(folder / data, names)
    period = 1 / frequency
    results = {}
    for n in divides:
        tag = f"n{n}"
        view = {"time": waves["time"]}
        for key in ("cnt", "lead", "main", "lag", "div_lead", "div_main", "div_lag",
                    "div_half", "ref", "ref_t", "ref_c", "clk_logic"):
            view[key] = waves[f"{key}_{tag}"]
        figures, faults = check_divider(view, period, n, RELEASE, vdd)
        if not faults:
            figures.update(output_edges(view, vdd, RELEASE))
            for name in ("ref_t", "ref_c"):
                for direction in ("rise", "fall"):
                    starts, lengths = transition_times(waves["time"], view[name], 0.2 * vdd,
                                                       0.8 * vdd, direction)
                    if len(lengths):
                        figures[f"{name}_{direction}"] = float(np.max(lengths))
            for key in [f"{name}_{direction}" for name in EDGE_NAMES
                        for direction in ("rise", "fall")]:
                if key not in figures:
                    faults.append(f"no whole {key} edge")
                elif figures[key] > EDGE_LIMIT:
                    faults.append(f"{key} {figures[key] * 1e12:.0f} ps, over "
                                  f"{EDGE_LIMIT * 1e12:.0f} ps")
        ref_figures, ref_faults = check_refbuf(view, vdd)
        figures.update(ref_figures)
        faults += [f"refbuf: {f}" for f in ref_faults]
        mains = _rises(waves["time"], view["div_main"], vdd / 2, RELEASE)
        if len(mains) >= 3:
            figures["power_mw"] = divider_power(waves["time"], waves[f"vdut_{tag}"], mains, vdd)
        results[n] = (figures, faults)
    return results, cpu


# ---------------------------------------------------------------- report
def show(corner, frequency, results, cpu):
    print(f"{corner} {frequency / 1e6:.0f} MHz  cpu {cpu:.1f} s")
    for n, (figures, faults) in results.items():
        f = figures
        text = [f"N={n:2d}", "PASS" if not faults else "FAIL"]
        for key, scale, unit in (("divide", 1, ""), ("lead_to_main", 1, "T"),
                                 ("main_to_lag", 1, "T"), ("half_rise", 1, "T"),
                                 ("half_clear", 1, "T"), ("clock_to_q", 1e12, "ps"),
                                 ("ref_to_ref_t", 1e12, "ps"), ("complement_skew", 1e12, "ps"),
                                 ("power_mw", 1, "mW")):
            if key in f:
                text.append(f"{key} {f[key] * scale:.3f}{unit}")
        print("  " + "  ".join(text))
        edges = [f"{key} {f[key] * 1e12:.1f}ps" for key in
                 ("div_lead_delay", "div_main_delay", "div_lag_delay", "window_middle",
                  "div_lead_rise", "div_main_rise", "div_lag_rise", "div_lead_fall",
                  "div_main_fall", "div_lag_fall", "ref_t_rise", "ref_c_fall")
                 if key in f]
        if edges:
            print("    " + "  ".join(edges))
        for fault in faults:
            print(f"    fault: {fault}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="corner, repeatable (default all three)")
    parser.add_argument("--frequency", type=float, action="append",
                        help="ring frequency in Hz, repeatable (default 300, 500 and 750 MHz)")
    parser.add_argument("--divide", type=int, action="append", choices=DIVIDES,
                        help="N, repeatable (default 8 to 12)")
    parser.add_argument("--search", action="store_true",
                        help="step up through the search frequencies to the first failure, "
                             "instead of the default frequencies")
    parser.add_argument("--temp", help="temperature in C, in place of the corner's")
    parser.add_argument("--vdd", help="supply in V, in place of the corner's")
    parser.add_argument("--process", help="MOS process, in place of the corner's")
    parser.add_argument("--res", help="resistor corner, wcs or bcs")
    parser.add_argument("--cap", help="capacitor corner, wcs or bcs")
    parser.add_argument("--run", type=Path, default=Path("/tmp/divider_check"),
                        help="run folder")
    args = parser.parse_args(argv)
    corners = args.corner or CORNERS
    frequencies = args.frequency or ([] if args.search else FREQUENCIES)
    divides = args.divide or DIVIDES
    args.run.mkdir(parents=True, exist_ok=True)

    failed = False
    total = 0.0
    for corner in corners:
        options = [f"--{key}={getattr(args, key)}" for key in ("temp", "vdd", "process", "res", "cap")
                   if getattr(args, key) is not None]
        header, vdd = write_header(args.run, corner, options)
        for frequency in frequencies:
            results, cpu = run_point(args.run, corner, header, vdd, frequency, divides)
            total += cpu
            show(corner, frequency, results, cpu)
            failed |= any(faults for _, faults in results.values())
        if args.search:
            highest = None
            for frequency in SEARCH:
                results, cpu = run_point(args.run, corner, header, vdd, frequency, SEARCH_N)
                total += cpu
                show(corner, frequency, results, cpu)
                if any(faults for _, faults in results.values()):
                    break
                highest = frequency
            steps = ", ".join(f"{f / 1e6:.0f}" for f in SEARCH)
            reached = "none" if highest is None else f"{highest / 1e6:.0f} MHz"
            print(f"{corner}: highest step counting N = {SEARCH_N}: {reached} (steps {steps} MHz)")
    print(f"cpu {total:.1f} s")
    if failed:
        print("divider check FAILED")
        return 1
    print("divider check passed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RunError) as error:
        print(f"divider_check: {error}", file=sys.stderr)
        sys.exit(2)
