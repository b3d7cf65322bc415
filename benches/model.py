# ---------------------------------------------------------------------------
# model.py: block figures of one corner and the phase-domain model
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

# This file shares its name with the model package, and benches/ often comes
# first on sys.path. Imported as "model", it stands in for the package, so
# model.detector, model.acquisition and the rest still resolve.
if __name__ == "model":
    __path__ = [str(ROOT / "model")]

from model import detector, noise, pll, ramp  # noqa: E402
from model.loop import ModelError  # noqa: E402

sys.path.append(str(ROOT / "benches"))
from lib.cores import CoresError, bench_workers  # noqa: E402
from measure import dac_lines  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402

DECKS     = ROOT / "benches" / "model"
SPICEINIT = ROOT / "benches" / "lib" / "spiceinit"
STDCELLS  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LOCK_TIME = ROOT / "benches" / "lock_time.py"

# ---------------------------------------------------------------- run plan
F_REF         = 50e6
CODES         = (0, 64, 128, 192, 255)
END_CODES     = (0, 255)
END_TEMPS     = (-40, 125)
BANDS         = tuple(range(8))
WORKERS       = 2

# Half a period of p2-p7 reads the ring, because its two halves match in a
# ring without mismatch. A run with mismatch samples needs whole periods.
RING_POINTS   = 50
RING_SETTLE   = 4e-9
RING_PERIODS  = 0.5
FIRST_STRETCH = (1.3, 2.6)
RING_STRETCH  = (1.1, 2.2)
GUESS_SLOPE   = 0.8
RING_GUESS    = 650e6
BAND_RATIO    = 1.13

# The hot DAC table's runs let the bias filter's bypass open and read the
# current again once the filter has settled, five of its time constants after
# the bypass lets go (1.6 to 1.8 us after release, corner near 1.9 kHz).
DAC_OPEN      = 600e-6
DAC_STEP      = 2e-6
DAC_POINT     = 1e-12
HOT_TEMP      = 125

NOISE_BAND    = 4
KICKS         = 20
KICK_CHARGE   = 2e-15
KICK_WIDTH    = 10e-12
KICK_EDGE     = 10e-12
KICK_STEPS    = 40
BIAS_POINTS   = 8
RING_NODES    = 10
REPLICA_OFFSET = 2e-3

# The DAC's line steps: each change held long enough for the slow corner's
# output mirror, and the jumps between carries longer for their larger move.
DAC_STEP_START = 300e-9
DAC_STEP_HOLD  = 80e-9
DAC_STEP_LEAD  = 150e-9

SWEEP_WINDOWS = (-1.5, -0.5, -0.25, 0.0, 0.25, 0.5, 1.5)
LINEAR_SPAN   = 0.5
THRESHOLD_SPAN = 32e-12
THRESHOLD_STEPS = 5
DETECTOR_STOP = 23e-9
DECISION_STOP = 14e-9

CONTROL_GROUPS = {"bias": ("xbias.",), "dac": ("xidac.",), "pump": ("xpump.",),
                  "reference_load": ("xvco.xmr", "xvco.xcr")}
REPLICA_GROUP  = ("xvco.xa", "xvco.xr")
RING_EXCLUDED  = ("xvco.xmr", "xvco.xr", "xvco.xa", "xvco.xcr", "xvco.xd", "xpump.")


DECK_CPU = {}


class BenchError(RuntimeError):
    """A simulation or a reading of its output that failed."""


# ---------------------------------------------------------------- runs
def _has_stdcells(netlist):
    text = Path(netlist).read_text(errors="replace").lower()
    return ".subckt sg13g2_inv_1 " in text


def corner_header(header, temp, path):
    """The corner's header with its .temp line set to temp."""
    lines = Path(header).read_text().splitlines()
    found = False
    for index, line in enumerate(lines):
        if line.strip().lower().startswith(".temp"):
            lines[index] = f".temp {temp:g}"
            found = True
    if not found:
        lines.append(f".temp {temp:g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def prepare(setup, folder, temp):
    """Run folder holding corner.inc for temp and the project's .spiceinit."""
    folder = Path(setup["workdir"]) / folder
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    header = corner_header(setup["header"], temp, folder / "header.inc")
    lines = [f".include {header.name}"]
    if not _has_stdcells(setup["netlist"]):
        lines.append(f".include {STDCELLS}")
    lines.append(f".include {Path(setup['netlist']).resolve()}")
    (folder / "corner.inc").write_text("\n".join(lines) + "\n")
    return folder


def run(setup, deck, folder, temp, params, control=None, measures_checked=False):
    """One ngspice run of a deck with its point.inc, returning the log text.

    control holds lines for a .control section in point.inc. With
    measures_checked the caller checks every measure itself, so a failed
    measure's error line does not fail the run.
    """
    folder = prepare(setup, folder, temp)
    shutil.copy(DECKS / deck, folder / deck)
    values = " ".join(f"{k}={v:.6g}" if isinstance(v, float) else f"{k}={v}" for k, v in params.items())
    text = f".param {values}\n" if values else ""
    if control:
        text += ".control\n" + "\n".join(control) + "\n.endc\n"
    (folder / "point.inc").write_text(text)
    with open(folder / "run.log", "w+") as out:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        text = out.read()
    DECK_CPU[deck] = DECK_CPU.get(deck, 0.0) + usage.ru_utime + usage.ru_stime
    bad = [line for line in text.splitlines()
           if (line.lower().startswith("error") and not (measures_checked and line.startswith("Error: measure")))
           or "timestep too small" in line.lower()
           or "simulation(s) aborted" in line.lower()]
    if process.returncode != 0 or bad:
        raise BenchError(f"{folder.name}/{deck}: ngspice failed ({process.returncode}): "
                         + (bad[0] if bad else "see run.log"))
    return text


def read_values(text, names, source):
    """Values printed as 'name = number' by meas or print, every one required."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.M | re.I)
        if not found:
            raise BenchError(f"{source}: no value of {name}, a measure failed")
        try:
            value = float(found[-1])
        except ValueError:
            raise BenchError(f"{source}: {name} is {found[-1]!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite")
        values[name] = value
    return values


# DAC currents with the bias filter's bypass closed, by temperature, for the report
CLOSED_CURRENTS = {}


def parallel(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: job(), jobs))


# ---------------------------------------------------------------- control current and ring
def read_codes(text, codes, source, closed=None):
    """DAC current and control voltage at each listed code, every one required.

    The current is the run's last reading, after the bias filter's bypass
    opened in the hot table's runs. Where closed is a dictionary, it gets the
    current of the operating point taken with the bypass closed.
    """
    found = {}
    pattern = r"^code (\S+) i_a = (\S+) v_v = (\S+) closed_a = (\S+)"
    for match in re.finditer(pattern, text, flags=re.M):
        try:
            found[round(float(match.group(1)))] = tuple(float(match.group(k)) for k in (2, 3, 4))
        except ValueError:
            continue
    for code in codes:
        if code not in found or not all(math.isfinite(x) for x in found[code]):
            raise BenchError(f"{source}: no reading at code {code}")
    if closed is not None:
        closed.update({c: found[c][2] for c in codes})
    return {c: found[c][0] for c in codes}, {c: found[c][1] for c in codes}


def dac_currents(setup, temp, codes=CODES):
    """DAC current and control voltage at each code. Only the hot table waits
    for the bias filter's bypass to open, since the leakage drop it would show
    shrinks by decades towards the cold end; the others read the held
    operating point."""
    stop = DAC_OPEN if temp >= HOT_TEMP else 2 * DAC_POINT
    step = DAC_STEP if temp >= HOT_TEMP else DAC_POINT
    control = ["compose codes values " + " ".join(str(c) for c in codes),
               f"let tstep = {step:.4g}", f"let topen = {stop:.4g}"]
    text = run(setup, "dac.sp", f"dac_{temp}", temp, {}, control)
    closed = {}
    currents, voltages = read_codes(text, codes, f"dac.sp at {temp} C", closed)
    CLOSED_CURRENTS[temp] = closed
    return currents, voltages


def dac_steps(setup, temp):
    """Each DAC line's step at the control node at temp, as the plant takes it."""
    folder = f"dac_step_{temp}"
    run(setup, "dac_step.sp", folder, temp,
        {"start": DAC_STEP_START, "hold": DAC_STEP_HOLD, "lead": DAC_STEP_LEAD})
    wave = read_wrdata(Path(setup["workdir"]) / folder / "dac_step.txt", ["i(vring)"])
    grid, table, lsb = dac_lines.measure(wave["time"], wave["i(vring)"], DAC_STEP_START, DAC_STEP_HOLD,
                                         DAC_STEP_LEAD)
    return {"grid_s": float(grid[1] - grid[0]), "lsb_a": lsb,
            "lines": {line: {d: [round(float(v), 5) for v in step["share"]] for d, step in steps.items()}
                      for line, steps in table.items()},
            "t10_s": {line: {d: step["t10_s"] for d, step in steps.items()} for line, steps in table.items()},
            "t63_s": {line: {d: step["t63_s"] for d, step in steps.items()} for line, steps in table.items()},
            "move_lsb": {line: {d: step["move_lsb"] for d, step in steps.items()} for line, steps in table.items()}}


def netlist_kind(netlist):
    """How the blocks of a sign-off netlist were made."""
    text = Path(netlist).read_text(errors="replace")
    return "schematic with the extracted ring" if re.search(r"^\* vco, extracted", text, flags=re.M) else "schematic"


def band_guess(band, code):
    """Ring frequency expected at band and code before any run at the temperature."""
    return RING_GUESS * BAND_RATIO ** (band - 7) * (0.85 + 0.3 * code / 255)


def ring_control(points):
    """Point list of one ring.sp session, as ngspice vectors."""
    columns = {"bands": [p["band"] for p in points], "ictls": [p["current"] for p in points],
               "steps": [p["step"] for p in points], "stops": [p["stop"] for p in points],
               "offsets": [p.get("offset", 0.0) for p in points]}
    # compose reads "0 -0.002" as one difference, so a negative value goes in parentheses
    return [f"compose {name} values " + " ".join(f"({v:.6g})" if v < 0 else f"{v:.6g}" for v in values)
            for name, values in columns.items()]


def read_points(text, points):
    """Frequency of each listed point, or None where its reading failed."""
    found = {}
    pattern = r"^point (\d+) t_first = (\S+) t_second = (\S+) ictl_a = (\S+)"
    for match in re.finditer(pattern, text, flags=re.M):
        try:
            found[int(match.group(1))] = [float(x) for x in match.group(2, 3, 4)]
        except ValueError:
            continue
    result = []
    for index, point in enumerate(points):
        first, second, current = found.get(index, (math.nan, math.nan, math.nan))
        good = (all(math.isfinite(x) for x in (first, second, current))
                and RING_SETTLE <= first < second <= point["stop"]
                and abs(current / point["current"] - 1) < 1e-3)
        result.append(RING_PERIODS / (second - first) if good else None)
    return result


def ring_plan(band, current, guess, stretch):
    """One ring point: a step of 1/RING_POINTS of the guessed period, and a stop
    that leaves room for half a period more than the reading, each period
    stretch times the guess."""
    return {"band": band, "current": current, "step": 1 / (RING_POINTS * guess),
            "stop": RING_SETTLE + (RING_PERIODS + 0.5) * stretch / guess}


def ring_session(setup, temp, name, points, text_out=None):
    # ngspice makes a one-value list a scalar, which the deck cannot index, so
    # a lone point gets a second of a few steps whose reading is dropped
    if len(points) == 1:
        return ring_session(setup, temp, name, points + [{**points[0], "stop": 3 * points[0]["step"]}],
                            text_out)[:1]
    control = ring_control(points)
    control.append("set replica_input = ( " + " ".join(replica_inputs(vco_roles(setup["netlist"]))) + " )")
    text = run(setup, "ring.sp", name, temp, {"tmeas": RING_SETTLE, "periods": RING_PERIODS}, control,
               measures_checked=True)
    if text_out is not None:
        text_out.append(text)
    return read_points(text, points)


def read_levels(text, count, name, source):
    """One value of name for each of count points, as 'point k name = value'."""
    found = {}
    for match in re.finditer(rf"^point (\d+) {re.escape(name)} = (\S+)", text, flags=re.M):
        try:
            found[int(match.group(1))] = float(match.group(2))
        except ValueError:
            continue
    values = [found.get(k, math.nan) for k in range(count)]
    if not all(math.isfinite(v) and v != 0 for v in values):
        raise BenchError(f"{source}: no {name} at every point")
    return values


def replica_sensitivity(setup, temp, current, frequency):
    """The ring's d ln f / d vbn at band NOISE_BAND, from offsets at the
    replica amplifier's input, which move vbn and nothing else."""
    offsets = (0.0, -REPLICA_OFFSET, REPLICA_OFFSET)
    points = [{**ring_plan(NOISE_BAND, current, frequency, RING_STRETCH[0]), "offset": offset}
              for offset in offsets]
    texts = []
    frequencies = ring_session(setup, temp, "replica", points, texts)
    if any(f is None for f in frequencies):
        raise BenchError(f"ring.sp at {temp} C: no frequency at a replica offset")
    vbn = read_levels(texts[0], len(points), "vbn_v", "ring.sp replica offsets")
    try:
        return {"offsets": list(offsets), "frequencies": frequencies, "vbn": vbn,
                "per_vbn": noise.log_sensitivity(vbn, frequencies),
                "per_offset": noise.log_sensitivity(offsets, frequencies)}
    except ModelError as error:
        raise BenchError(f"replica sensitivity: {error}") from None


def scaled_guess(row, currents, code):
    """Frequency at code from a band's measured codes, along ln f against ln I_ctl."""
    known = sorted(row)
    if len(known) == 1:
        return row[known[0]] * (currents[code] / currents[known[0]]) ** GUESS_SLOPE
    low, high = sorted(sorted(known, key=lambda c: abs(c - code))[:2])
    slope = math.log(row[high] / row[low]) / math.log(currents[high] / currents[low])
    return row[low] * (currents[code] / currents[low]) ** slope


def ring_points(setup, temp, name, keys, currents, guess, stretches):
    """Frequency at each (band, code) of keys, split between the workers, one
    ngspice session each. A point whose reading failed runs again with the
    next, longer stretch."""
    found = {}
    for attempt, stretch in enumerate(stretches):
        if not keys:
            break
        shares = [s for s in (keys[i::WORKERS] for i in range(WORKERS)) if s]

        def job(index, share):
            points = [ring_plan(b, currents[c], guess(b, c), stretch) for b, c in share]
            return lambda: ring_session(setup, temp, f"{name}_{attempt}_{index}", points)
        results = parallel([job(i, s) for i, s in enumerate(shares)])
        keys = []
        for share, frequencies in zip(shares, results):
            for key, frequency in zip(share, frequencies):
                if frequency is None:
                    keys.append(key)
                else:
                    found[key] = frequency
    if keys:
        raise BenchError(f"ring.sp at {temp} C: no frequency at (band, code) {keys} after "
                         f"{len(stretches)} run lengths")
    return found


def tuning_table(setup, temp, codes, known=None, bands=BANDS, currents=None):
    """Ring frequency at codes of the listed bands, with the DAC's current at every code.

    known, a table at another temperature, sets each point's step and length.
    Without it the middle code runs first from a rough guess with room to
    spare, and the other codes take their guesses from it. currents, where
    given, are the DAC's at temp from an earlier run.
    """
    if currents is None:
        currents, voltages = dac_currents(setup, temp, CODES)
    else:
        voltages = None
    table = {b: {} for b in bands}
    if known is not None:
        name = f"ring_{temp}" if voltages is not None else f"ring_{temp}_more"
        found = ring_points(setup, temp, name, [(b, c) for b in bands for c in codes], currents,
                            lambda b, c: known[b][c], RING_STRETCH)
    else:
        first = codes[len(codes) // 2]
        found = ring_points(setup, temp, f"ring_{temp}_first", [(b, first) for b in BANDS], currents,
                            band_guess, FIRST_STRETCH)
        rows = {b: {first: found[(b, first)]} for b in BANDS}
        rest = [(b, c) for b in BANDS for c in codes if c != first]
        found.update(ring_points(setup, temp, f"ring_{temp}", rest, currents,
                                 lambda b, c: scaled_guess(rows[b], currents, c), RING_STRETCH))
    for (band, code), frequency in found.items():
        table[band][code] = frequency
    return {b: dict(sorted(row.items())) for b, row in table.items()}, currents, voltages


def ramp_bands(table):
    """Bands whose centres bracket every target that band search counts on a
    ramp: from the highest band centred at or below the lowest counted target
    to the lowest centred at or above the highest.

    Search keeps the band centred nearest the counted target, and the
    centres rise with band, so no band outside the bracket is ever kept.
    A table of some bands that fails to bracket a target gets the band
    beyond its end, and one whose centres do not rise with band gets every
    band.
    """
    tuning = ramp.Tuning(table)
    measured = sorted(tuning.bands)
    centres = [tuning.centre(b) for b in measured]
    if measured != list(range(measured[0], measured[-1] + 1)) or any(
            high <= low for low, high in zip(centres, centres[1:])):
        return list(BANDS)
    low = pll.RANGE[0] * (1 - 1 / ramp.COUNT_CYCLES)
    high = pll.RANGE[1] * (1 + 1 / ramp.COUNT_CYCLES)
    first = max([b for b, c in zip(measured, centres) if c <= low], default=max(measured[0] - 1, BANDS[0]))
    last = min([b for b, c in zip(measured, centres) if c >= high], default=min(measured[-1] + 1, BANDS[-1]))
    return list(range(first, last + 1))


def ramp_tables(setup, temp, table):
    """Tuning tables and DAC currents at the end temperatures other than temp.

    They hold only the bands that band search can keep across the range,
    taken from table at temp, with a band more wherever an end table's own
    centres fail to bracket a counted target. Codes between the rails are
    filled.
    """
    ends = [end for end in END_TEMPS if end != temp]
    bands = ramp_bands(table)
    tables = {end: {} for end in ends}
    currents = {}
    while True:
        for end in ends:
            missing = [b for b in bands if b not in tables[end]]
            if missing:
                found, currents[end], _ = tuning_table(setup, end, END_CODES, table, missing, currents.get(end))
                tables[end].update(found)
        wider = sorted(set(bands).union(*(ramp_bands(fill_codes(tables[end], currents[end])) for end in ends)))
        if wider == bands:
            break
        bands = wider
    return {end: (fill_codes(dict(sorted(tables[end].items())), currents[end]), currents[end]) for end in ends}


def fill_codes(table, currents):
    """Ring frequency at the codes not run at a temperature end.

    ln f is taken as a polynomial in ln I_ctl through the measured codes (a
    line through codes 0 and 255), with I_ctl measured at every code. The
    rails, where the headroom is read, are measured, not filled.
    """
    filled = {}
    for band, row in table.items():
        codes = sorted(row)
        x = np.log([currents[c] for c in codes])
        y = np.log([row[c] for c in codes])
        fit = np.polyfit(x, y, len(codes) - 1)
        filled[band] = {c: (row[c] if c in row else float(np.exp(np.polyval(fit, math.log(currents[c])))))
                        for c in sorted(currents)}
    return filled


def lock_temps(temp):
    """The lock sweep's temperatures: the corner's own and every end of the range other than it."""
    return [temp] + [end for end in END_TEMPS if end != temp]


def lock_bands(setup, params, table):
    """Every band at the end temperatures, which band search may count at lock from reset.

    The ramp tables hold only the bands that a ramp can keep; the others are
    run here at the rails and filled like them.
    """
    for end in lock_temps(params["temp"])[1:]:
        known = params["tuning"][str(end)]
        missing = [b for b in BANDS if b not in known]
        if not missing:
            continue
        currents = params["currents"][str(end)]
        found, _, _ = tuning_table(setup, end, END_CODES, table, missing, currents)
        params["tuning"][str(end)] = dict(sorted({**known, **fill_codes(found, currents)}.items()))


# ---------------------------------------------------------------- pump and detector
def pump_currents(setup, temp, vctl):
    text = run(setup, "pump.sp", "pump", temp, {"vctl": vctl})
    names = ["idle_a", "early_a", "late_a", "acq_idle_a", "acq_early_a", "acq_late_a"]
    value = read_values(text, names, "pump.sp")
    up, down = value["late_a"] - value["idle_a"], value["idle_a"] - value["early_a"]
    acq_up = value["acq_late_a"] - value["acq_idle_a"]
    acq_down = value["acq_idle_a"] - value["acq_early_a"]
    if min(up, down, acq_up, acq_down) <= 0:
        raise BenchError("pump.sp: a pulse moves the pump current the wrong way")
    return {"ich": (up + down) / 2, "ich_up": up, "ich_down": down, "ich_acq": (acq_up + acq_down) / 2}


def detector_sweep(setup, temp, vctl, window, threshold=True):
    """Detector and pump gain from a phase sweep, and with threshold the
    sampler's threshold by bisection."""
    def job(offset, decision=False):
        # the deck reads the sampler at 13 ns plus the window, so a decision alone stops 1 ns after
        stop = DECISION_STOP + window if decision else DETECTOR_STOP
        names = ["late_v"] if decision else ["pump_a", "late_v"]

        def call():
            text = run(setup, "detector.sp", f"detector_{offset * 1e12:+.2f}ps", temp,
                       {"vctl": vctl, "window": window, "offset": offset, "tstop": stop},
                       measures_checked=decision)
            return read_values(text, names, f"detector.sp offset {offset:.3e}")
        return call
    offsets = [scale * window for scale in SWEEP_WINDOWS]
    results = parallel([job(o) for o in offsets])
    averages = [r["pump_a"] for r in results]
    measured = detector.gain(offsets, averages, 1 / F_REF, LINEAR_SPAN * window)
    if not threshold:
        return {"gain": measured, "offsets": offsets, "averages": averages}

    # sampler threshold by bisection, reusing any offset the sweep ran
    swept = {offset: result["late_v"] for offset, result in zip(offsets, results)}

    def late(offset):
        level = swept[offset] if offset in swept else job(offset, decision=True)()["late_v"]
        return level > setup["vdd"] / 2
    low, high = -THRESHOLD_SPAN, THRESHOLD_SPAN
    decisions = dict(zip((low, high), parallel([lambda: late(low), lambda: late(high)])))
    if decisions[low] or not decisions[high]:
        raise BenchError(f"sampler decision does not turn from early to late within "
                         f"+-{THRESHOLD_SPAN * 1e12:.0f} ps")
    for _ in range(THRESHOLD_STEPS):
        middle = (low + high) / 2
        decisions[middle] = late(middle)
        low, high = (low, middle) if decisions[middle] else (middle, high)
    points = sorted(decisions)
    threshold = detector.threshold(points, [int(decisions[p]) for p in points])
    return {"gain": measured, "offsets": offsets, "averages": averages,
            "threshold": threshold, "resolution": high - low}


# ---------------------------------------------------------------- ring noise
def isf(setup, temp, current, frequency):
    period = 1 / frequency
    kick_period = 2 * period + period / KICKS
    stop = RING_SETTLE + period / 3 + KICKS * kick_period + 2 * period
    amplitude = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    base = {"band": NOISE_BAND, "ictl_set": current, "tstep": period / KICK_STEPS, "tstop": stop,
            "kick_start": RING_SETTLE + period / 3, "kick_width": KICK_WIDTH, "kick_period": kick_period}

    def job(name, amp):
        return lambda: run(setup, "isf.sp", name, temp, {**base, "kick_amp": amp})
    parallel([job("isf_free", 0.0), job("isf_kicked", amplitude)])
    free = read_wave(Path(setup["workdir"]) / "isf_free" / "isf_wave.txt")
    kicked = read_wave(Path(setup["workdir"]) / "isf_kicked" / "isf_wave.txt")
    reference = noise.rising_crossings(free["time"], free["v(p0)"] - free["v(p5)"])
    edges = noise.rising_crossings(kicked["time"], kicked["v(p0)"] - kicked["v(p5)"])
    kicks = base["kick_start"] + kick_period * np.arange(KICKS)
    phases, sensitivity, measured_period = noise.kick_sensitivity(reference, edges, kicks, KICK_CHARGE)
    return {"phases": phases, "isf": sensitivity, "period": measured_period, "free": free,
            "reference": reference}


def read_wave(path):
    if not path.is_file():
        raise BenchError(f"{path}: no waveform written")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path}: too few lines")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: columns do not match the header or hold a non-number")
    return {name: data[:, i] for i, name in enumerate(names)}


def read_noise(path):
    """Frequency, input-referred total and each device's output noise from wrdata.

    Names of the kit's resistors hold spaces, so a header word that opens no
    new vector continues the last name.
    """
    if not path.is_file():
        raise BenchError(f"{path}: no noise spectrum written")
    lines = path.read_text().splitlines()
    names = []
    for word in lines[0].split():
        if names and not word.startswith(("onoise_", "inoise_", "frequency")):
            names[-1] += " " + word
        else:
            names.append(word)
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or len(data) < 10 or data.shape[1] != len(names):
        raise BenchError(f"{path}: columns do not match the header")
    known = set(names)
    devices = {}
    for index, name in enumerate(names):
        if not name.startswith("onoise_n."):
            continue
        last = name.rsplit(".", 1)[-1]
        parts = [p for p in range(len(last)) if last[p] == "_"]
        head = name[: len(name) - len(last)]
        if any(head + last[:p] in known for p in parts):
            continue
        devices[name[len("onoise_n."):]] = data[:, index]
    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if needed not in known:
            raise BenchError(f"{path}: no {needed}")
    frequency = data[:, 0]
    scale = (data[:, names.index("inoise_spectrum")] / data[:, names.index("onoise_spectrum")]) ** 2
    if not devices or not np.all(np.isfinite(scale)):
        raise BenchError(f"{path}: no device noise or a non-finite transfer")
    return frequency, scale, devices


def grouped(scale, devices, prefixes=None, excluded=()):
    """Input-referred current density (A^2/Hz) of the devices whose path starts with a prefix."""
    total = 0.0
    for name, density in devices.items():
        if prefixes is not None and not name.startswith(prefixes):
            continue
        if name.startswith(excluded):
            continue
        total = total + density ** 2 * scale
    if isinstance(total, float):
        raise BenchError(f"no device noise under {prefixes}")
    return total


BAND_LINES     = ("band0", "band1", "band2")
DECODER_LINES  = tuple(f"t{k}" for k in range(1, 8))


def vco_roles(netlist):
    """Group of each MOSFET drawn directly in the vco subcircuit, by the nets it touches.

    A drawn ring's extraction names its devices X0, X1 and so on, flat, but
    keeps the schematic's net names, so the replica amplifier (xa), replica
    cells (xr), reference load (xmr) and decoder (xd) are found by their
    nets. The ring's own devices get no group.
    """
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"^\.subckt vco .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError("no vco subcircuit in the netlist")
    lines = []
    for line in body.group(0).splitlines()[1:]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    roles = {}
    for line in lines:
        words = line.split("$", 1)[0].lower().split()
        if len(words) < 6 or words[0][0] != "x" or not words[5].startswith(("sg13_lv_", "sg13_hv_")):
            continue
        drain, gate, source = words[1:4]
        touched = {drain, gate, source}
        if touched & {"amid", "atail"}:
            role = "xa"
        elif touched & {"rep", "rtail"}:
            role = "xr"
        elif gate == "ictl" and "ictl" in (drain, source) and words[5].endswith("pmos"):
            role = "xmr"
        elif (gate in BAND_LINES or {drain, source} & set(DECODER_LINES)
              or any(net.startswith("xd") for net in (drain, source))):
            role = "xd"
        else:
            role = ""
        roles[words[0]] = (role, drain, gate, source)
    if not any(role == "xa" for role, *_ in roles.values()):
        raise BenchError("no replica amplifier device in the vco subcircuit")
    return roles


def with_roles(devices, roles):
    """Noise by device, each vco device's path led by its group, as the schematic's names are."""
    named = {}
    for name, density in devices.items():
        parts = name.split(".")
        if len(parts) > 2 and parts[0] == "xvco" and roles.get(parts[1], ("",))[0]:
            name = ".".join(["xvco", roles[parts[1]][0]] + parts[1:])
        named[name] = density
    return named


def replica_inputs(roles):
    """The replica amplifier's input devices, gate on ictl between vbn and atail."""
    found = sorted(name for name, (role, drain, gate, source) in roles.items()
                   if role == "xa" and gate == "ictl" and {drain, source} == {"vbn", "atail"})
    if not found:
        raise BenchError("no replica amplifier input between vbn and atail in the vco subcircuit")
    return found


def ring_noise(setup, temp, current, sensitivity):
    free, reference = sensitivity["free"], sensitivity["reference"]
    period = sensitivity["period"]
    start = reference[-3]
    phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    holds = {k: [] for k in range(RING_NODES)}
    for phase in phases:
        moment = start + phase * period
        for k in range(RING_NODES):
            holds[k].append(float(np.interp(moment, free["time"], free[f"v(p{k})"])))
    point = {"band": NOISE_BAND, "ictl_set": current}
    indices = list(range(BIAS_POINTS))
    shares = [s for s in (indices[i::WORKERS] for i in range(WORKERS)) if s]

    def job(index, share):
        def call():
            control = [f"compose hold{k} values " + " ".join(f"{holds[k][i]:.9g}" for i in share)
                       for k in range(RING_NODES)]
            folder = Path(setup["workdir"]) / f"ring_noise_{index}"
            for old in folder.glob("noise_point_*"):
                old.unlink()
            run(setup, "ring_noise.sp", f"ring_noise_{index}", temp, point, control)
            return [read_noise(folder / f"noise_point_{n}") for n in range(len(share))]
        return call
    by_share = parallel([job(i, s) for i, s in enumerate(shares)])
    spectra = {}
    for share, result in zip(shares, by_share):
        spectra.update(zip(share, result))
    results = [spectra[i] for i in indices]
    roles = vco_roles(setup["netlist"])
    sources = [source(frequency, grouped(scale, with_roles(devices, roles), excluded=RING_EXCLUDED))
               for frequency, scale, devices in results]
    return phases, sources


def source(frequency, density):
    """A noise source as the model takes it: the simulated spectrum and its
    white and flicker fit, which stands in outside the simulated band."""
    white, flicker = noise.white_flicker_fit(frequency, density)
    return {"frequency": [float(f) for f in frequency], "density": [float(d) for d in density],
            "white": white, "flicker": flicker}


def control_noise(setup, temp):
    """Control sources as currents into ictl (A^2/Hz), and the replica
    path's devices as their noise at vbn (V^2/Hz)."""
    run(setup, "ctl_noise.sp", "ctl_noise", temp, {"band": NOISE_BAND, "code": 128})
    folder = Path(setup["workdir"]) / "ctl_noise"
    roles = vco_roles(setup["netlist"])
    frequency, scale, devices = read_noise(folder / "noise_point.txt")
    devices = with_roles(devices, roles)
    groups = {name: source(frequency, grouped(scale, devices, prefixes))
              for name, prefixes in CONTROL_GROUPS.items()}
    frequency, _, devices = read_noise(folder / "noise_vbn.txt")
    return groups, source(frequency, grouped(1.0, with_roles(devices, roles), REPLICA_GROUP))


# ---------------------------------------------------------------- measurement
def measure(setup, full=True):
    """Block figures of the corner, as the model's parameter dictionary.

    setup holds header, netlist, workdir, corner, temp and vdd. With full
    False only what the phase-step prediction needs is run: the tuning at the
    corner's temperature, the pump and the detector sweep.
    """
    temp = setup["temp"]
    table, currents, voltages = tuning_table(setup, temp, CODES)
    params = {"corner": setup["corner"], "kind": netlist_kind(setup["netlist"]), "source": "benches/model.py",
              "temp": temp, "f_ref_hz": F_REF, "codes": list(CODES),
              "tuning": {str(temp): table}, "currents": {str(temp): currents},
              "vctl": voltages}
    for end, (end_table, end_currents) in (ramp_tables(setup, temp, table) if full else {}).items():
        params["tuning"][str(end)] = end_table
        params["currents"][str(end)] = end_currents
    if full:
        lock_bands(setup, params, table)
        params["dac_step"] = {str(t): dac_steps(setup, t) for t in lock_temps(temp)}
    for end in END_TEMPS:
        if end == temp:
            params["tuning"][str(end)] = table
            params["currents"][str(end)] = currents

    pump = pump_currents(setup, temp, voltages[128])
    pump["i_ctl"] = currents[128]
    params["pump"] = pump

    band, code = pll.lock_point(params, temp, pll.NOMINAL_N)
    window = 1 / (5 * pll.NOMINAL_N * F_REF)
    sweep = detector_sweep(setup, temp, voltages[128], window)
    params["detector"] = {"gain": sweep["gain"], "offsets": sweep["offsets"], "averages": sweep["averages"]}
    params["sampler_offset_s"] = sweep["threshold"]
    params["sampler_resolution_s"] = sweep["resolution"]

    params["lock_point"] = {"band": band, "code": code}
    if not full:
        return params

    frequency = table[NOISE_BAND][128]
    sensitivity = isf(setup, temp, currents[128], frequency)
    phases, sources = ring_noise(setup, temp, currents[128], sensitivity)
    params["ring"] = {"band": NOISE_BAND, "code": 128, "i_ctl": currents[128],
                      "slope": pll.local_slope(params, temp, NOISE_BAND, 128),
                      "isf_phases": sensitivity["phases"].tolist(), "isf": sensitivity["isf"].tolist(),
                      "period": sensitivity["period"], "bias_phases": phases.tolist(),
                      "spectra": sources, "nodes": RING_NODES}
    params["control"], vbn_noise = control_noise(setup, temp)
    replica = replica_sensitivity(setup, temp, currents[128], frequency)
    params["replica"] = {**vbn_noise, "sensitivity_per_v": replica["per_vbn"],
                         "offset_sensitivity_per_v": replica["per_offset"], "offsets_v": replica["offsets"],
                         "frequencies_hz": replica["frequencies"], "vbn_v": replica["vbn"]}
    return params


def phase_step_share(params, band, code, n_div, i_ctl=None):
    """The model's share of a phase step removed per reference cycle.

    params comes from measure(setup) at the same corner, band and code are
    the transistor run's, and i_ctl (A) its control current if known.
    """
    return pll.phase_step_share(params, band, code, n_div, i_ctl)


# ---------------------------------------------------------------- lock time
def plant_file(params, path, temp=None):
    """The per-cycle plant's parameters at temp, as agreed with the logic's runner.

    The pump's shares of the control current, the detector's gain and the
    sampler's threshold are the corner's own at every temperature; the ring
    and the DAC's line steps are those measured at temp.
    """
    temp = params["temp"] if temp is None else temp
    bands = [[params["tuning"][str(temp)][b][c] for c in CODES] for b in BANDS]
    slope = pll.local_slope(params, temp, params["lock_point"]["band"], 128)
    corner = params["corner"] if temp == params["temp"] else f"{params['corner']} at {temp} C"
    data = {"corner": corner, "kind": params.get("kind", "schematic"), "source": params["source"],
            "f_ref_hz": F_REF, "codes": list(CODES), "bands": bands, "slope": slope,
            "pump_fraction": params["pump"]["ich"] / params["pump"]["i_ctl"],
            "pump_fraction_acq": params["pump"]["ich_acq"] / params["pump"]["i_ctl"],
            "detector_gain_ratio": pll.gain_ratio(params),
            "sampler_offset_s": params["sampler_offset_s"],
            "sampler_noise_s": params.get("sigma_s", 0.0)}
    step = params.get("dac_step", {}).get(str(temp))
    if step is not None:
        data["dac_step"] = {"grid_s": step["grid_s"], "lines": step["lines"]}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return path


def lock_time(params, workdir, temp=None):
    """Worst lock time (us) and lock drops of the lock sweep at temp."""
    if not LOCK_TIME.is_file():
        raise BenchError(f"{LOCK_TIME} is missing, so the lock time can't be run")
    temp = params["temp"] if temp is None else temp
    folder = Path(workdir) / f"lock_time_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    path = plant_file(params, folder / "plant.json", temp)
    result = subprocess.run([sys.executable, str(LOCK_TIME), "--params", str(path), "--work", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "lock_time.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"lock_time.py failed ({result.returncode}), see {folder.name}/lock_time.log")
    values = read_values(result.stdout, ["lock_time_us", "lock_drops"], "lock_time.py")
    notes = [line for line in result.stdout.splitlines() if line.startswith("#")]
    return values["lock_time_us"], int(values["lock_drops"]), notes


def lock_sweeps(params, workdir):
    """The lock sweep at every lock temperature, by temperature."""
    return {temp: lock_time(params, workdir, temp) for temp in lock_temps(params["temp"])}


# ---------------------------------------------------------------- report
def report(params, figures, headroom, sweeps):
    ideal = pll.loop_ideal(params)
    replica = params["replica"]
    lines = [
        "# jitter_ps is an estimate from the ring's ISF and .noise device noise, since ngspice has",
        "# no periodic noise analysis and its devices are silent in transient",
        f"jitter_ps = {figures['jitter'] * 1e12:.3f}",
        f"bandwidth_mhz = {figures['bandwidth'] / 1e6:.4f}",
        f"bandwidth_total_mhz = {figures['bandwidth_total_1'] / 1e6:.4f}",
        f"bandwidth_total_half_sigma_mhz = {figures['bandwidth_total_0.5'] / 1e6:.4f}",
        f"peaking_db = {figures['peaking']:.3f}",
        f"ramp_headroom_lsb = {headroom['least']:.2f}",
        f"detector_gain_ua_per_rad = {params['detector']['gain'] * 1e6:.4f}",
        f"ideal_gain_ua_per_rad = {ideal * 1e6:.4f}",
        f"replica_dlnf_dvbn_per_v = {replica['sensitivity_per_v']:.4f}",
        f"replica_dlnf_doffset_per_v = {replica['offset_sensitivity_per_v']:.4f}",
    ]
    if sweeps is not None:
        own, ends, drops = lock_figures(sweeps, params["temp"])
        lines.append(f"lock_time_us = {own:.3f}")
        lines.append(f"lock_time_ends_us = {ends:.3f}")
        lines.append(f"lock_drops = {drops}")
        for temp, (worst, dropped, notes) in sweeps.items():
            lines.append(f"# lock sweep at {temp} C: worst {worst:.2f} us, lock dropped {dropped} times")
            lines += notes
        lines += dac_step_lines(params)
    for name, value in figures["jitter_by_source"].items():
        lines.append(f"jitter_{name}_ps = {value * 1e12:.3f}")
    lines.append("# each source's simulated spectrum is integrated on its own points; the white and flicker fit")
    lines.append("# stands in only outside the simulated band, 1 kHz to 1 GHz")
    lines.append("# not included: reference, detector, sampler and divider noise")
    lines.append(f"# sampler sigma {figures['sigma'] * 1e12:.2f} ps at N = {pll.NOMINAL_N}, floored at 2 ps")
    lines.append(f"# peaking_db is the worst over N at 0.5, 1 and 2 sigma: {figures['peaking_0.5']:.3f}, "
                 f"{figures['peaking_1']:.3f} and {figures['peaking_2']:.3f} dB")
    lines.append(f"# whole loop's -3 dB point, widest over N: {figures['bandwidth_total_0.5'] / 1e6:.3f} MHz at "
                 f"0.5 sigma (N = {figures['bandwidth_total_0.5_n']}), {figures['bandwidth_total_1'] / 1e6:.3f} MHz "
                 f"at 1 sigma (N = {figures['bandwidth_total_1_n']}), {figures['bandwidth_total_2'] / 1e6:.3f} MHz "
                 f"at 2 sigma; proportional path alone {figures['bandwidth'] / 1e6:.3f} MHz at N = "
                 f"{figures['bandwidth_n']}")
    for n, point in figures["points"].items():
        lines.append(f"# N = {n}: band {point['band']}, code {point['code']:.1f}, share {point['share']:.4f}, "
                     f"sigma {point['sigma'] * 1e12:.2f} ps, bandwidth {point['bandwidth'] / 1e6:.3f} MHz, "
                     f"whole loop {point['bandwidth_total_0.5'] / 1e6:.3f} / {point['bandwidth_total_1'] / 1e6:.3f} MHz "
                     f"at 0.5 / 1 sigma, peaking {point['peaking_0.5']:.3f} / {point['peaking_1']:.3f} dB, "
                     f"LSB {point['lsb'] * 100:.4f} %")
    pump = params["pump"]
    lines.append(f"# Ich {pump['ich'] * 1e6:.3f} uA (up {pump['ich_up'] * 1e6:.3f}, down {pump['ich_down'] * 1e6:.3f}), "
                 f"acquisition {pump['ich_acq'] * 1e6:.3f} uA, I_ctl {pump['i_ctl'] * 1e6:.3f} uA at code 128, "
                 f"alpha {pll.alpha(params):.4f}")
    lines.append("# replica path: offsets " + ", ".join(f"{v * 1e3:+.1f}" for v in replica["offsets_v"])
                 + " mV at the amplifier's input gave the ring "
                 + ", ".join(f"{f / 1e6:.3f}" for f in replica["frequencies_hz"]) + " MHz with vbn at "
                 + ", ".join(f"{v * 1e3:.2f}" for v in replica["vbn_v"]) + " mV")
    lines.append(f"# sampler threshold {params['sampler_offset_s'] * 1e12:.2f} ps "
                 f"(within {params['sampler_resolution_s'] * 1e12:.1f} ps)")
    lines += filter_lines(params, CLOSED_CURRENTS.get(HOT_TEMP))
    for end in END_TEMPS:
        if end != params["temp"]:
            bands = sorted(int(b) for b in params["tuning"][str(end)])
            lines.append(f"# ramp table at {end} C: bands {bands[0]} to {bands[-1]}, codes "
                         + " and ".join(str(c) for c in END_CODES) + " run")
    for name in ("cold_to_hot", "hot_to_cold"):
        least, (target, band, first, last) = headroom[name]
        lines.append(f"# ramp {name}: {least:.1f} LSB at {target / 1e6:.2f} MHz, band {band}, "
                     f"code {first:.1f} then {last:.1f}")
    return lines


def lock_figures(sweeps, own):
    """Lock time at the corner's own temperature, the worst at the others, and every drop."""
    ends = [temp for temp in sweeps if temp != own]
    if own not in sweeps or not ends:
        raise BenchError(f"lock sweeps at {sorted(sweeps)} C lack the corner's {own} C or another end")
    return sweeps[own][0], max(sweeps[temp][0] for temp in ends), sum(result[1] for result in sweeps.values())


def dac_step_lines(params):
    """Each DAC line's time to 63% of its move at every lock temperature."""
    lines = []
    for temp, step in params.get("dac_step", {}).items():
        t63 = step["t63_s"]
        slowest = max(value for line in t63.values() for value in line.values())
        lines.append(f"# DAC line steps at {temp} C, 63% of the move (ns, rise/fall): " + ", ".join(
            f"{line} {t63[line]['rise'] * 1e9:.1f}/{t63[line]['fall'] * 1e9:.1f}" for line in t63)
            + f"; LSB {step['lsb_a'] * 1e6:.3f} uA")
        lines.append(f"dac_step_t63_{temp.replace('-', 'm')}_ns = {slowest * 1e9:.2f}")
    return lines


def filter_lines(params, closed):
    """The hot DAC table read with the bias filter's bypass closed and open."""
    opened = params["currents"].get(str(HOT_TEMP))
    if not closed or not opened:
        raise BenchError(f"no DAC table at {HOT_TEMP} C with the bypass both closed and open")
    lines = []
    shifts = []
    for code in sorted(opened, key=int):
        if int(code) not in closed:
            raise BenchError(f"no closed-bypass reading at code {code} and {HOT_TEMP} C")
        before, after = closed[int(code)], opened[code]
        shifts.append(100 * (after - before) / before)
        lines += [f"dac_hot_closed_c{code}_ua = {before * 1e6:.4f}",
                  f"dac_hot_open_c{code}_ua = {after * 1e6:.4f}"]
    worst = max(shifts, key=abs)
    lines.append(f"dac_hot_filter_shift_pct = {worst:.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, help="also write the measured parameters here as JSON")
    args = parser.parse_args(argv)
    missing = [n for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(n)]
    if missing:
        print(f"model.py: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    global WORKERS
    failure = None
    lines = []
    try:
        WORKERS = bench_workers(WORKERS)
        setup = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                 "workdir": os.environ["SIGNOFF_DIR"],
                 "corner": os.environ.get("SIGNOFF_CORNER", "unnamed"),
                 "temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"])}
        if setup["temp"] == int(setup["temp"]):
            setup["temp"] = int(setup["temp"])
        params = measure(setup)
        figures = pll.figures(params)
        params["sigma_s"] = figures["sigma"]
        headroom = pll.ramp_headroom(params)
        saved = json.dumps(params, indent=1, default=float) + "\n"
        (Path(setup["workdir"]) / "model_params.json").write_text(saved)
        if args.params:
            args.params.write_text(saved)
        try:
            sweeps = lock_sweeps(params, setup["workdir"])
        except (BenchError, OSError) as error:
            sweeps, failure = None, error
        lines = report(params, figures, headroom, sweeps)
    except (BenchError, ModelError, CoresError, OSError, KeyError, ValueError) as error:
        failure = error
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for line in lines:
        print(line)
    for deck, seconds in sorted(DECK_CPU.items()):
        print(f"# {deck}: {seconds / 60:.2f} CPU-minutes")
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    if failure is not None:
        print(f"model.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
