# ---------------------------------------------------------------------------
# pump.py: runs the pump bench deck and reads its copy ratios
# ---------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from detector import RunError, prepare, run, run_inputs  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = ROOT / "benches" / "pump.sp"
CELLS = ["bias", "idac", "pump", "vco", "taps"]
SHARE_CPU_MIN = 1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(control_ua|ictl_v|copy_ratio)\s*=\s*(\S+)\s*$")
# late pulse first, then early, as the deck prints them
COUNTS = {"control_ua": 1, "ictl_v": 1, "copy_ratio": 2}


def read_log(text):
    """The deck's printed figures: one control current, one level and two ratios."""
    found = {name: [] for name in COUNTS}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise MeasureError(f"unreadable figure line '{line.strip()}'")
        found[match.group(1)].append(float(match.group(2)))
    for name, count in COUNTS.items():
        if len(found[name]) != count:
            raise MeasureError(f"the deck printed {len(found[name])} {name} lines, not {count}")
    if not found["control_ua"][0] > 0:
        raise MeasureError(f"control current {found['control_ua'][0]} uA is not positive")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="hand run at this corner of the lock, in place of the sign-off's header")
    parser.add_argument("--run", type=Path, default=Path("/tmp/pump_bench"), help="run folder of a hand run")
    args = parser.parse_args(argv)

    folder, header, netlist = run_inputs(args.corner, args.run)

    prepare(folder, header, netlist, deck_file=DECK, cells=CELLS)
    text, cpu = run(folder, deck_file=DECK, mark="pump bench:")
    figures = read_log(text)
    print(f"control_ua = {figures['control_ua'][0]:.3f}")
    print(f"ictl_v = {figures['ictl_v'][0]:.5f}")
    print("# copy_ratio: late pulse, then early pulse")
    for ratio in figures["copy_ratio"]:
        print(f"copy_ratio = {ratio:.6f}")
    print(f"# pump bench: {cpu / 60:.3f} CPU-minutes against a share of {SHARE_CPU_MIN}")
    print(f"cpu_min = {cpu / 60:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, RunError, OSError) as error:
        print(f"pump.py: {error}", file=sys.stderr)
        sys.exit(1)
