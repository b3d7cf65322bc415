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
from test_logic import run_bench  # noqa: E402

RUNS = 15


def worst_lock(lines):
    """Worst lock time in us from the sweep's 'lock N seed share time' lines."""
    times = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "lock":
            continue
        if len(words) != 5:
            raise ValueError(f"unparsed sweep line: {line!r}")
        key = tuple(words[1:4])
        if words[4] == "none":
            raise ValueError(f"no lock at N = {words[1]}, seed {words[2]}, start {words[3]}")
        times[key] = float(words[4])
    if len(times) != RUNS:
        raise ValueError(f"{len(times)} lock runs reported, {RUNS} expected")
    return max(times.values()), times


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
        worst, times = worst_lock(report.read_text().splitlines())
    except (PlantError, ValueError, OSError) as error:
        print(f"lock_time.py: {error}", file=sys.stderr)
        return 1

    for ndiv in range(8, 13):
        row = [value for key, value in times.items() if key[0] == str(ndiv)]
        print(f"# N = {ndiv}: lock from reset {min(row):.2f} to {max(row):.2f} us over {len(row)} starts "
              f"({params['corner']}, {params['kind']} parameters)")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"lock_time_us = {worst:.2f}")
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
