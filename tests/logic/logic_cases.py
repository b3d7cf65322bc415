# ---------------------------------------------------------------------------
# logic_cases.py: cocotb cases of the logic around the plant
# ---------------------------------------------------------------------------
import json
import math
import os

import cocotb
import numpy as np

from loop_driver import (ACQUIRE, BAND_SEARCH, FAILED, LOCKED, PLANT_FILE, PRESET, REF_LOST,
                         BenchFailure, LoopBench)

LOCK_LIMIT  = 20e-6
HOLD_TIME   = 4e-6
TARGET      = 50e6
N_RANGE     = range(8, 13)
LSB         = 1024

ADDR_NDIV, ADDR_BAND, ADDR_CODE, ADDR_SUB, ADDR_STATUS = range(5)


def params():
    with open(os.environ.get("PLANT_FILE", PLANT_FILE)) as handle:
        return json.load(handle)


def check(condition, message):
    if not condition:
        raise BenchFailure(message)


def centre(params_, band):
    return float(np.interp(128, params_["codes"], params_["bands"][band]))


def nearest_bands(params_, target):
    """Bands whose mid-code frequency lies within one search count of the nearest."""
    distance = {band: abs(math.log(centre(params_, band) / target)) for band in range(8)}
    best = min(distance.values())
    return {band for band, value in distance.items() if value <= best + math.log(1 + 1.5 / 64)}


async def start(dut, ndiv, f_ref=TARGET, seed=1, phase=0.0, plant=None):
    bench = LoopBench(dut, plant or params(), seed=seed, phase=phase, f_ref=f_ref)
    await bench.reset()
    await bench.run(8 * bench.half)
    if ndiv != 10:
        await bench.write(ADDR_NDIV, ndiv)
    return bench


async def lock_from_reset(dut, ndiv, f_ref=TARGET, seed=1, phase=0.0):
    bench = await start(dut, ndiv, f_ref, seed, phase)
    record = await bench.run(LOCK_LIMIT + 2e-6, until=lambda r: r.lock == 1)
    check(record is not None, f"N = {ndiv}: no lock within {LOCK_LIMIT * 1e6:.0f} us of reset")
    return bench, record.time - bench.release


async def hold(bench, duration=HOLD_TIME):
    """Lock must stay asserted for duration."""
    count = len(bench.records)
    await bench.run(duration)
    dropped = [r for r in bench.records[count:] if not r.lock]
    check(not dropped, f"lock dropped at {dropped[0].time * 1e6:.2f} us" if dropped else "")


def report(dut, message):
    dut._log.info(message)
    with open(os.environ.get("LOGIC_REPORT", os.devnull), "a") as handle:
        handle.write(message + "\n")


# ---------------------------------------------------------------- start-up and lock
async def startup_case(dut, ndiv):
    p = params()
    bench, lock_time = await lock_from_reset(dut, ndiv)
    target = ndiv * TARGET
    report(dut, f"startup N={ndiv}: lock_us = {lock_time * 1e6:.2f} band {int(dut.band.value)} "
                f"code {int(dut.code.value)}")
    check(lock_time <= LOCK_LIMIT, f"lock after {lock_time * 1e6:.2f} us")
    check(int(dut.band.value) in nearest_bands(p, target),
          f"band {int(dut.band.value)} is not nearest {target / 1e6:.0f} MHz")
    check(int(dut.cal_fail.value) == 0, "cal_fail with lock")
    await hold(bench)

    # register read-back
    check(await bench.read(ADDR_NDIV) == ndiv, "ndiv read-back")
    check(await bench.read(ADDR_BAND) == int(dut.band.value), "band read-back")
    check(await bench.read(ADDR_CODE) == int(dut.code.value), "code read-back")
    status = await bench.read(ADDR_STATUS)
    check(status & 1 == 1 and status & 2 == 0 and (status >> 4) & 7 == LOCKED, f"status {status:#04x}")

    # the ring averages exactly N times the reference once locked
    late = [t for t in bench.rises if t > bench.plant.time - 2e-6]
    rate = (len(late) - 1) / (late[-1] - late[0])
    check(abs(rate / TARGET - 1) < 1e-3, f"feedback at {rate / 1e6:.4f} MHz in lock")


@cocotb.test()
async def startup_n8(dut):
    await startup_case(dut, 8)


@cocotb.test()
async def startup_n9(dut):
    await startup_case(dut, 9)


@cocotb.test()
async def startup_n10(dut):
    await startup_case(dut, 10)


@cocotb.test()
async def startup_n11(dut):
    await startup_case(dut, 11)


@cocotb.test()
async def startup_n12(dut):
    await startup_case(dut, 12)
