# ---------------------------------------------------------------------------
# lock_time.py: worst lock time of the logic around the plant
# ---------------------------------------------------------------------------
import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT))

from model.acquisition import PlantError, load_params  # noqa: E402
from lock_sweep import HOLD, LIMIT  # noqa: E402
from test_logic import run_bench  # noqa: E402

RUNS = 15


def sweep_results(lines):
    """Lock time in us (None where none came) and lock drops, by (N, seed, share).

    Reads the sweep's 'lock N seed share time drops' lines.
    """
    runs = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "lock":
            continue
        if len(words) != 6:
            raise ValueError(f"unparsed sweep line: {line!r}")
        key = tuple(words[1:4])
        if key in runs:
            raise ValueError(f"run {key} reported twice")
        try:
            time = None if words[4] == "none" else float(words[4])
            dropped = int(words[5])
        except ValueError:
            raise ValueError(f"unparsed sweep line: {line!r}") from None
        if dropped < 0 or (time is not None and not 0 < time <= LIMIT * 1e6) or (time is None and dropped):
            raise ValueError(f"impossible sweep line: {line!r}")
        runs[key] = (time, dropped)
    if len(runs) != RUNS:
        raise ValueError(f"{len(runs)} lock runs reported, {RUNS} expected")
    return runs


def worst_lock(runs):
    """Worst lock time in us, the run's limit where a run found no lock, and the unlocked runs."""
    unlocked = sorted(key for key, (time, _) in runs.items() if time is None)
    times = [time for time, _ in runs.values() if time is not None]
    return (LIMIT * 1e6 if unlocked else max(times)), unlocked


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path, required=True)
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)
    workdir = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "lock_time"
    workdir = workdir.resolve()

    try:
        params = load_params(args.params)
        workdir.mkdir(parents=True, exist_ok=True)
        report = workdir / "sweep.txt"
        report.unlink(missing_ok=True)
        passed, failed = run_bench(workdir / "logic", module="lock_sweep", log="run.log",
                                   extra_env={"PLANT_FILE": str(args.params.resolve()),
                                              "LOGIC_REPORT": str(report)})
        if failed or not passed:
            raise ValueError(f"the lock sweep did not run through, see {workdir / 'logic' / 'run.log'}")
        runs = sweep_results(report.read_text().splitlines())
    except (PlantError, ValueError, OSError) as error:
        print(f"lock_time.py: {error}", file=sys.stderr)
        return 1

    worst, unlocked = worst_lock(runs)
    kind = f"{params['corner']}, {params['kind']} parameters"
    for ndiv in range(8, 13):
        row = [value for key, value in runs.items() if key[0] == str(ndiv)]
        times = [time for time, _ in row if time is not None]
        span = f"{min(times):.2f} to {max(times):.2f} us" if times else "none"
        print(f"# N = {ndiv}: lock from reset {span} over {len(times)} of {len(row)} starts, "
              f"lock dropped {sum(d for _, d in row)} times in the {HOLD * 1e6:.0f} us after ({kind})")
    if unlocked:
        print(f"# no lock within {LIMIT * 1e6:.0f} us at (N, seed, share) " + ", ".join(
            " ".join(key) for key in unlocked) + "; the lock time given is the run's limit")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"lock_time_us = {worst:.2f}")
    print(f"lock_drops = {sum(d for _, d in runs.values())}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
