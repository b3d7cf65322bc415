# ---------------------------------------------------------------------------
# lock_sweep.py: lock time from reset over N and starting phase
# ---------------------------------------------------------------------------
import cocotb

from logic_cases import TARGET, lock_from_reset, params, report
from loop_driver import BenchFailure

STARTS = [(1, 0.0), (2, 0.37), (3, 0.71)]
LIMIT  = 60e-6
HOLD   = 10e-6


def drops(records):
    """Times at which lock fell after it was first asserted."""
    return [record.time for before, record in zip(records, records[1:]) if before.lock == 1 and record.lock == 0]


@cocotb.test()
async def lock_time_sweep(dut):
    f_ref = params()["f_ref_hz"]
    for ndiv in range(8, 13):
        for seed, share in STARTS:
            try:
                bench, lock_time = await lock_from_reset(dut, ndiv, f_ref=f_ref, seed=seed,
                                                         phase=share * ndiv, limit=LIMIT * TARGET / f_ref)
            except BenchFailure:
                report(dut, f"lock {ndiv} {seed} {share} none 0")
                continue
            await bench.run(HOLD * TARGET / f_ref)
            report(dut, f"lock {ndiv} {seed} {share} {lock_time * 1e6:.3f} {len(drops(bench.records))}")
