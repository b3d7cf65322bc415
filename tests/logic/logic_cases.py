# ---------------------------------------------------------------------------
# logic_cases.py: cocotb cases of the logic around the plant
# ---------------------------------------------------------------------------
import json
import math
import os

import cocotb
import numpy as np

from duty_plant import DutyPlant
from loop_driver import (ACQUIRE, BAND_SEARCH, FAILED, LOCKED, PLANT_FILE, PRESET, REF_LOST,
                         BenchFailure, LoopBench)
from model.loop import GAIN_LOCKED

LOCK_LIMIT  = 20e-6
HOLD_TIME   = 4e-6
TARGET      = 50e6
N_RANGE     = range(8, 13)
LSB         = 1024

# accumulator steps per decision in 1/1024 LSB, by gain
ACQUIRE_STEP = LSB // 2
TRACK_STEP   = LSB // 16
LOCKED_STEP  = LSB * GAIN_LOCKED
STEPS        = {0: ACQUIRE_STEP, 1: TRACK_STEP, 2: LOCKED_STEP, 3: 0}
TRACK_CYCLES = 64

ADDR_NDIV, ADDR_BAND, ADDR_CODE, ADDR_SUB, ADDR_STATUS, ADDR_DUTY = range(6)

# duty code loop
DECISION_CYCLES = 32
SEARCH_TIME     = 10 * DECISION_CYCLES / TARGET
PAIR_TIME       = 2 * DECISION_CYCLES / TARGET
DUTY_SLOPE      = 0.5
DUTY_OFFSET     = 1.5
DUTY_NOISE      = 0.15
DUTY_SEARCH, DUTY_MANUAL, DUTY_RAIL = 0x80, 0x40, 0x20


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


async def start(dut, ndiv, f_ref=TARGET, seed=1, phase=0.0, plant=None, duty=0.5):
    bench = LoopBench(dut, plant or params(), seed=seed, phase=phase, f_ref=f_ref, duty=duty)
    await bench.reset()
    await bench.run(8 * bench.half)
    if ndiv != 10:
        await bench.write(ADDR_NDIV, ndiv)
    return bench


async def lock_from_reset(dut, ndiv, f_ref=TARGET, seed=1, phase=0.0, limit=LOCK_LIMIT + 2e-6, duty=0.5):
    bench = await start(dut, ndiv, f_ref, seed, phase, duty=duty)
    record = await bench.run(limit, until=lambda r: r.lock == 1)
    check(record is not None, f"N = {ndiv}: no lock within {limit * 1e6:.0f} us of reset")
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
async def startup_case(dut, ndiv, duty=0.5):
    p = params()
    bench, lock_time = await lock_from_reset(dut, ndiv, duty=duty)
    target = ndiv * TARGET
    report(dut, f"startup N={ndiv}{'' if duty == 0.5 else f' at {duty:.0%} duty'}: lock_us = {lock_time * 1e6:.2f} band {int(dut.band.value)} "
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

    # ratios outside 8 to 12 and a rewrite of the same N are not changes
    for value in (7, 13, 0x10 | ndiv, ndiv):
        await bench.write(ADDR_NDIV, value)
    check(await bench.read(ADDR_NDIV) == ndiv and int(dut.lock.value) == 1, "a write that is no change of N")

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


@cocotb.test()
async def startup_duty_30(dut):
    await startup_case(dut, 12, duty=0.3)


@cocotb.test()
async def startup_duty_70(dut):
    await startup_case(dut, 8, duty=0.7)


# ---------------------------------------------------------------- band search
def frequency(params_, band, code):
    return float(np.interp(code, params_["codes"], params_["bands"][band]))


async def run_until_state(bench, state, step=None, limit=40e-6):
    record = await bench.run(limit, until=lambda r: r.state == state and (step is None or r.step == step))
    check(record is not None, f"state {state} step {step} not reached")
    return record


async def midway_case(dut, error):
    p = params()
    ndiv = 10
    lower = min(range(7), key=lambda b: abs(math.log(math.sqrt(centre(p, b) * centre(p, b + 1)) / (ndiv * TARGET))))
    target = math.sqrt(centre(p, lower) * centre(p, lower + 1))
    bench = await start(dut, ndiv, f_ref=target / ndiv)

    # one feedback edge added or swallowed in the last search count
    await run_until_state(bench, BAND_SEARCH, step=2)
    await bench.run(40 * 2 * bench.half)
    if error > 0:
        period = bench.rises[-1] - bench.rises[-2]
        later = math.ceil((bench.plant.time - bench.rises[-1]) / period) + 1
        bench.extra.append(bench.rises[-1] + (later + 0.75) * period)
    else:
        bench.swallow.append(bench.plant.time)
    record = await run_until_state(bench, ACQUIRE)
    control = dut.logic_dut.sequence_control
    counts = f"counts {int(control.below_count.value)} and {int(control.above_count.value)}"
    await bench.run(2 * bench.half)
    preset = bench.records[-1].code
    locked = await bench.run(LOCK_LIMIT, until=lambda r: r.lock == 1)
    report(dut, f"midway {error:+d} count: bands {lower}/{lower + 1}, {counts}, band {record.band}, preset code {preset}, "
                f"lock_us = {(locked.time - bench.release) * 1e6 if locked else float('nan'):.2f}")
    check(record.band in (lower, lower + 1), f"band {record.band}")
    check(32 <= preset <= 223, f"preset code {preset} outside 32 to 223")
    check(locked is not None and locked.time - bench.release <= LOCK_LIMIT, "no lock within 20 us")
    check(not any(r.cal_fail for r in bench.records), "cal_fail")


@cocotb.test()
async def midway_count_high(dut):
    await midway_case(dut, +1)


@cocotb.test()
async def midway_count_low(dut):
    await midway_case(dut, -1)


# ---------------------------------------------------------------- calibration failure
async def outside_case(dut, low):
    p = params()
    ndiv = 8 if low else 12
    f_ref = 0.93 * frequency(p, 0, 0) / ndiv if low else 1.07 * frequency(p, 7, 255) / ndiv
    bench = await start(dut, ndiv, f_ref=f_ref)
    failed = await bench.run(60e-6, until=lambda r: r.cal_fail == 1)
    check(failed is not None, "no cal_fail within 60 us")
    await bench.run(10e-6)
    check(not any(r.lock for r in bench.records), "lock asserted")
    check(bench.records[-1].state == FAILED and bench.records[-1].cal_fail, "not held in failure")
    report(dut, f"outside {'low' if low else 'high'}: cal_fail at "
                f"{(failed.time - bench.release) * 1e6:.2f} us in band {failed.band}, no lock")

    # a new N that the bands reach clears cal_fail at the write and locks
    reach = 12 if low else 8
    count = len(bench.records)
    await bench.write(ADDR_NDIV, reach)
    after = bench.records[count:]
    written = next(r for r in after if r.state == BAND_SEARCH)
    check(written.cal_fail == 0 and written.lock == 0, "cal_fail not cleared at the write")
    check(all(r.cal_fail for r in after[:after.index(written)]), "cal_fail cleared before the write")
    # every count of the sequence takes longer at this reference
    limit = LOCK_LIMIT * TARGET / f_ref
    locked = await bench.run(limit, until=lambda r: r.lock == 1)
    check(locked is not None, f"no lock at N = {reach} within {limit * 1e6:.1f} us of the write")
    report(dut, f"outside {'low' if low else 'high'}: N = {reach} written, cal_fail cleared at the write, "
                f"relock_us = {(locked.time - written.time) * 1e6:.2f} at {f_ref / 1e6:.2f} MHz")


@cocotb.test()
async def outside_bands_low(dut):
    await outside_case(dut, True)


@cocotb.test()
async def outside_bands_high(dut):
    await outside_case(dut, False)


# ---------------------------------------------------------------- change of N
CHAIN = [8, 9, 8, 10, 8, 11, 8, 12, 9, 10, 9, 11, 9, 12, 10, 11, 10, 12, 11, 12, 8]


@cocotb.test()
async def ndiv_every_change(dut):
    p = params()
    bench, _ = await lock_from_reset(dut, CHAIN[0])
    misses = []
    for old, new in zip(CHAIN, CHAIN[1:]):
        await bench.run(1e-6)
        count = len(bench.records)
        await bench.write(ADDR_NDIV, new)
        edge = next((r for r in bench.records[count:] if r.state == BAND_SEARCH), None)
        if edge is None or edge.lock or edge.cal_fail or int(dut.lock.value):
            misses.append(f"{old}->{new}: lock or cal_fail not cleared at the write")
            continue
        start_time = edge.time
        locked = await bench.run(LOCK_LIMIT, until=lambda r: r.lock == 1)
        if locked is None:
            misses.append(f"{old}->{new}: no relock")
            await bench.reset()
            await bench.run(8 * bench.half)
            await bench.write(ADDR_NDIV, new)
            await bench.run(LOCK_LIMIT, until=lambda r: r.lock == 1)
            continue
        relock = locked.time - start_time
        if locked.band not in nearest_bands(p, new * TARGET):
            misses.append(f"{old}->{new}: band {locked.band}")
        report(dut, f"ndiv {old}->{new}: relock_us = {relock * 1e6:.2f} band {locked.band}")
    check(not misses, "; ".join(misses))


# ---------------------------------------------------------------- lost reference
async def lost_case(dut, level):
    bench, _ = await lock_from_reset(dut, 10)
    await bench.run(2e-6)

    # a rising boundary stops it low, a falling one stops it high
    while bench.boundary % 2 != (1 if level else 0):
        await bench.step()
    stop = bench.boundary_time(bench.boundary)
    last_edge = stop - bench.half
    resume = stop + 3e-6 + (bench.half if level else 0)
    bench.stop_reference(stop, resume, level)
    frozen = bench.records[-1].value
    await bench.run(resume - stop)

    # a stopped-high reference falls half a cycle before it rises again
    after = [f for f in bench.feedback if last_edge < f[0] < resume - bench.half]
    dropped = next((k for k, f in enumerate(after) if f[1] == 0), None)
    check(dropped is not None, "lock held with no reference")
    check(dropped + 1 <= 8, f"lock fell after {dropped + 1} feedback cycles")
    check(all(f[2] == frozen for f in after), "accumulator moved with no reference")
    check(after[-1][3] == 1, "watchdog not set")

    locked = await bench.run(LOCK_LIMIT, until=lambda r: r.lock == 1)
    back = [r for r in bench.records if r.time > resume]
    check(any(r.state == REF_LOST for r in back), "reference loss not seen on return")
    check(locked is not None and locked.time - resume <= LOCK_LIMIT, "no relock within 20 us")
    report(dut, f"reference stopped {'high' if level else 'low'}: lock fell after {dropped + 1} feedback "
                f"cycles, relock_us = {(locked.time - resume) * 1e6:.2f}")


@cocotb.test()
async def reference_lost_low(dut):
    await lost_case(dut, 0)


@cocotb.test()
async def reference_lost_high(dut):
    await lost_case(dut, 1)


@cocotb.test()
async def reset_without_reference(dut):
    bench = LoopBench(dut, params())
    bench.stop_reference(0.0, 4e-6, 0)
    await bench.reset()
    await bench.run(2e-6)
    for name in ("code", "sub", "band", "ndiv", "acq", "lock", "cal_fail"):
        check(getattr(dut, name).value.is_resolvable, f"{name} unknown with no reference")
    check(int(dut.lock.value) == 0 and int(dut.cal_fail.value) == 0, "lock or cal_fail with no reference")
    check(int(dut.logic_dut.watchdog_lost.value) == 1, "watchdog not set with no reference")
    locked = await bench.run(LOCK_LIMIT + 2e-6, until=lambda r: r.lock == 1)
    check(locked is not None and locked.time - 4e-6 <= LOCK_LIMIT, "no lock within 20 us of the reference")
    report(dut, f"reset without reference: lock_us = {(locked.time - 4e-6) * 1e6:.2f} after it starts")


# ---------------------------------------------------------------- rails
def drift_to(bench, p, band, code, ndiv=10):
    """Scale the ring so that code in band gives N times the reference."""
    bench.plant.drift = ndiv * bench.plant.f_ref / frequency(p, band, code)


@cocotb.test()
async def rail_in_acquisition(dut):
    p = params()
    bench = await start(dut, 10)
    band = (await run_until_state(bench, PRESET, step=0)).band

    # the lock point moves to code 250 before the preset counts, then 0.8% beyond the top code
    drift_to(bench, p, band, 250)
    await run_until_state(bench, ACQUIRE)
    bench.plant.drift *= 1 - 0.008
    moved = await bench.run(20e-6, until=lambda r: r.state == PRESET)
    check(moved is not None, "no move from the rail")
    rail = [r for r in bench.records if r.time < moved.time and r.code == 255 and r.value >= 255 * LSB + 896]
    locked = await bench.run(LOCK_LIMIT, until=lambda r: r.lock == 1)
    report(dut, f"rail in acquisition: band {band} -> {moved.band} after {len(rail)} decisions at the rail, "
                f"relock_us = {(locked.time - moved.time) * 1e6 if locked else float('nan'):.2f}")
    check(len(rail) >= 32, f"moved after {len(rail)} decisions at the rail")
    check(moved.band == band + 1, f"moved from band {band} to {moved.band}")
    check(locked is not None and not any(r.cal_fail for r in bench.records), "no lock or cal_fail")


@cocotb.test()
async def rail_in_lock(dut):
    p = params()
    bench = await start(dut, 10)
    band = (await run_until_state(bench, PRESET, step=0)).band

    # lock just under the top code, then a drift of 0.2% beyond it
    drift_to(bench, p, band, 253)
    near = await bench.run(40e-6, until=lambda r: r.lock == 1 and r.gain == 2)
    check(near is not None and near.code >= 250 and near.band == band, "no lock near the top code")
    bench.plant.drift *= 1 - 0.0022
    moved = await bench.run(80e-6, until=lambda r: r.state == PRESET)
    check(moved is not None, "no move from the rail in lock")
    before = [r for r in bench.records if r.time < moved.time][-1]
    check(before.state == LOCKED, f"left state {before.state}, not locked, for the move")
    locked = await bench.run(LOCK_LIMIT, until=lambda r: r.lock == 1)
    report(dut, f"rail in lock: band {band} -> {moved.band}, "
                f"relock_us = {(locked.time - moved.time) * 1e6 if locked else float('nan'):.2f}")
    check(moved.band == band + 1, f"moved from band {band} to {moved.band}")
    check(locked is not None and not any(r.cal_fail for r in bench.records), "no lock or cal_fail")


@cocotb.test()
async def preset_onto_rail(dut):
    p = params()
    bench = await start(dut, 10)
    record = await run_until_state(bench, PRESET, step=0)
    band = record.band

    # the ring moves so that the lock point sits at code 250, and the high
    # count of the preset loses one edge, which puts the preset on the rail
    drift_to(bench, p, band, 250)
    await run_until_state(bench, PRESET, step=1)
    await bench.run(60 * 2 * bench.half)
    bench.swallow.append(bench.plant.time)
    await run_until_state(bench, ACQUIRE)
    await bench.run(2 * bench.half)
    record = bench.records[-1]
    locked = await bench.run(LOCK_LIMIT, until=lambda r: r.lock == 1)
    report(dut, f"preset one count off: preset code {record.code} in band {band}, final band "
                f"{bench.records[-1].band}, lock {'yes' if locked else 'no'}")
    check(record.code == 255, f"preset code {record.code}, not on the rail")
    check(locked is not None, "no lock")
    check(bench.records[-1].band == band, "band moved on a touch of the rail")
    check(not any(r.cal_fail for r in bench.records), "cal_fail")


# ---------------------------------------------------------------- gains at lock
async def lock_and_track(dut, duration=4e-6):
    """Records from reset through lock and duration beyond, and the index of the lock edge."""
    bench, _ = await lock_from_reset(dut, 10, seed=7)
    await bench.run(duration)
    records = bench.records
    edge = next(k for k, r in enumerate(records) if r.lock)
    return records, edge


def sizes(steps):
    return " or ".join(str(size) for size in sorted(set(map(abs, steps)))) or "none"


@cocotb.test()
async def integral_steps(dut):
    check(LOCKED_STEP == int(LOCKED_STEP), f"locked gain {GAIN_LOCKED} is no whole step of 1/1024 LSB")
    records, edge = await lock_and_track(dut)
    steps = [records[k].value - records[k - 1].value for k in range(1, len(records))]

    # the decision at the lock edge still takes the acquisition step
    acquiring = [steps[k - 1] for k in range(1, edge + 1)
                 if records[k - 1].state == ACQUIRE and records[k].state in (ACQUIRE, LOCKED)][2:]
    tracking = steps[edge:edge + TRACK_CYCLES]
    locked = steps[edge + TRACK_CYCLES:]
    report(dut, f"integral steps read from the accumulator in 1/1024 LSB: acquisition {sizes(acquiring)} "
                f"over {len(acquiring)} decisions, tracking {sizes(tracking)} over {len(tracking)}, "
                f"locked {sizes(locked)} over {len(locked)}")
    check(len(acquiring) >= 16 and all(abs(s) == ACQUIRE_STEP for s in acquiring),
          f"acquisition step {sizes(acquiring)} in 1/1024 LSB, not {ACQUIRE_STEP}")
    check(abs(steps[edge - 1]) == ACQUIRE_STEP, "the decision at the lock edge is not at the acquisition step")
    check(len(tracking) == TRACK_CYCLES and all(abs(s) == TRACK_STEP for s in tracking),
          f"step for {TRACK_CYCLES} cycles after lock {sizes(tracking)} in 1/1024 LSB, not {TRACK_STEP}")
    check(len(locked) >= 100 and all(abs(s) == LOCKED_STEP for s in locked),
          f"locked step {sizes(locked)} in 1/1024 LSB, not {LOCKED_STEP:.0f}")
    check(any(s > 0 for s in locked) and any(s < 0 for s in locked), "locked decisions all of one sign")


@cocotb.test()
async def lock_declaration(dut):
    records, edge = await lock_and_track(dut, duration=1e-6)
    check(records[edge - 1].acq == 1 and records[edge].acq == 0, "acq does not fall with lock")
    window_run = 0
    for record in reversed(records[:edge]):
        if not record.in_window:
            break
        window_run += 1
    check(window_run == 64, f"lock declared after {window_run} cycles in window")
    report(dut, f"lock declaration: acq falls at the lock edge, window run {window_run}")


# ---------------------------------------------------------------- decision at the clock edge
@cocotb.test()
async def decision_across_edge(dut):
    bench, _ = await lock_from_reset(dut, 10, seed=5)
    await bench.run(3e-6)
    offsets = [step * 50e-12 for step in range(-10, 11)]
    plan = []
    forced = []

    # the decision changes at each clock edge plus an offset, 4 edges an offset
    def force(bench_, start):
        if bench_.boundary % 2 == 0 and plan:
            offset, level = plan.pop(0)
            edge = bench_.boundary_time(bench_.boundary + 1)
            bench_.push(edge + offset, "late_forced", level)
            forced.append((edge + offset, level))

    for offset in offsets:
        for repeat in range(4):
            plan.append((offset, (repeat + 1) % 2))
    first = len(bench.records)
    bench.decision = force
    await bench.run(len(plan) * 2 * bench.half + 8 * bench.half)
    bench.decision = None
    records = bench.records[first - 1:]
    steps = [records[k].value - records[k - 1].value for k in range(1, len(records))]
    bad = [k for k in range(1, len(records)) if abs(steps[k - 1]) != STEPS[records[k - 1].gain]]
    check(not bad, f"{len(bad)} updates not exactly one step")

    # an edge takes the last change before it and steps two edges later
    wrong = 0
    judged = 0
    for k in range(3, len(records)):
        edge = records[k - 2].time
        if forced[0][0] > edge or any(abs(time - edge) < 1e-12 for time, _ in forced):
            continue
        level = [value for time, value in forced if time < edge][-1]
        judged += 1
        wrong += (steps[k - 1] > 0) != bool(level)
    check(judged >= 60 and wrong == 0, f"{wrong} of {judged} updates against the decision sampled")
    report(dut, f"decision across the clock edge: {len(records) - 1} updates, each one step; "
                f"{judged} judged by the decision at their edge, {wrong} wrong")


# ---------------------------------------------------------------- duty code
def duty_state(dut):
    control = dut.logic_dut.duty_control
    return int(control.mode.value), int(control.code.value), int(control.status.value)


async def duty_lock(dut, plant, ndiv=10):
    bench = await start(dut, ndiv)
    bench.duty_plant = plant
    locked = await bench.run(LOCK_LIMIT + 2e-6, until=lambda r: r.lock == 1)
    check(locked is not None, "no lock")
    return bench


async def duty_search_done(bench, dut):
    """Runs through the search that starts at lock, and returns its code."""
    await bench.run(2 / TARGET)
    check(duty_state(dut)[2] & DUTY_SEARCH, "no duty search at lock")
    await bench.run(SEARCH_TIME)
    mode, code, status = duty_state(dut)
    check(mode == 2 and not status & DUTY_SEARCH, f"duty search not ended (mode {mode})")
    return code


async def duty_service(bench, dut, pairs):
    """Codes at every pair's end over pairs, checked one step apart at most."""
    codes = [duty_state(dut)[1]]
    for _ in range(pairs):
        await bench.run(PAIR_TIME)
        codes.append(duty_state(dut)[1])
    jumps = [b - a for a, b in zip(codes, codes[1:]) if abs(b - a) > 1]
    check(not jumps, f"service steps of {jumps} codes in one pair")
    return codes


async def duty_centre_case(dut, centre, offset, seed):
    plant = DutyPlant(centre, DUTY_SLOPE, offset, DUTY_NOISE, seed)
    bench = await duty_lock(dut, plant)
    code = await duty_search_done(bench, dut)
    ideal = plant.ideal_code()
    codes = await duty_service(bench, dut, 16)
    band = abs(offset) / DUTY_SLOPE + 1
    report(dut, f"duty {centre:.1f}% at mid-code, latch offset {offset:+.1f}%: search code {code} "
                f"(ideal {ideal:.1f}), service codes {min(codes)} to {max(codes)}, "
                f"duty {plant.duty(codes[-1]):.2f}%")

    # One search alone would end the offset's 3 codes off; the pair's mean ends within one.
    check(abs(code - ideal) <= 1, f"search code {code}, ideal {ideal:.1f}")
    check(all(abs(c - ideal) <= band for c in codes), f"service codes {codes} leave the offset band")
    check(not duty_state(dut)[2] & DUTY_RAIL, "rail flag inside the range")
    check(await bench.read(ADDR_DUTY) == codes[-1], "duty read-back")


@cocotb.test()
async def duty_low_part(dut):
    await duty_centre_case(dut, 44.0, DUTY_OFFSET, seed=21)


@cocotb.test()
async def duty_high_part(dut):
    await duty_centre_case(dut, 57.0, -DUTY_OFFSET, seed=22)


async def duty_rail_case(dut, centre, offset, seed):
    plant = DutyPlant(centre, DUTY_SLOPE, offset, DUTY_NOISE, seed)
    bench = await duty_lock(dut, plant)
    code = await duty_search_done(bench, dut)
    rail = 31 if centre < 50 else 0
    codes = await duty_service(bench, dut, 8)
    status = await bench.read(ADDR_DUTY)
    report(dut, f"duty {centre:.1f}% at mid-code, out of reach: search code {code}, service codes "
                f"{min(codes)} to {max(codes)}, register {status:#04x}, duty {plant.duty(codes[-1]):.2f}%")
    check(abs(code - rail) <= 1, f"search code {code}, not at the rail {rail}")
    check(all(c == rail for c in codes[2:]), f"code {codes} not held at {rail}")
    check(status == DUTY_RAIL | rail, f"register {status:#04x}, not the rail flag and code {rail}")


@cocotb.test()
async def duty_rail_top(dut):
    await duty_rail_case(dut, 38.0, -DUTY_OFFSET, seed=23)


@cocotb.test()
async def duty_rail_bottom(dut):
    await duty_rail_case(dut, 62.0, DUTY_OFFSET, seed=24)


@cocotb.test()
async def duty_drift_in_service(dut):
    plant = DutyPlant(47.0, DUTY_SLOPE, DUTY_OFFSET, DUTY_NOISE, seed=25)
    bench = await duty_lock(dut, plant)
    code = await duty_search_done(bench, dut)

    # the part falls by 4% of duty, 8 codes, in service
    plant.centre -= 4.0
    codes = await duty_service(bench, dut, 16)
    band = DUTY_OFFSET / DUTY_SLOPE + 1
    report(dut, f"duty drift of -4% in service: code {code} -> {codes[-1]} (ideal {plant.ideal_code():.1f}) "
                f"in {sum(1 for a, b in zip(codes, codes[1:]) if a != b)} single steps")
    check(all(b >= a for a, b in zip(codes, codes[1:])), f"service stepped against the drift: {codes}")
    check(abs(codes[-1] - plant.ideal_code()) <= band, f"code {codes[-1]} short of {plant.ideal_code():.1f}")


@cocotb.test()
async def duty_register(dut):
    plant = DutyPlant(46.0, DUTY_SLOPE, DUTY_OFFSET, DUTY_NOISE, seed=26)
    bench = await duty_lock(dut, plant)
    await duty_search_done(bench, dut)

    # a manual code holds, with no swap and no step
    await bench.write(ADDR_DUTY, DUTY_MANUAL | 3)
    held = []
    for _ in range(6):
        await bench.run(PAIR_TIME)
        held.append((int(dut.duty.value), int(dut.duty_swap.value)))
    check(all(h == (3, 0) for h in held), f"manual code not held: {held}")
    check(await bench.read(ADDR_DUTY) == DUTY_MANUAL | 3, "manual read-back")

    # a plain write hands the written code back to service, which walks it in
    await bench.write(ADDR_DUTY, 3)
    codes = await duty_service(bench, dut, 24)
    check(await bench.read(ADDR_DUTY) & DUTY_MANUAL == 0, "manual flag after a plain write")
    check(codes[0] == 3 and abs(codes[-1] - plant.ideal_code()) <= DUTY_OFFSET / DUTY_SLOPE + 1,
          f"service from code 3 ended at {codes[-1]}")

    # a change of N runs a new search at the next lock
    await bench.write(ADDR_NDIV, 11)
    relocked = await bench.run(LOCK_LIMIT, until=lambda r: r.lock == 1)
    check(relocked is not None, "no lock at N = 11")
    code = await duty_search_done(bench, dut)
    report(dut, f"duty register: manual code 3 held for {len(held)} pairs, service from 3 to {codes[-1]}, "
                f"new search after a change of N to code {code}")
    check(abs(code - plant.ideal_code()) <= 1, f"search code {code} after the change of N")
