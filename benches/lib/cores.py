# ---------------------------------------------------------------------------
# cores.py: a bench's worker count from the cores it is given
# ---------------------------------------------------------------------------
import os


class CoresError(ValueError):
    """A core count that cannot be read."""


def told_threads(environ=None):
    """Threads that OMP_NUM_THREADS allows, or None where it is not set.

    signoff runs every command bench as a one-core job and says so in
    OMP_NUM_THREADS, without an affinity mask. A nested list such as '4,2'
    gives its outer count.
    """
    environ = os.environ if environ is None else environ
    text = environ.get("OMP_NUM_THREADS", "").strip()
    if not text:
        return None
    first = text.split(",")[0].strip()
    if not first.isdigit() or int(first) < 1:
        raise CoresError(f"OMP_NUM_THREADS={text!r} is not a positive thread count")
    return int(first)


def bench_workers(default, environ=None, affinity=None):
    """Parallel ngspice runs for a bench: its own default, cut to the cores it is given.

    The cores are those of the process's affinity mask, and no more than
    OMP_NUM_THREADS where that is set. The count is at least 1.
    """
    if isinstance(default, bool) or not isinstance(default, int) or default < 1:
        raise CoresError(f"a bench's default worker count must be a positive integer, not {default!r}")
    cores = len(os.sched_getaffinity(0) if affinity is None else affinity)
    told = told_threads(environ)
    if told is not None:
        cores = min(cores, told)
    return max(1, min(default, cores))
