# ---------------------------------------------------------------------------
# ring_bank.py: band cell sizes for equal frequency steps
# ---------------------------------------------------------------------------
"""Fit the seven band cells of ip/vco.sp to equal frequency ratios.

Runs the oscillator bench's deck with a bench mirror current at every band,
scales each cell by the step it should give over the step it gave, and
prints the cell lines to copy into vco_bank.
"""
import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import header  # noqa: E402
import oscillator  # noqa: E402

CARRIER = 1.5e-15
SWITCH_UM_PER_FF = 0.05
CELL = re.compile(r"^XC(\d) p  b\1 cap_cmim w=([0-9.]+)u\s+l=([0-9.]+)u")


def read_cells(text):
    cells = {}
    for line in text.splitlines():
        match = CELL.match(line)
        if match:
            side = float(match.group(2))
            cells[int(match.group(1))] = side * side * CARRIER
    if sorted(cells) != list(range(1, 8)):
        raise SystemExit(f"ring_bank.py: found cells {sorted(cells)} in ip/vco.sp, 1 to 7 are needed")
    return cells


def side_um(farads):
    return round(math.sqrt(farads / CARRIER) / 0.005) * 0.005


def switch_um(farads):
    return max(0.3, round(SWITCH_UM_PER_FF * farads / 1e-15 / 0.01) * 0.01)


def with_cells(text, cells):
    lines = []
    for line in text.splitlines():
        match = CELL.match(line)
        if match:
            j = int(match.group(1))
            side = f"{side_um(cells[j]):g}u"
            line = f"XC{j} p  b{j} cap_cmim w={side:<6} l={side:<6}   $ {cells[j] * 1e15:.1f} fF"
        elif re.match(r"^XM(\d) b\1 t\1 vss vss sg13_lv_nmos", line):
            j = int(line[2])
            line = re.sub(r"w=[0-9.]+u\s*", f"w={switch_um(cells[j]):g}u ".ljust(8), line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ_1p20V_27C")
    parser.add_argument("--current", type=float, default=95e-6)
    parser.add_argument("--ratio", type=float, default=1.13)
    parser.add_argument("--rounds", type=int, default=2)
    args = parser.parse_args(argv)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")

    vco = (ROOT / "ip" / "vco.sp").read_text()
    taps = (ROOT / "ip" / "taps.sp").read_text()
    cells = read_cells(vco)

    with tempfile.TemporaryDirectory(prefix="ring_bank_") as folder:
        folder = Path(folder)
        (folder / "hdr.inc").write_text(header.header(args.corner))
        for round_number in range(args.rounds):
            (folder / "net.sp").write_text(with_cells(vco, cells) + taps)
            table = oscillator.measure_bands(folder / "hdr.inc", folder / "net.sp", folder / "run",
                                             codes=(0,), control_current=args.current)
            f = [table[band][0] for band in range(8)]
            steps = [f[band + 1] / f[band] for band in range(7)]
            print(f"round {round_number}: " + " ".join(f"{x / 1e6:.1f}" for x in f) + " MHz")
            print("  steps " + " ".join(f"{x:.4f}" for x in steps))

            # cell j+1 sets the step from band j to band j+1
            for band in range(7):
                got = f[7] / f[band] - f[7] / f[band + 1]
                want = args.ratio ** (7 - band) - args.ratio ** (6 - band)
                cells[band + 1] *= want / got

    print("cells for vco_bank:")
    for line in with_cells(vco, cells).splitlines():
        if re.match(r"^X[CM][1-7] ", line) and " b" in line:
            print(line)


if __name__ == "__main__":
    main()
