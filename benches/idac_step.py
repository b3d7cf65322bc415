# ---------------------------------------------------------------------------
# idac_step.py: DAC steps across midscale in 1/64 LSB
# ---------------------------------------------------------------------------
import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import header  # noqa: E402

FRACTION_BITS = 10
STEP_UNITS = 16                     # 1/64 LSB in accumulator units
START_CODE = 127
STOP_CODE = 129
STDCELLS = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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
        "XML ictl ictl vload vdd sg13_lv_pmos w=16u l=0.26u",
        "XCL ictl vdd cap_cmim w=40u l=40u",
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


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ_1p20V_27C")
    parser.add_argument("--out", default=str(ROOT / "build" / "idac_step"))
    parser.add_argument("--codes", action="store_true", help="also sweep every code for INL and DNL")
    args = parser.parse_args(argv)
    folder = Path(args.out)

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
