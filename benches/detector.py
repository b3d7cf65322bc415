# ---------------------------------------------------------------------------
# detector.py: runs the detector bench deck and reads its trim search
# ---------------------------------------------------------------------------
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "detector.sp"
SPICEINIT = ROOT / "benches" / "lib" / "spiceinit"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELLS = ["dffr", "divider", "refbuf", "detector", "pump", "sampler", "taps"]

# ---------------------------------------------------------------- limits
HOLD_SPREAD = 8e-12    # offset less trim, across the runs of one sample
LEAST_STEPS = 4
WIDEST_BRACKET = 5e-12
FIGURES = ("window_middle_ps", "clock_to_output_skew_ps")
UNDECIDED = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEP = re.compile(rf"^trim_step (\d+) trim = ({NUMBER}) offset = ({NUMBER}) "
                  r"late = (0|1|undecided)\s*$")
FIGURE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")


class RunError(RuntimeError):
    pass


# ---------------------------------------------------------------- reading
def read_log(text):
    """Steps and figures of one trim search from the deck's output.

    Returns (steps, figures): steps is a list of (trim, offset, late) in run
    order, figures a dict of the deck's own name = number lines. A line the
    deck marks as its own failure, a step out of order or a figure named
    twice raises MeasureError.
    """
    steps, figures = [], {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("detector bench:"):
            raise MeasureError(line)
        if line.startswith("trim_step"):
            match = STEP.match(line)
            if not match:
                raise MeasureError(f"unreadable step line '{line}'")
            if int(match.group(1)) != len(steps):
                raise MeasureError(f"step {match.group(1)} out of order")
            late = UNDECIDED if match.group(4) == "undecided" else int(match.group(4))
            steps.append((float(match.group(2)), float(match.group(3)), late))
            continue
        match = FIGURE.match(line)
        if match and match.group(1).endswith("_ps"):
            if match.group(1) in figures:
                raise MeasureError(f"figure {match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    return steps, figures


def balance(steps):
    """Reference offset (s) where the sampler's decisions balance.

    steps holds (trim, offset, late) of every run of one sample: trim is the
    reference source's shift, offset the reference flop's clock edge less
    the main edge, late the decision (1 while the reference is early, 0
    when late, UNDECIDED when the latch had not settled). The flip lies
    midway between the largest trim still called late and the smallest
    called early, or at the one undecided run, which must be the last and
    then ends the search however early it comes.
    offset less trim, the same in every run of a sample, turns it into an
    offset; its median over the runs is taken, as each crossing carries a
    little time-step error. Returns (balance, bracket, hold), hold being the
    spread of offset less trim.
    """
    ended_undecided = bool(steps) and steps[-1][2] == UNDECIDED
    if len(steps) < LEAST_STEPS and not ended_undecided:
        raise MeasureError(f"{len(steps)} runs, at least {LEAST_STEPS} needed")
    trims = np.array([s[0] for s in steps], dtype=float)
    offsets = np.array([s[1] for s in steps], dtype=float)
    decisions = np.array([s[2] for s in steps])
    if not (np.all(np.isfinite(trims)) and np.all(np.isfinite(offsets))):
        raise MeasureError("non-finite trim or offset")
    if not set(decisions.tolist()) <= {0, 1, UNDECIDED}:
        raise MeasureError("decisions must be 0, 1 or undecided")
    undecided = np.flatnonzero(decisions == UNDECIDED)
    if len(undecided) > 1 or (len(undecided) == 1 and undecided[0] != len(steps) - 1):
        raise MeasureError("an undecided run must be the last and only one")
    late = trims[decisions == 1]
    early = trims[decisions == 0]
    if len(undecided) == 0 and (len(late) == 0 or len(early) == 0):
        raise MeasureError(f"every decision is {decisions[0]}, the balance lies outside the runs")
    if len(late) and len(early) and np.max(late) >= np.min(early):
        raise MeasureError(f"decisions are not monotonic in the trim: late up to "
                           f"{np.max(late) * 1e12:.1f} ps, early from {np.min(early) * 1e12:.1f} ps")
    if len(undecided):
        flip = float(trims[-1])
        if (len(late) and np.max(late) >= flip) or (len(early) and np.min(early) <= flip):
            raise MeasureError("the undecided run lies outside the decided ones")
        bracket = 0.0
    else:
        flip = 0.5 * float(np.max(late) + np.min(early))
        bracket = float(np.min(early) - np.max(late))
    if bracket > WIDEST_BRACKET:
        raise MeasureError(f"the search ended {bracket * 1e12:.1f} ps wide")
    hold = float(np.ptp(offsets - trims))
    if hold > HOLD_SPREAD:
        raise MeasureError(f"offset less trim spreads {hold * 1e12:.1f} ps over the runs, "
                           "so the runs did not keep one sample")
    return flip + float(np.median(offsets - trims)), bracket, hold


# ---------------------------------------------------------------- running
def has_stdcells(netlist):
    try:
        return ".subckt sg13g2_inv_1 " in Path(netlist).read_text(errors="replace").lower()
    except OSError:
        return False


def prepare(folder, header, netlist=None, params=None, deck_file=DECK, cells=CELLS):
    """Fill folder with the deck and its header.inc and cells.inc. With no
    netlist the cells come from ip/."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    deck = deck_file.read_text()
    for name, value in (params or {}).items():
        deck, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = {value}", deck,
                              flags=re.M)
        if count != 1:
            raise RunError(f"the deck has no single .param {name}")
    (folder / deck_file.name).write_text(deck)
    (folder / "header.inc").write_text(f".include {header}\n")
    lines = []
    if netlist is None or not has_stdcells(netlist):
        lines.append(f".include {STDCELLS}")
    if netlist is None:
        lines += [f".include {ROOT / 'ip' / (cell + '.sp')}" for cell in cells]
    else:
        lines.append(f".include {netlist}")
    (folder / "cells.inc").write_text("\n".join(lines) + "\n")


def run(folder, deck_file=DECK, mark="detector bench:"):
    """ngspice on the folder's copy of the deck; a failed run raises RunError
    with the deck's own line that starts with mark, where it printed one."""
    log = folder / f"{deck_file.stem}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    log.write_text(text)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        marks = [line for line in text.splitlines() if line.startswith(mark)]
        raise RunError((marks[0] if marks else "ngspice failed") + f" (see {log})")
    return text, cpu


def hand_header(folder, corner, options):
    result = subprocess.run([sys.executable, str(ROOT / "benches/lib/header.py"), corner, *options],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(result.stderr.strip() or f"header.py failed for {corner}")
    path = folder / "corner.inc"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(result.stdout)
    return path


def run_inputs(corner, hand_folder):
    """Run folder, header and netlist: a hand run at corner, or else the sign-off's run."""
    if corner:
        folder = hand_folder.resolve()
        return folder, hand_header(folder, corner, []), None
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        raise RunError("no --corner and no " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="hand run at this corner of the lock, "
                        "without mismatch, in place of the sign-off's header")
    parser.add_argument("--run", type=Path, default=Path("/tmp/detector_bench"),
                        help="run folder of a hand run")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="set one of the deck's .param lines, repeatable")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)

    folder, header, netlist = run_inputs(args.corner, args.run)

    prepare(folder, header, netlist, params)
    text, cpu = run(folder)
    steps, figures = read_log(text)
    for name in FIGURES:
        if name not in figures:
            raise MeasureError(f"the deck printed no {name}")
    value, bracket, hold = balance(steps)
    print(f"phase_error_ps = {value * 1e12:.2f}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.2f}")
    print(f"bracket_ps = {bracket * 1e12:.2f}")
    print(f"hold_ps = {hold * 1e12:.2f}")
    print(f"runs = {len(steps)}")
    print(f"cpu_min = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RunError, OSError) as error:
        print(f"detector.py: {error}", file=sys.stderr)
        sys.exit(1)
