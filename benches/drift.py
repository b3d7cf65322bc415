# ---------------------------------------------------------------------------
# drift.py: fixed-code ring frequency over temperature
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import header  # noqa: E402

DECK = ROOT / "benches" / "fixed_code.sp"
CELLS = ("bias", "idac", "vco", "taps")
TEMPS = (-40.0, 27.0, 125.0)
REFERENCE_TEMP = 27.0
FIGURES = ("t_first", "t_last", "f_mhz", "i_supply", "i_ctl")

# process, supply and passives of each point
POINTS = {
    "typ":        ("typ_1p20V_27C", {}),
    "slow":       ("slow_1p14V_125C", {}),
    "fast":       ("fast_1p26V_m40C", {}),
    "ff_bcs_low": ("fast_1p26V_m40C", {"process": "ff", "vdd": 1.14, "res": "bcs", "cap": "bcs"}),
    "ss_bcs":     ("slow_1p14V_125C", {"process": "ss", "vdd": 1.14, "res": "bcs", "cap": "bcs"}),
    "ff_wcs":     ("fast_1p26V_m40C", {"process": "ff", "vdd": 1.26, "res": "wcs", "cap": "wcs"}),
}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- deck
def set_inputs(text, band, code):
    """The deck with its band and code parameters replaced."""
    if not 0 <= band <= 7 or not 0 <= code <= 255:
        raise BenchError(f"band {band} or code {code} out of range")
    bands = " ".join(f"band{k}={(band >> k) & 1}" for k in (2, 1, 0))
    codes = " ".join(f"code{k}={(code >> k) & 1}" for k in range(7, -1, -1))
    lines = text.splitlines()
    band_lines = [k for k, line in enumerate(lines) if line.startswith(".param band2=")]
    code_lines = [k for k, line in enumerate(lines) if line.startswith(".param code7=")]
    if len(band_lines) != 1 or len(code_lines) != 1:
        raise BenchError("deck has no single band and code .param line")
    lines[band_lines[0]] = f".param {bands}"
    lines[code_lines[0]] = f".param {codes}"
    return "\n".join(lines) + "\n"


def parse(text):
    """The deck's measurements as {name: value}; a failed or missing one raises."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if not match or match.group(1).lower() not in FIGURES:
            words = line.lower().split()
            if words and words[0] in FIGURES and "failed" in line.lower():
                raise BenchError(f"measurement failed: {line.strip()}")
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"garbled line: {line.strip()!r}") from error
        if not math.isfinite(value):
            raise BenchError(f"non-finite value: {line.strip()!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    if not found["t_last"] > found["t_first"] or not found["f_mhz"] > 0:
        raise BenchError("edges out of order")
    return found


# ---------------------------------------------------------------- figures
def drift(frequencies, reference=REFERENCE_TEMP):
    """Spread over temperature and the change from the reference, in percent.

    frequencies maps temperature to MHz. The spread is the highest over the
    lowest, less one, which is what the DAC must travel between the ends.
    """
    if reference not in frequencies or len(frequencies) < 2:
        raise BenchError("need the reference temperature and one other")
    values = list(frequencies.values())
    if not all(isinstance(v, float) and math.isfinite(v) and v > 0 for v in values):
        raise BenchError("frequencies must be positive numbers")
    base = frequencies[reference]
    return {
        "spread_pct": 100 * (max(values) / min(values) - 1),
        "rise_pct": 100 * (max(values) / base - 1),
        "fall_pct": 100 * (min(values) / base - 1),
    }


# ---------------------------------------------------------------- runs
def run_one(folder, corner, overrides, temp, band, code, vco=None):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches" / "lib" / "spiceinit", folder / ".spiceinit")
    (folder / "header.spice").write_text(header.header(corner, temp=temp, **overrides))
    sources = [Path(vco) if vco and c == "vco" else ROOT / "ip" / f"{c}.sp" for c in CELLS]
    (folder / "cells.spice").write_text("".join(path.read_text() for path in sources))
    (folder / "fixed_code.sp").write_text(set_inputs(DECK.read_text(), band, code))
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found")
    result = subprocess.run(["ngspice", "-b", "fixed_code.sp"], cwd=folder, capture_output=True,
                            text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode}, see {folder / 'ngspice.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.lower().startswith("error") or "timestep too small" in line.lower():
            raise BenchError(f"{folder.name}: {line.strip()}")
    return parse(result.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--point", default="typ", choices=sorted(POINTS))
    parser.add_argument("--temps", default=",".join(f"{t:g}" for t in TEMPS))
    parser.add_argument("--band", type=int, default=4)
    parser.add_argument("--code", type=int, default=128)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--vco", help="another ring netlist in place of ip/vco.sp")
    parser.add_argument("--out", default=str(ROOT / "build" / "drift"))
    args = parser.parse_args(argv)

    corner, overrides = POINTS[args.point]
    try:
        temps = [float(t) for t in args.temps.split(",")]
    except ValueError:
        print(f"drift.py: garbled temperatures {args.temps!r}", file=sys.stderr)
        return 2
    if REFERENCE_TEMP not in temps:
        temps.append(REFERENCE_TEMP)
    base = Path(args.out) / f"{args.point}_b{args.band}_c{args.code}"

    def one(temp):
        return temp, run_one(base / f"t{temp:g}", corner, overrides, temp, args.band, args.code,
                             args.vco)

    try:
        with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
            results = dict(pool.map(one, sorted(temps)))
        figures = drift({t: r["f_mhz"] for t, r in results.items()}) if len(results) > 1 else {}
    except (BenchError, OSError, SystemExit) as error:
        print(f"drift.py: {error}", file=sys.stderr)
        return 1

    print(f"point = {args.point} ({corner} {overrides or ''}) band {args.band} code {args.code}"
          + (f" ring {args.vco}" if args.vco else ""))
    for temp, result in sorted(results.items()):
        label = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        print(f"f_{label}C_mhz = {result['f_mhz']:.2f}")
        print(f"ictl_{label}C_ua = {result['i_ctl'] * 1e6:.3f}")
    for name, value in figures.items():
        print(f"drift_{name} = {value:.2f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(cpu.ru_utime + cpu.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
