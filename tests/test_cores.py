# ---------------------------------------------------------------------------
# test_cores.py: bench worker counts from the given cores
# ---------------------------------------------------------------------------
import pytest

from lib.cores import CoresError, bench_workers, told_threads

EIGHT = set(range(8))


def test_default_on_a_free_machine():
    assert bench_workers(2, environ={}, affinity=EIGHT) == 2


def test_signoff_one_core_job():
    assert bench_workers(2, environ={"OMP_NUM_THREADS": "1"}, affinity=EIGHT) == 1
    assert bench_workers(3, environ={"OMP_NUM_THREADS": "2"}, affinity=EIGHT) == 2


def test_affinity_mask_limits():
    assert bench_workers(3, environ={}, affinity={5}) == 1
    assert bench_workers(3, environ={}, affinity={2, 6}) == 2


def test_smaller_of_mask_and_threads():
    assert bench_workers(4, environ={"OMP_NUM_THREADS": "3"}, affinity={0, 1}) == 2
    assert bench_workers(4, environ={"OMP_NUM_THREADS": "2"}, affinity={0, 1, 2}) == 2


def test_never_above_the_default():
    assert bench_workers(1, environ={"OMP_NUM_THREADS": "8"}, affinity=EIGHT) == 1


def test_own_process_mask():
    assert 1 <= bench_workers(2, environ={}) <= 2


def test_nested_thread_list_gives_outer_count():
    assert told_threads({"OMP_NUM_THREADS": "3,2"}) == 3
    assert told_threads({"OMP_NUM_THREADS": " "}) is None
    assert told_threads({}) is None


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ",2"])
def test_garbled_thread_count_fails(text):
    with pytest.raises(CoresError, match="OMP_NUM_THREADS"):
        bench_workers(2, environ={"OMP_NUM_THREADS": text}, affinity=EIGHT)


@pytest.mark.parametrize("default", [0, -2, 1.5, "2", True])
def test_bad_default_fails(default):
    with pytest.raises(CoresError, match="default"):
        bench_workers(default, environ={}, affinity=EIGHT)
