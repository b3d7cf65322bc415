# ---------------------------------------------------------------------------
# idac_step.py: DAC steps across midscale in 1/64 LSB
# ---------------------------------------------------------------------------
import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import header  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.wave import read_wrdata  # noqa: E402

FRACTION_BITS = 10
STEP_UNITS = 16                     # 1/64 LSB in accumulator units
START_CODE = 127
STOP_CODE = 129
STDCELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CARRIES = tuple(range(32, 256, 32))
CARRY_DECK = ROOT / "benches" / "idac_carry.sp"
CARRY_CODES = ROOT / "benches" / "carry_codes.spice"
CARRY_STOP = 2240e-9
LEAD_HOLD = 200e-9                  # after each 32-code jump to the code below a carry
STEP_HOLD = 60e-9                   # after each one-code step
FINAL_WINDOW = 5e-9
SETTLE_BAND = 0.25                  # LSB
SETTLE_TIME = 20e-9                 # one reference cycle
EDGE = 50e-12


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- accumulator mapping
def accumulator_fields(value):
    """Split an accumulator value (integer, LSB/1024 units) into code, thermometer count and sub7 duty."""
    if not isinstance(value, int) or value < 0 or value >= 256 << FRACTION_BITS:
        raise BenchError(f"accumulator value {value!r} outside 8.10 bits")
    code = value >> FRACTION_BITS
    fraction = value & ((1 << FRACTION_BITS) - 1)
    thermometer = fraction >> (FRACTION_BITS - 3)
    duty = (fraction & ((1 << (FRACTION_BITS - 3)) - 1)) / (1 << (FRACTION_BITS - 3))
    return code, thermometer, duty


def sub_bits(thermometer, dithered):
    if not 0 <= thermometer <= 7:
        raise BenchError(f"thermometer count {thermometer} outside 0..7")
    bits = [1 if k < thermometer else 0 for k in range(7)]
    return bits + [1 if dithered else 0]


def needed_points(values):
    points = set()
    for value in values:
        code, thermometer, duty = accumulator_fields(value)
        points.add((code, thermometer, 0))
        if duty > 0:
            points.add((code, thermometer, 1))
    return sorted(points)


def mean_currents(values, table):
    """Dither average of the two DC currents around each accumulator value."""
    means = []
    for value in values:
        code, thermometer, duty = accumulator_fields(value)
        low = table[(code, thermometer, 0)]
        high = table[(code, thermometer, 1)] if duty > 0 else low
        means.append((1 - duty) * low + duty * high)
    return means


# ---------------------------------------------------------------- figures
def step_figures(currents, lsb):
    """Monotonic flag and the largest step in LSB, for currents in accumulator order."""
    if len(currents) < 2:
        raise BenchError("need at least two currents to form a step")
    if not lsb > 0:
        raise BenchError(f"LSB {lsb!r} must be positive")
    steps = [(b - a) / lsb for a, b in zip(currents, currents[1:])]
    monotonic = all(step > 0 for step in steps)
    return monotonic, max(steps), min(steps)


# ---------------------------------------------------------------- ngspice deck
def deck(points, header_file, vdd):
    lines = [
        "idac step bench",
        f".include {header_file}",
        f".include {STDCELLS}",
        f".include {ROOT / 'ip' / 'bias.sp'}",
        f".include {ROOT / 'ip' / 'idac.sp'}",
        ".options reltol=1e-6 abstol=1e-14 vntol=1e-8",
        f"Vdd   vdd 0 {vdd}",
        f"Vrst  rst_n 0 {vdd}",
        "Xbias vdd 0 rst_n ibias bias",
        "Xidac vdd 0 ibias " + " ".join(f"c{k}" for k in range(7, -1, -1))
        + " " + " ".join(f"s{k}" for k in range(7, -1, -1)) + " ictl idac",
        "* vco reference load on the control node",
        "Vsense vdd vload 0",
        "XML ictl ictl vload vdd sg13_lv_pmos w=128u l=0.26u ng=32",
        "XCL ictl vdd cap_cmim w=107u l=107u",
    ]
    lines += [f"Vc{k} c{k} 0 0" for k in range(8)]
    lines += [f"Vs{k} s{k} 0 0" for k in range(8)]
    lines.append(".control")
    lines.append("set numdgt=12")
    for index, (code, thermometer, dithered) in enumerate(points):
        bits = sub_bits(thermometer, dithered)
        for k in range(8):
            lines.append(f"alter Vc{k} dc = {vdd if (code >> k) & 1 else 0}")
            lines.append(f"alter Vs{k} dc = {vdd if bits[k] else 0}")
        lines.append("op")
        lines.append(f"echo POINT {index}")
        lines.append("print i(Vsense) v(ictl) i(Vdd)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse(text, count):
    """Read the values printed after each POINT line into (sink, ictl, supply) tuples."""
    names = ("i(vsense)", "v(ictl)", "i(vdd)")
    found = {}
    index = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "POINT":
            if len(fields) != 2 or not fields[1].isdigit():
                raise BenchError(f"garbled line: {line!r}")
            index = int(fields[1])
            if index in found:
                raise BenchError(f"point {index} printed twice")
            found[index] = {}
            continue
        if index is None or len(fields) != 3 or fields[1] != "=" or fields[0].lower() not in names:
            continue
        try:
            value = float(fields[2])
        except ValueError as error:
            raise BenchError(f"garbled line: {line!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"non-finite value: {line!r}")
        found[index][fields[0].lower()] = value
    rows = []
    for k in range(count):
        values = found.get(k, {})
        if any(name not in values for name in names):
            raise BenchError(f"no complete result for point {k}")
        rows.append(tuple(values[name] for name in names))
    return rows


def simulate(points, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / "lib" / "spiceinit", folder / ".spiceinit")
    (folder / "header.inc").write_text(header.header(corner))
    vdd = float(header.corners()[corner]["vdd"])
    (folder / "idac_step.sp").write_text(deck(points, "header.inc", vdd))
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", "idac_step.sp"], cwd=folder, capture_output=True,
                            text=True, env=env)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {folder / 'ngspice.log'}")
    rows = parse(result.stdout, len(points))
    return {point: row for point, row in zip(points, rows)}, vdd


# ---------------------------------------------------------------- carry steps
def carry_schedule(carries=CARRIES, lead=LEAD_HOLD, hold=STEP_HOLD):
    """Code changes as (time, code) and the one-code steps as (time, from, to, end).

    Each carry c is approached from c - 1, held for lead, stepped up to c and
    back down, each held for hold.
    """
    changes = []
    steps = []
    time = 0.0
    for carry in carries:
        if not 0 < carry <= 255:
            raise BenchError(f"carry {carry} outside 1..255")
        changes.append((time, carry - 1))
        time += lead
        changes.append((time, carry))
        steps.append((time, carry - 1, carry, time + hold))
        time += hold
        changes.append((time, carry - 1))
        steps.append((time, carry, carry - 1, time + hold))
        time += hold
    return changes, steps, time


def carry_sources(changes, edge=EDGE):
    """The code bits as PWL sources through 1 kOhm, the text of carry_codes.spice."""
    lines = [
        "* " + "-" * 75,
        "* carry_codes.spice: code sequence of idac_carry.sp",
        "* " + "-" * 75,
        "* Written by benches/idac_step.py (carry_sources); do not edit by hand.",
    ]
    for bit in range(7, -1, -1):
        points = []
        level = None
        for time, code in changes:
            new = (code >> bit) & 1
            if level is None:
                points.append(f"0 {{{new}*vdd}}")
            elif new != level:
                points.append(f"{time * 1e9:.3f}n {{{level}*vdd}}")
                points.append(f"{(time + edge) * 1e9:.3f}n {{{new}*vdd}}")
            level = new
        lines.append(f"Vc{bit} code{bit}_d 0 PWL({' '.join(points)})")
        lines.append(f"Rc{bit} code{bit} code{bit}_d 1k")
    return "\n".join(lines) + "\n"


def _window_mean(time, value, start, stop):
    keep = (time >= start) & (time < stop)
    if np.count_nonzero(keep) < 3:
        raise BenchError(f"fewer than three samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def step_response(time, current, steps, window=FINAL_WINDOW, band=SETTLE_BAND,
                  settle_time=SETTLE_TIME):
    """Overshoot, settling and late error of each one-code step, in LSB and seconds.

    The LSB is the mean code step between the lowest and highest codes held.
    Overshoot is the largest excursion past the final value in the step's
    direction, and settling is the last time after the step that the current
    lies more than band LSB from its final value. The late error is the largest
    distance from the final value, either way, from settle_time after the step
    to the end of its hold.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 10:
        raise BenchError("waveform missing or malformed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise BenchError("non-finite sample in the waveform")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time does not rise")
    if not steps:
        raise BenchError("no steps to measure")
    if any(end - start <= settle_time + window for start, _, _, end in steps):
        raise BenchError("a hold is too short to read the error after the settling time")
    if steps[-1][3] > time[-1] + 1e-12 or steps[0][0] - window < time[0]:
        raise BenchError("the waveform does not cover every step")

    finals = {}
    for start, before, after, end in steps:
        finals.setdefault(before, _window_mean(time, current, start - window, start))
        finals[after] = _window_mean(time, current, end - window, end)
    low, high = min(finals), max(finals)
    lsb = (finals[high] - finals[low]) / (high - low) if high > low else 0.0
    if not lsb > 1e-6 * max(abs(v) for v in finals.values()):
        raise BenchError("the held codes give no rising LSB")

    results = []
    for start, before, after, end in steps:
        initial = _window_mean(time, current, start - window, start)
        final = _window_mean(time, current, end - window, end)
        sign = 1.0 if after > before else -1.0
        keep = (time > start) & (time < end)
        error = (current[keep] - final) / lsb
        overshoot = max(0.0, float(np.max(sign * error)))
        outside = np.flatnonzero(np.abs(error) > band)
        settle = float(time[keep][outside[-1]] - start) if len(outside) else 0.0
        late = (time >= start + settle_time) & (time < end)
        if np.count_nonzero(late) < 3:
            raise BenchError(f"fewer than three samples after {settle_time * 1e9:.0f} ns")
        results.append({
            "from": before, "to": after,
            "step_lsb": (final - initial) / lsb,
            "overshoot_lsb": overshoot,
            "settle_s": settle,
            "late_error_lsb": float(np.max(np.abs(current[late] - final))) / lsb,
        })
    return results, lsb


def worst_step(results):
    """The step with the largest overshoot and the one with the longest settling."""
    if not results:
        raise BenchError("no step results")
    overshoot = max(results, key=lambda r: r["overshoot_lsb"])
    settle = max(results, key=lambda r: r["settle_s"])
    return overshoot, settle


def worst_late_error(results):
    """The step with the largest error after the settling time."""
    if not results:
        raise BenchError("no step results")
    return max(results, key=lambda r: r["late_error_lsb"])


def simulate_carries(corner, folder, header_file=None, netlist=None):
    """Run the carry deck at a corner, or on the sign-off's header and netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / "lib" / "spiceinit", folder / ".spiceinit")
    if header_file:
        if Path(header_file).resolve() != (folder / "header.spice").resolve():
            shutil.copy(header_file, folder / "header.spice")
    else:
        (folder / "header.spice").write_text(header.header(corner))
    if netlist:
        cells = Path(netlist).read_text(errors="replace")
    else:
        cells = (ROOT / "ip" / "bias.sp").read_text() + (ROOT / "ip" / "idac.sp").read_text()
    if not (folder / "cells.spice").exists() or \
            (folder / "cells.spice").resolve() != Path(netlist or "").resolve():
        (folder / "cells.spice").write_text(cells)
    changes, steps, stop = carry_schedule()
    if abs(stop - CARRY_STOP) > 1e-12:
        raise BenchError(f"sequence ends at {stop * 1e9:.1f} ns, the deck at {CARRY_STOP * 1e9:.1f} ns")
    (folder / "carry_codes.spice").write_text(carry_sources(changes))
    text = CARRY_DECK.read_text()
    if ".subckt sg13g2_inv_1 " in cells.lower():
        text = "\n".join(line for line in text.splitlines()
                          if not (line.startswith(".include") and "sg13g2_stdcell" in line)) + "\n"
    (folder / "idac_carry.sp").write_text(text)
    wave = folder / "idac_carry.txt"
    wave.unlink(missing_ok=True)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")
    result = subprocess.run(["ngspice", "-b", "idac_carry.sp"], cwd=folder, capture_output=True,
                            text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {folder / 'ngspice.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error") or "timestep too small" in line.lower():
            raise BenchError(f"idac_carry: {line.strip()}")
    try:
        data = read_wrdata(wave, ["i(vring)"])
    except MeasureError as error:
        raise BenchError(str(error)) from error
    return step_response(data["time"], data["i(vring)"], steps)


def carry_report(results, lsb):
    lines = [f"carry_lsb_na = {lsb * 1e9:.3f}"]
    for r in results:
        name = f"{r['from']}_{r['to']}"
        lines.append(f"carry_{name}_step_lsb = {r['step_lsb']:.4f}")
        lines.append(f"carry_{name}_overshoot_lsb = {r['overshoot_lsb']:.4f}")
        lines.append(f"carry_{name}_settle_ns = {r['settle_s'] * 1e9:.2f}")
        lines.append(f"carry_{name}_error20_lsb = {r['late_error_lsb']:.4f}")
    overshoot, settle = worst_step(results)
    late = worst_late_error(results)
    lines.append(f"carry_overshoot_lsb = {overshoot['overshoot_lsb']:.4f}")
    lines.append(f"carry_settle_ns = {settle['settle_s'] * 1e9:.2f}")
    lines.append(f"carry_error20_lsb = {late['late_error_lsb']:.4f}")
    lines.append(f"carry_error20_from = {late['from']}")
    lines.append(f"carry_error20_to = {late['to']}")
    return lines


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ_1p20V_27C")
    parser.add_argument("--out", default=str(ROOT / "build" / "idac_step"))
    parser.add_argument("--codes", action="store_true", help="also sweep every code for INL and DNL")
    parser.add_argument("--carries", action="store_true",
                        help="step across every unary carry in a transient instead")
    args = parser.parse_args(argv)
    folder = Path(args.out)

    if args.carries:
        places = [os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
        if any(places) and not all(places):
            print("idac_step.py: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR go together",
                  file=sys.stderr)
            return 2
        corner = os.environ.get("SIGNOFF_CORNER", args.corner) if all(places) else args.corner
        try:
            if all(places):
                results, lsb = simulate_carries(corner, Path(places[2]), places[0], places[1])
            else:
                results, lsb = simulate_carries(corner, folder / "carries")
            lines = carry_report(results, lsb)
        except (BenchError, OSError) as error:
            print(f"idac_step.py: {error}", file=sys.stderr)
            return 1
        print(f"corner {corner}", file=sys.stderr)
        for line in lines:
            print(line)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.3f}")
        return 0

    values = list(range(START_CODE << FRACTION_BITS, (STOP_CODE << FRACTION_BITS) + 1, STEP_UNITS))
    points = needed_points(values)
    ends = [(0, 0, 0), (255, 7, 1)]
    codes = [(code, 0, 0) for code in range(256)] if args.codes else []
    runs = sorted(set(points + ends + codes))
    try:
        results, vdd = simulate(runs, args.corner, folder)
    except BenchError as error:
        print(f"idac_step.py: {error}", file=sys.stderr)
        return 1

    sink = {point: row[0] for point, row in results.items()}
    zero, full = sink[(0, 0, 0)], sink[(255, 7, 1)]
    lsb = (full - zero) / 256
    means = mean_currents(values, sink)
    monotonic, largest, smallest = step_figures(means, lsb)
    power = vdd * max(-row[2] for row in results.values())

    lines = ["accumulator_lsb,code,thermometer,sub7_duty,current_ua,step_lsb"]
    for k, (value, current) in enumerate(zip(values, means)):
        code, thermometer, duty = accumulator_fields(value)
        step = "" if k == 0 else f"{(current - means[k - 1]) / lsb:.5f}"
        lines.append(f"{value / 1024:.6f},{code},{thermometer},{duty:.4f},{current * 1e6:.6f},{step}")
    (folder / "idac_step.csv").write_text("\n".join(lines) + "\n")

    print(f"corner            = {args.corner}")
    print(f"idac_base_ua      = {zero * 1e6:.3f}")
    print(f"idac_full_ua      = {full * 1e6:.3f}")
    print(f"idac_lsb_na       = {lsb * 1e9:.3f}")
    print(f"idac_span_pct     = {100 * (full - zero) / zero:.2f}")
    print(f"idac_min_step_lsb = {smallest:.5f}")
    print(f"idac_power_mw     = {power * 1e3:.4f}")
    print(f"ictl_v            = {results[(128, 0, 0)][1]:.4f}")
    if codes:
        dnl, inl = code_linearity([sink[c] for c in codes])
        print(f"idac_dnl_lsb      = {min(dnl):.4f} {max(dnl):.4f}")
        print(f"idac_inl_lsb      = {min(inl):.4f} {max(inl):.4f}")
        (folder / "idac_codes.csv").write_text(
            "code,current_ua,dnl_lsb,inl_lsb\n" + "".join(
                f"{c},{sink[(c, 0, 0)] * 1e6:.6f},{dnl[c - 1] if c else 0:.5f},{inl[c]:.5f}\n"
                for c in range(256)))
    print(f"idac_monotonic = {int(monotonic)}")
    print(f"idac_max_step_lsb = {largest:.5f}")
    return 0


def code_linearity(currents):
    """DNL per code step and end-point INL, both in LSB of the end-point line."""
    if len(currents) < 3:
        raise BenchError("need at least three codes")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise BenchError("end-point LSB is not positive")
    dnl = [(b - a) / lsb - 1 for a, b in zip(currents, currents[1:])]
    inl = [(c - currents[0]) / lsb - k for k, c in enumerate(currents)]
    return dnl, inl


if __name__ == "__main__":
    sys.exit(main())
