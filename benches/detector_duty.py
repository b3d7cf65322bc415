# ---------------------------------------------------------------------------
# detector_duty.py: detector sign over reference phase and duty
# ---------------------------------------------------------------------------
import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import detector  # noqa: E402
from detector import RunError, hand_header  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "detector_duty.sp"

# ---------------------------------------------------------------- sweep
TVCO = 2e-9
TREF = 10 * TVCO
WINDOW = TVCO / 5                 # half the window, lead to main
DUTIES = (0.3, 0.7, 0.5)
PHASES_NS = (-9.8, -9.4, -9.0, -8.0, -6.0, -3.0, -1.0, -0.6,
             0.6, 1.0, 3.0, 6.0, 8.0, 9.0, 9.4, 9.8)
DECISIONS = (2, 3)
PLACEMENT = 0.3e-9                # measured offset against the phase asked for
MOST_WORKERS = 2
UNDECIDED = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OFFSET = re.compile(rf"^offset = ({NUMBER})\s*$")
DECISION = re.compile(rf"^decision (\d+) late = (0|1|undecided) "
                      rf"e1_ps = ({NUMBER}) e2_ps = ({NUMBER})\s*$")


# ---------------------------------------------------------------- reading
def read_log(text):
    """Offset and decisions of one run from the deck's output.

    Returns (offset, decisions): offset is the reference flop's clock edge
    less the main edge (s), decisions maps each window read to (late, e1
    width, e2 width), late being 0, 1 or UNDECIDED and the widths in s.
    """
    offset, decisions = None, {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("detector duty bench:"):
            raise MeasureError(line)
        if line.startswith("offset"):
            match = OFFSET.match(line)
            if not match or offset is not None:
                raise MeasureError(f"unreadable or repeated offset line '{line}'")
            offset = float(match.group(1))
            continue
        if line.startswith("decision"):
            match = DECISION.match(line)
            if not match or int(match.group(1)) in decisions:
                raise MeasureError(f"unreadable or repeated decision line '{line}'")
            late = UNDECIDED if match.group(2) == "undecided" else int(match.group(2))
            decisions[int(match.group(1))] = (late, float(match.group(3)) * 1e-12,
                                              float(match.group(4)) * 1e-12)
    if offset is None:
        raise MeasureError("the deck printed no offset")
    missing = [k for k in DECISIONS if k not in decisions]
    if missing:
        raise MeasureError(f"the deck printed no decision for window {missing[0]}")
    return offset, decisions


def fold(offset, period=TREF):
    """offset folded into (-period/2, period/2]."""
    folded = offset - period * round(offset / period)
    return period / 2 if folded <= -period / 2 else folded


def expected(offset, window=WINDOW):
    """Decision the detector owes at this reference offset: 1 (late) while
    the reference leads main by more than the window, 0 while it trails by
    more, None inside the window."""
    offset = fold(offset)
    if offset < -window:
        return 1
    if offset > window:
        return 0
    return None


def judge(offset, decisions, window=WINDOW):
    """(sampler wrong, pulses wrong) for one run: the sampler is wrong where
    any decision read is not the one owed, or undecided, and the pulses
    where the wider of e1 and e2 disagrees with it. Inside the window
    neither is judged."""
    owed = expected(offset, window)
    if owed is None:
        return False, False
    sampler = any(late != owed for late, _, _ in decisions.values())
    pulses = any((e2 > e1) != bool(owed) for _, e1, e2 in decisions.values())
    return sampler, pulses


# ---------------------------------------------------------------- running
def prepare(folder, header, duty, phase):
    detector.prepare(folder, header, params={"duty": f"{duty:g}", "phase": f"{phase:g}"}, deck_file=DECK)


def run(folder):
    return detector.run(folder, deck_file=DECK, mark="detector duty bench:")[0]


def sweep(folder, header, duties, phases, workers):
    jobs = []
    for duty in duties:
        for phase in phases:
            place = folder / f"duty{round(duty * 100):02d}" / f"phase{phase:+.2f}ns"
            prepare(place, header, duty, phase * 1e-9)
            jobs.append((duty, phase, place))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        texts = list(pool.map(lambda job: run(job[2]), jobs))
    return [(duty, phase, text) for (duty, phase, _), text in zip(jobs, texts)]


# ---------------------------------------------------------------- report
def report(results):
    """Table and figures of a sweep. Returns (lines, wrong count)."""
    lines, wrong_total = [], 0
    for duty in dict.fromkeys(duty for duty, _, _ in results):
        tag = f"duty{round(duty * 100):02d}"
        lines.append(f"# reference duty {duty * 100:.0f}%")
        lines.append("#   phase_ns  offset_ns  owed  late  e2-e1_ps  judged")
        wrong = pulses_wrong = 0
        checked = []
        for _, phase, text in (r for r in results if r[0] == duty):
            offset, decisions = read_log(text)
            if abs(fold(offset - phase * 1e-9)) > PLACEMENT:
                raise MeasureError(f"{tag} phase {phase} ns: the reference sits at "
                                   f"{offset * 1e9:.3f} ns")
            owed = expected(offset)
            sampler, pulses = judge(offset, decisions)
            wrong += sampler
            pulses_wrong += pulses
            if owed is not None:
                checked.append(fold(offset))
            lates = "".join("u" if decisions[k][0] == UNDECIDED else str(decisions[k][0])
                            for k in DECISIONS)
            nets = "/".join(f"{(decisions[k][2] - decisions[k][1]) * 1e12:.0f}" for k in DECISIONS)
            verdict = "window" if owed is None else ("WRONG" if sampler else "right")
            lines.append(f"#   {phase:8.2f}  {fold(offset) * 1e9:9.3f}  "
                         f"{'-' if owed is None else owed:>4}  {lates:>4}  {nets:>8}  {verdict}")
        if not checked:
            raise MeasureError(f"{tag}: no phase outside the window")
        lines.append(f"{tag}_wrong_sign = {wrong}")
        lines.append(f"{tag}_pulse_wrong_sign = {pulses_wrong}")
        lines.append(f"{tag}_phases_checked = {len(checked)}")
        lines.append(f"{tag}_checked_from_ns = {min(checked) * 1e9:.3f}")
        lines.append(f"{tag}_checked_to_ns = {max(checked) * 1e9:.3f}")
        wrong_total += wrong
    return lines, wrong_total


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="typ_1p20V_27C")
    parser.add_argument("--run", type=Path, help="run folder, one folder per phase inside")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--duty", type=float, action="append",
                        help="reference duty as a fraction, repeatable")
    parser.add_argument("--phase", type=float, action="append",
                        help="reference phase against main in ns, repeatable, "
                        "in place of the whole sweep")
    args = parser.parse_args(argv)
    if not 1 <= args.workers <= MOST_WORKERS:
        raise RunError(f"--workers must be 1 to {MOST_WORKERS}")
    duties = tuple(args.duty) if args.duty else DUTIES
    phases = tuple(args.phase) if args.phase else PHASES_NS
    folder = (args.run or ROOT / "build" / "runs" / args.corner / "detector_duty").resolve()
    header = hand_header(folder, args.corner, [])

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    results = sweep(folder, header, duties, phases, args.workers)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    lines, wrong = report(results)
    print(f"# {args.corner}, schematic, N = 10 at 500 MHz, windows {DECISIONS} read per phase")
    print("\n".join(lines))
    print(f"cpu_min = {cpu / 60:.2f}")
    return 1 if wrong else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RunError, OSError) as error:
        print(f"detector_duty.py: {error}", file=sys.stderr)
        sys.exit(2)
