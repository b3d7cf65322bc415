# ---------------------------------------------------------------------------
# logic_duty.py: logic start-up sweep over reference duty and phase
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from test_logic import run_bench  # noqa: E402

FIGURES = ("duty_starts", "duty_locked", "duty_worst_lock_us")


def figures(log_text):
    """The sweep's printed figures; a missing one is an error."""
    found = {}
    for name in FIGURES:
        match = re.search(rf"\b{name} = ([-+0-9.eE]+)", log_text)
        if match is None:
            raise ValueError(f"no '{name} = number' in the sweep's log")
        found[name] = float(match.group(1))
    return found


def main():
    build = ROOT / "build" / "logic_duty"
    passed, failed = run_bench(build, module="duty_sweep", log="duty.log")
    text = (build / "duty.log").read_text(errors="replace")
    for line in text.splitlines():
        if "no lock within" in line:
            print("#", line.split("INFO", 1)[-1].split(None, 1)[-1])
    for name, value in figures(text).items():
        print(f"{name} = {value:g}")
    return 0 if passed and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
