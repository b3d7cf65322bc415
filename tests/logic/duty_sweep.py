# ---------------------------------------------------------------------------
# duty_sweep.py: start-up over reference duty, phase and preset error
# ---------------------------------------------------------------------------
import os

import cocotb

from logic_cases import ACQUIRE, LOCK_LIMIT, start
from loop_driver import BenchFailure

DUTIES = (0.3, 0.5, 0.7)
ERRORS = (-0.01, 0.01)
PHASES = int(os.environ.get("DUTY_PHASES", "100"))


@cocotb.test()
async def duty_sweep(dut):
    starts, locked, worst = 0, 0, 0.0
    for duty in DUTIES:
        for error in ERRORS:
            for k in range(PHASES):
                ndiv = 8 + k % 5
                bench = await start(dut, ndiv, seed=k + 1, phase=ndiv * k / PHASES, duty=duty)

                # the ring moves by the preset error once the loop closes
                entered = await bench.run(LOCK_LIMIT, until=lambda r: r.state == ACQUIRE)
                if entered is not None:
                    bench.plant.drift *= 1 + error
                    record = await bench.run(LOCK_LIMIT, until=lambda r: r.lock == 1)
                else:
                    record = None

                starts += 1
                lock_time = record.time - bench.release if record is not None else None
                if lock_time is not None and lock_time <= LOCK_LIMIT:
                    locked += 1
                    worst = max(worst, lock_time)
                else:
                    dut._log.info(f"no lock within 20 us: duty {duty:.0%}, preset error {error:+.0%}, "
                                  f"phase {k / PHASES:.2f}, N = {ndiv}")

    dut._log.info(f"duty_starts = {starts}")
    dut._log.info(f"duty_locked = {locked}")
    dut._log.info(f"duty_worst_lock_us = {worst * 1e6:.2f}")
    if locked != starts:
        raise BenchFailure(f"{starts - locked} of {starts} starts did not lock within 20 us")
