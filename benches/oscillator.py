# ---------------------------------------------------------------------------
# oscillator.py: ring frequency over bands and DAC codes
# ---------------------------------------------------------------------------
import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from measure.bands import CODES, END_CODES, band_table  # noqa: E402
from measure.edges import crossings  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402
from lib.cores import bench_workers  # noqa: E402

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICEINIT = ROOT / "benches" / "lib" / "spiceinit"

BANDS = tuple(range(8))
# The start check and the band sweeps are independent runs.
WORKERS = 2
F_TOP = 1.1e9
RATIO = 1.13
# The first sweep's band windows assume a wider step than the bank's 1.13, since
# the bands spread to about 1.146 apart at ss, 1.14 V and -40 C.
FIRST_RATIO = 1.16
DAC_SPAN = 0.54
SLOPE = 0.8
MARGIN = 1.1
FIRST_SPREAD = 1.8
# 30 points a period at the run's fastest band read bands 4 to 7 0.11 to 0.16%
# lower than 40 do, for 12% fewer Newton iterations (code 255, typ and -40 C).
POINTS_PER_CYCLE = 30
# The probe only sizes the sweeps' windows, which carry a 10% margin.
PROBE_POINTS = 15
WINDOW_CYCLES = 2
SEGMENT_CYCLES = 1.5
TAPS = ("lead", "main", "lag", "cnt")
LEAST_PERIODS = 3
# The kick leaves the control node settling with its 3 ns pole. A 1.5-period
# window from 4 ns read band 7 at code 0 0.25% fast at typ and -40 C.
T_SETTLE = 6e-9
T_SEGMENT_SETTLE = 0.7e-9
T_START = 200e-9
START_WINDOW = 25e-9
START_EDGES = 3
START_POINTS = 10
# trtol 20 left the ring starting at 50.2 ns against 50.3 ns at typ and -40 C,
# with half of the Newton iterations.
START_TRTOL = 20
T_RELEASE = 0.5e-9
T_EDGE = 0.1e-9
KICK = 300e-6
T_KICK = 0.1e-9
NOISE_KICK = 20e-6
NOISE_WIDTH = 0.4e-9
NOISE_PERIOD = 5e-9
PERIOD_SPREAD = 0.01
GAP_PERIODS = 1.2
# Supply pushing at a fixed band and code, from runs at the corner's supply
# and PUSH_STEP either side, which share one time step. The step still moves
# the figure: 40 points a period read 0.145% per 100 mV at typ and -40 C and
# 0.489% at slow and 125 C, where 60 points read 0.161% and 0.474%.
PUSH_BAND = 4
PUSH_CODE = 128
PUSH_STEP = 0.05
PUSH_POINTS = 40
PUSH_CYCLES = 4
PUSH_PARTS = ("both", "ring", "control")
# specification's supply range, for the printed pushing inside it
SUPPLY_LOW = 1.14
SUPPLY_HIGH = 1.26


class BenchError(RuntimeError):
    """A simulation or measurement of the bench that failed."""


# ---------------------------------------------------------------- deck
def _bits(value, width):
    return [(value >> k) & 1 for k in range(width - 1, -1, -1)]


def _levels(band, code):
    levels = {f"band{k}": bit for k, bit in zip((2, 1, 0), _bits(band, 3))}
    levels.update({f"code{7 - k}": bit for k, bit in enumerate(_bits(code, 8))})
    levels.update({f"sub{k}": 0 for k in range(8)})
    return levels


def _has_stdcells(netlist):
    try:
        text = Path(netlist).read_text(errors="replace").lower()
    except OSError:
        return False
    return ".subckt sg13g2_inv_1 " in text


def run_timing(fastest, slowest):
    """Largest time step and stop time for a run between two frequencies.

    The step gives PROBE_POINTS at the fastest, and the window after
    T_SETTLE holds WINDOW_CYCLES at the slowest.
    """
    return 1 / (PROBE_POINTS * fastest), T_SETTLE + WINDOW_CYCLES / slowest


def sweep_timing(expected):
    """Segment starts, largest step and stop time for bands run one after another.

    expected lists (band, Hz) in run order. The first segment holds T_SETTLE
    after the kick, every later one T_SEGMENT_SETTLE and one period after its
    band change, and each then SEGMENT_CYCLES periods at the frequency less
    MARGIN. The ring's first period after a band change runs about 1% short.
    """
    if not expected:
        raise BenchError("a sweep needs at least one band")
    starts = []
    now = 0.0
    for index, (band, frequency) in enumerate(expected):
        settle = T_SETTLE if index == 0 else T_SEGMENT_SETTLE + MARGIN / frequency
        starts.append((band, now, now + settle))
        now += settle + SEGMENT_CYCLES * MARGIN / frequency
    step = 1 / (POINTS_PER_CYCLE * MARGIN * max(f for _, f in expected))
    return starts, step, now


def _band_source(name, bit_of, segments, vdd):
    """PWL of one band bit over segments [(band, start, measure_from), ...]."""
    level = vdd * bit_of(segments[0][0])
    points = [(0.0, level)]
    for band, start, _ in segments[1:]:
        new = vdd * bit_of(band)
        if new != level:
            points += [(start, level), (start + T_EDGE, new)]
            level = new
    if len(points) == 1:
        return f"V{name} {name}_drive 0 {level:.4f}"
    return f"V{name} {name}_drive 0 PWL(" + " ".join(f"{a:.4e} {b:.4f}" for a, b in points) + ")"


def deck(header, netlist, code, segments, step, stop, wave, vdd, control_current=None,
         start="kick", offset=0.0, control_offset=None):
    """ngspice deck of one run at one DAC code over the bands of segments.

    segments lists (band, start, measure_from) in time order, and the band
    bits switch at each start. With start="kick" the run starts from the
    operating point and a short current pulse sets the ring off. With
    start="reset" rst_n is released (or the bench current ramped) after the
    operating point, and a small pulse every NOISE_PERIOD stands in for the
    device noise that starts a real ring. With control_current (A) the ictl
    node is sunk by a kit NMOS mirror from an ideal bench current in place of
    bias and idac, for sizing runs. offset (V) moves the supply and every
    input's high level from vdd. control_offset, where given, moves the bias
    and DAC's own supply (vddc) and their inputs instead, while offset then
    moves only the ring, taps and their loads.
    """
    if start not in ("kick", "reset"):
        raise BenchError(f"start {start!r} is neither 'kick' nor 'reset'")
    if not segments:
        raise BenchError("a run needs at least one band segment")
    levels = _levels(segments[0][0], code)
    # The supply stays a parameter expression, because the operating point at
    # typ and -40 C failed with the same value written as a number.
    split = control_offset is not None
    if not split:
        control_offset = offset
    rail = _rail(offset)
    control_rail = _rail(control_offset)
    control_vdd = vdd + control_offset
    vdd = vdd + offset
    control_node = "vddc" if split else "vdd"
    lines = [
        "oscillator bands and codes",
        f".include {header}",
    ]
    if not _has_stdcells(netlist):
        lines.append(f".include {STDCELLS}")
    lines += [
        f".include {netlist}",
        "",
        "* supply and static inputs",
        f"VDD vdd 0 {rail}",
    ]
    if split:
        lines.append(f"VDDC vddc 0 {control_rail}")

    # inputs through 1 k, as from a register's output
    for name, bit in levels.items():
        if name.startswith("band"):
            k = int(name[4:])
            lines.append(_band_source(name, lambda band, k=k: (band >> k) & 1, segments, vdd))
        else:
            lines.append(f"V{name} {name}_drive 0 {control_vdd * bit:.4f}")
        lines.append(f"R{name} {name} {name}_drive 1k")

    lines.append("")
    release = f"PWL(0 0 {T_RELEASE:.3e} 0 {T_RELEASE + T_EDGE:.3e} {{}})"
    if control_current is None:
        rst = release.format(control_rail) if start == "reset" else control_rail
        lines += [
            "* control current",
            f"VRST rst_drive 0 {rst}",
            "Rrst_n rst_n rst_drive 1k",
            f"Xbias {control_node} 0 rst_n ibias bias",
            f"Xidac {control_node} 0 ibias code7 code6 code5 code4 code3 code2 code1 code0",
            "+ sub7 sub6 sub5 sub4 sub3 sub2 sub1 sub0 ictl idac",
            "XWibias ibias 0 cparasitic c=15f",
            "* The operating point is taken with the bias filter's bypass closed, and",
            "* every run ends before the bypass lets go.",
            ".ic v(xbias.settle)=0",
        ]
    else:
        value = f"{control_current:.6e}"
        source = release.format(value) if start == "reset" else value
        lines += [
            "* control current from a bench mirror",
            f"ICTL {control_node} cmir {source}",
            "XMCA cmir cmir 0 0 sg13_lv_nmos w=10u l=1u ng=2",
            "XMCB ictl cmir 0 0 sg13_lv_nmos w=10u l=1u ng=2",
        ]

    lines += [
        "",
        "* oscillator and taps",
        "Xvco vdd 0 ictl band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vco",
        "Xtaps vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 lead main lag cnt taps",
        "",
        "* next stages and routes",
        "XMPUMP pump_d ictl vdd vdd sg13_lv_pmos w=18.2857u l=0.26u ng=4",
        "XMPUMPD pump_d pump_d 0 0 sg13_lv_nmos w=2u l=4u m=8",
        "XWictl ictl 0 cparasitic c=25f",
        "XLlead lead_l lead vdd 0 sg13g2_inv_1",
        "XLmain main_l main vdd 0 sg13g2_inv_1",
        "XLspine spine_l main vdd 0 sg13g2_inv_1",
        "XLlag lag_l lag vdd 0 sg13g2_inv_1",
        "XLcnt cnt_l cnt vdd 0 sg13g2_inv_4",
        "XWlead lead 0 cparasitic c=12f",
        "XWmain main 0 cparasitic c=15f",
        "XWlag lag 0 cparasitic c=12f",
        "XWcnt cnt 0 cparasitic c=12f",
        "",
    ]
    if start == "kick":
        lines += [
            "* A short current pulse out of p0 sets the ring off at once. An .ic on the",
            "* ring costs the operating point twice the iterations.",
            f"IKICK p0 0 PWL(0 0 {T_EDGE:.3e} {KICK:.3e} {T_EDGE + T_KICK:.3e} {KICK:.3e} "
            f"{2 * T_EDGE + T_KICK:.3e} 0)",
            "",
        ]
    else:
        release = f"{T_RELEASE:.3e}"
        lines += [
            "* Noise stand-in, since the devices are silent in a transient. The kicks are",
            "* raised-cosine bumps from a B source, because a PULSE source's corners are",
            "* breakpoints that cut the time step at every kick.",
            f".func kick_phase(t) {{t - {NOISE_PERIOD:.3e} * floor(t / {NOISE_PERIOD:.3e})}}",
            f"BNOISE p0 0 I = u(time - {release}) * (kick_phase(time - {release}) < "
            f"{NOISE_WIDTH:.3e} ? {NOISE_KICK / 2:.3e} * (1 - cos(2 * pi * "
            f"kick_phase(time - {release}) / {NOISE_WIDTH:.3e})) : 0)",
            "",
        ]
    # The operating point goes straight to gmin stepping, because the first plain
    # Newton solve never converges here and gmin and source stepping both start
    # again from zero, so the solution is unchanged. The start run only counts
    # edges, so its step is set by its limit rather than the truncation error.
    options = "method=trap klu noopiter" + (f" trtol={START_TRTOL}" if start == "reset" else "")
    lines += [
        f".options {options}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {step:.3e} {stop:.3e} 0 {step:.3e}",
        f"wrdata {wave} " + " ".join(f"v({tap})" for tap in TAPS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _rail(offset):
    return "{vdd}" if offset == 0 else f"{{vdd{offset:+.4f}}}"


# ---------------------------------------------------------------- runs
def _run(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered \
                or "timestep too small" in lowered:
            raise BenchError(f"{name}: {line.strip()}")


def segment_frequency(wave, vdd, t_start, t_stop):
    """Ring frequency in Hz from the taps' edges between t_start and t_stop.

    Every tap and edge direction with two edges in the window gives periods,
    at least LEAST_PERIODS in all, and the frequency is the inverse of their
    mean. The four taps' edges lie spread over the cycle, so a window of 1.5
    periods holds at least three such periods. A tap with no edge for over
    GAP_PERIODS periods at either end of the window means the ring has stopped.
    """
    data = read_wrdata(wave, TAPS)
    keep = (data["time"] >= t_start) & (data["time"] <= t_stop)
    name = Path(wave).name
    streams = [crossings(data["time"][keep], data[tap][keep], vdd / 2, direction)
               for tap in TAPS for direction in ("rise", "fall")]
    periods = np.concatenate([np.diff(edges) for edges in streams])
    if len(periods) < LEAST_PERIODS:
        raise MeasureError(f"{name}: {len(periods)} whole periods of the taps from "
                           f"{t_start * 1e9:.2f} to {t_stop * 1e9:.2f} ns, "
                           f"at least {LEAST_PERIODS} are needed")
    mean = float(np.mean(periods))
    spread = float(np.sqrt(np.mean((periods - mean) ** 2)))
    if spread > PERIOD_SPREAD * mean:
        raise MeasureError(f"{name}: periods spread {100 * spread / mean:.2f}% rms, "
                           "so the ring has not settled")
    for (tap, direction), edges in zip([(t, d) for t in TAPS for d in ("rise", "fall")], streams):
        if len(edges) == 0 or max(edges[0] - t_start, t_stop - edges[-1]) > GAP_PERIODS * mean:
            raise MeasureError(f"{name}: no {direction} edge of {tap} for over {GAP_PERIODS} "
                               f"periods in the window from {t_start * 1e9:.2f} ns, "
                               "so the ring has stopped")
    return 1 / mean


def _prepare(header, netlist, workdir, vdd):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # Runs side by side share the folder, so an equal start-up file is left in
    # place rather than truncated under a starting ngspice.
    init = workdir / ".spiceinit"
    if not init.is_file() or init.read_bytes() != SPICEINIT.read_bytes():
        shutil.copy(SPICEINIT, init)
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()
    for path in (header, netlist, STDCELLS):
        if not path.is_file():
            raise BenchError(f"no such file: {path}")
    if vdd is None:
        vdd = header_vdd(header)
    return header, netlist, workdir, vdd


def dac_current(code):
    """Control current at code, relative to code 0."""
    return 1 + DAC_SPAN * code / 256


def expected_frequency(top, band, code):
    """Frequency expected at band and code from the measured top (band 7, code 255)."""
    return top * FIRST_RATIO ** (band - 7) * (dac_current(code) / dac_current(255)) ** SLOPE


def next_frequency(measured, code):
    """Frequency expected at code from a band's measured {code: Hz}.

    Two measured codes give the band's own slope against the DAC current,
    one code is scaled with SLOPE.
    """
    if not measured:
        raise BenchError("no measured code to start from")
    nearest = sorted(measured, key=lambda known: abs(known - code))
    near = nearest[0]
    slope = SLOPE
    if len(nearest) > 1:
        far = nearest[1]
        slope = math.log(measured[near] / measured[far]) / \
            math.log(dac_current(near) / dac_current(far))
    return measured[near] * (dac_current(code) / dac_current(near)) ** slope


def measure_bands(header, netlist, workdir, bands=BANDS, codes=CODES, vdd=None,
                  control_current=None):
    """Main tap frequency in Hz for every band and code, as {band: {code: Hz}}.

    The top band's highest code runs first with a cautious step and window.
    Each code then gets one run that steps down through the bands, with its
    step and segments taken from the band's nearest measured codes. Bands
    only step down, so a cell's plate is only ever pulled to vss by its
    switch and never waits on its holder.
    """
    header, netlist, workdir, vdd = _prepare(header, netlist, workdir, vdd)
    first = (max(bands), max(codes))
    wave = f"osc_b{first[0]}_c{first[1]}.txt"
    (workdir / wave).unlink(missing_ok=True)
    step, stop = run_timing(F_TOP, F_TOP / FIRST_SPREAD)
    _run(workdir, "osc_probe", deck(header, netlist, first[1], [(first[0], 0.0, T_SETTLE)],
                                    step, stop, wave, vdd, control_current))
    top = segment_frequency(workdir / wave, vdd, T_SETTLE, stop) / expected_frequency(1.0, *first)

    table = {band: {} for band in sorted(bands)}
    for code in sorted(codes, reverse=True):
        order = sorted(bands, reverse=True)
        segments, step, stop = sweep_timing(
            [(band, next_frequency(table[band], code) if table[band]
              else expected_frequency(top, band, code)) for band in order])
        wave = f"osc_c{code}.txt"
        (workdir / wave).unlink(missing_ok=True)
        _run(workdir, f"osc_c{code}", deck(header, netlist, code, segments, step, stop, wave,
                                           vdd, control_current))
        ends = [start for _, start, _ in segments[1:]] + [stop]
        for (band, _, begin), end in zip(segments, ends):
            table[band][code] = segment_frequency(workdir / wave, vdd, begin, end)
    return {band: dict(sorted(row.items())) for band, row in table.items()}


def check_start(header, netlist, workdir, band=0, code=0, vdd=None, control_current=None):
    """Rising edges of main in the last START_WINDOW of a run from reset release.

    The ring gets only the small noise stand-in here, so it must grow into
    oscillation by itself as the control current comes up. Fewer than
    START_EDGES edges fail the bench.
    """
    header, netlist, workdir, vdd = _prepare(header, netlist, workdir, vdd)
    wave = workdir / "osc_start.txt"
    wave.unlink(missing_ok=True)
    step = 1 / (START_POINTS * F_TOP * RATIO ** (band - 7))
    _run(workdir, "osc_start", deck(header, netlist, code, [(band, 0.0, 0.0)], step, T_START,
                                    wave.name, vdd, control_current, start="reset"))
    data = read_wrdata(wave, TAPS)
    keep = data["time"] >= T_START - START_WINDOW
    edges = crossings(data["time"][keep], data["main"][keep], vdd / 2, "rise")
    if len(edges) < START_EDGES:
        raise MeasureError(f"{wave.name}: the ring did not start from reset release, "
                           f"{len(edges)} rising edges of main in the last "
                           f"{START_WINDOW * 1e9:.0f} ns of {T_START * 1e9:.0f} ns")
    return len(edges)


def supply_pushing(header, netlist, workdir, table, vdd=None, control_current=None,
                   part="both"):
    """Ring frequency at PUSH_BAND and PUSH_CODE at vdd and PUSH_STEP either side.

    table is the band table of the same corner, which sets the runs' step.
    part "both" moves every supply, "ring" only the ring's (bias and DAC held
    at vdd) and "control" only the bias and DAC's (ring held). Returns
    {supply: Hz} and the change per 100 mV in percent of the frequency at
    vdd, from the two outer runs.
    """
    if part not in PUSH_PARTS:
        raise BenchError(f"pushing part {part!r} is none of {', '.join(PUSH_PARTS)}")
    header, netlist, workdir, vdd = _prepare(header, netlist, workdir, vdd)
    if not table.get(PUSH_BAND):
        raise BenchError(f"no band {PUSH_BAND} in the table to set the pushing runs")
    expected = next_frequency(table[PUSH_BAND], PUSH_CODE)
    step = 1 / (PUSH_POINTS * MARGIN * expected)
    stop = T_SETTLE + PUSH_CYCLES * MARGIN / expected
    prefix = "push" if part == "both" else f"push_{part}"
    found = {}
    for index, offset in enumerate((-PUSH_STEP, 0.0, PUSH_STEP)):
        ring, control = {"both": (offset, None), "ring": (offset, 0.0),
                         "control": (0.0, offset)}[part]
        wave = f"{prefix}_{index}.txt"
        (workdir / wave).unlink(missing_ok=True)
        _run(workdir, f"{prefix}_{index}",
             deck(header, netlist, PUSH_CODE, [(PUSH_BAND, 0.0, T_SETTLE)], step, stop, wave,
                  vdd, control_current, offset=ring, control_offset=control))
        found[vdd + offset] = segment_frequency(workdir / wave, vdd + ring, T_SETTLE, stop)
    return found, pushing_pct(found, vdd)


def pushing_pct(found, vdd):
    """Frequency change per 100 mV of supply, in percent of the frequency at vdd."""
    middle = _pushing_middle(found, vdd)
    return _step_pct(found, min(found), max(found), middle)


def _pushing_middle(found, vdd):
    """The frequency at vdd, once the three runs are checked."""
    low, high = min(found), max(found)
    middle = [v for v in found if abs(v - vdd) < 1e-9]
    if len(found) != 3 or not middle or high - low < 1e-3:
        raise BenchError(f"pushing needs runs below, at and above {vdd} V, got {sorted(found)}")
    if not all(math.isfinite(f) and f > 0 for f in found.values()):
        raise BenchError("a pushing run gave no usable frequency")
    return found[middle[0]]


def _step_pct(found, low, high, middle):
    return 100 * (found[high] - found[low]) / middle * 0.1 / (high - low)


def steps_in_range(supplies, low=SUPPLY_LOW, high=SUPPLY_HIGH):
    """Adjacent pairs of the pushing runs' supplies that lie inside low to high."""
    ordered = sorted(supplies)
    inside = [v for v in ordered if low - 1e-6 <= v <= high + 1e-6]
    return [(a, b) for a, b in zip(ordered, ordered[1:]) if a in inside and b in inside]


def pushing_in_range_pct(found, vdd):
    """Largest pushing of one step inside the specification's supply range,
    signed, in percent per 100 mV of the frequency at vdd."""
    middle = _pushing_middle(found, vdd)
    steps = steps_in_range(found)
    if not steps:
        raise BenchError(f"no pushing step lies inside {SUPPLY_LOW} to {SUPPLY_HIGH} V, "
                         f"runs at {sorted(found)}")
    return max((_step_pct(found, low, high, middle) for low, high in steps), key=abs)


def sweep_codes(plot):
    """DAC codes the bench runs: both ends for the rows, five for a tuning plot."""
    return CODES if plot else END_CODES


def run_bench(places, vdd, codes, workers=1):
    """Start check, band table and supply pushing, the start check beside
    the others where two workers are given."""
    if workers < 2:
        check_start(*places, vdd=vdd)
        table = measure_bands(*places, codes=codes, vdd=vdd)
        return table, supply_pushing(*places, table, vdd=vdd)
    _prepare(*places, vdd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        start = pool.submit(check_start, *places, vdd=vdd)
        # A failed start check is the first fault to report.
        try:
            table = measure_bands(*places, codes=codes, vdd=vdd)
            pushing = supply_pushing(*places, table, vdd=vdd)
        finally:
            start.result()
        return table, pushing


def split_pushing(places, table, vdd, workers=1):
    """Pushing of the ring's supply alone and of the bias and DAC's alone,
    as {part: ({supply: Hz}, pct)}."""
    parts = ("ring", "control")
    with ThreadPoolExecutor(max_workers=max(1, min(workers, 2))) as pool:
        runs = {part: pool.submit(supply_pushing, *places, table, vdd=vdd, part=part)
                for part in parts}
        return {part: runs[part].result() for part in parts}


def header_vdd(header):
    """Supply voltage from the header's .param vdd line."""
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 4 and words[0].lower() == ".param" and words[1].lower() == "vdd" \
                and words[2] == "=":
            try:
                value = float(words[3])
            except ValueError:
                break
            if 0.5 < value < 2.0:
                return value
            break
    raise BenchError(f"{header}: no usable '.param vdd=<volts>' line")


# ---------------------------------------------------------------- report
def report_lines(table, pushing=None, parts=None):
    """The bench's figures as 'name = number' lines, frequencies in MHz.

    parts, where given, holds the split pushing runs as {part: (found, pct)}.
    """
    result = band_table(table)
    lines = []
    if pushing is not None:
        found, pct = pushing
        for supply, frequency in sorted(found.items()):
            lines.append(f"push_{round(supply * 1000)}mv_mhz = {frequency / 1e6:.4f}")
        inside = pushing_in_range_pct(found, sorted(found)[1])
        lines += [f"supply_push_signed_pct = {pct:.3f}", f"supply_push_pct = {abs(pct):.3f}",
                  f"supply_push_in_range_signed_pct = {inside:.3f}",
                  f"supply_push_in_range_pct = {abs(inside):.3f}"]
    for part, (found, pct) in (parts or {}).items():
        for supply, frequency in sorted(found.items()):
            lines.append(f"push_{part}_{round(supply * 1000)}mv_mhz = {frequency / 1e6:.4f}")
        lines.append(f"supply_push_{part}_signed_pct = {pct:.3f}")
    lines += [
        f"f_low_mhz = {result['f_low'] / 1e6:.2f}",
        f"f_high_mhz = {result['f_high'] / 1e6:.2f}",
        f"overlap_pct = {result['overlap_pct']:.2f}",
    ]
    for band, row in sorted(result["bands"].items()):
        lines += [
            f"band{band}_low_mhz = {row['low'] / 1e6:.2f}",
            f"band{band}_high_mhz = {row['high'] / 1e6:.2f}",
            f"band{band}_span_pct = {row['span_pct']:.2f}",
        ]
    for pair in result["pairs"]:
        lines.append(f"overlap{pair['lower']}{pair['upper']}_pct = {pair['overlap_pct']:.2f}")
    return lines


def child_cpu_minutes():
    """CPU minutes of every finished child process, ngspice runs included."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def plot(table, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    for band in sorted(table):
        codes = sorted(table[band])
        axes.plot(codes, [table[band][c] / 1e6 for c in codes], "o-", label=f"band {band}")
    axes.axhspan(400, 600, color="0.9", zorder=0)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(title)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", type=Path, default=os.environ.get("NEVLOCK_PLOT"))
    parser.add_argument("--split", action="store_true",
                        help="also push the ring's supply and the bias and DAC's on their own")
    args = parser.parse_args(argv)

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        print(f"oscillator.py: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed corner")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None
        places = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                  os.environ["SIGNOFF_DIR"])
        workers = bench_workers(WORKERS)
        table, pushing = run_bench(places, vdd, sweep_codes(args.plot), workers)
        parts = split_pushing(places, table, vdd, workers) if args.split else None
        lines = report_lines(table, pushing, parts)
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"oscillator.py: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"cpu_min = {child_cpu_minutes():.2f}")
    if args.plot:
        plot(table, args.plot, f"Tuning curves, {corner}, schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
