# ---------------------------------------------------------------------------
# ring.py: highest frequency of the extracted ring
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402
from oscillator import TAPS, header_vdd, segment_frequency  # noqa: E402

DECK = ROOT / "benches" / "ring.sp"
SPICEINIT = ROOT / "benches" / "lib" / "spiceinit"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCHEMATICS = ("bias", "idac", "taps")
T_FROM = 6e-9
T_TO = 14e-9


class BenchError(RuntimeError):
    """A simulation of the bench that failed."""


def prepare(header, netlist, workdir):
    """Lay out the run folder that benches/ring.sp expects."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (Path(header), Path(netlist), STDCELLS, DECK):
        if not path.is_file():
            raise BenchError(f"no such file: {path}")
    shutil.copy(SPICEINIT, workdir / ".spiceinit")
    shutil.copy(DECK, workdir / DECK.name)
    # The sign-off may have written its header and netlist under these names.
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not (workdir / name).exists() or not (workdir / name).samefile(source):
            shutil.copy(source, workdir / name)
    (workdir / "stdcells.spice").write_text(f".include {STDCELLS}\n")
    parts = [(ROOT / "ip" / f"{name}.sp").read_text() for name in SCHEMATICS]
    (workdir / "schematics.spice").write_text("\n".join(parts))
    return workdir


def simulate(workdir):
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "ring.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see ring.log")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered \
                or "timestep too small" in lowered:
            raise BenchError(f"ngspice: {line.strip()}")


def ring_frequency_mhz(wave, vdd):
    """Frequency of the taps in ring.wave over the deck's measuring window."""
    return segment_frequency(wave, vdd, T_FROM, T_TO) / 1e6


def read_run(workdir):
    """Frequency of a run folder of benches/ring.sp that has already run."""
    workdir = Path(workdir)
    return ring_frequency_mhz(workdir / "ring.wave", header_vdd(workdir / "header.spice"))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--read", type=Path, metavar="RUN",
                        help="only read the frequency of a run folder simulated by hand")
    args = parser.parse_args(argv)
    if args.read:
        try:
            print(f"f_high_mhz = {read_run(args.read):.2f}")
        except (BenchError, MeasureError, OSError, ValueError) as error:
            print(f"ring.py: {error}", file=sys.stderr)
            return 1
        return 0

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        print(f"ring.py: {', '.join(missing)} not set", file=sys.stderr)
        return 2
    try:
        header = os.environ["SIGNOFF_HEADER"]
        vdd = float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else header_vdd(header)
        workdir = prepare(header, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"])
        simulate(workdir)
        frequency = ring_frequency_mhz(workdir / "ring.wave", vdd)
    except (BenchError, MeasureError, OSError, ValueError) as error:
        print(f"ring.py: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"f_high_mhz = {frequency:.2f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
