# ---------------------------------------------------------------------------
# loop_driver.py: the plant closed around the logic in cocotb
# ---------------------------------------------------------------------------
import heapq
import itertools
import sys
from dataclasses import dataclass
from pathlib import Path

from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.acquisition import Inputs, Plant  # noqa: E402

PLANT_FILE = ROOT / "tests" / "cases" / "logic" / "plant_typ.json"
READ_DELAY = 1e-12
PULSE      = 200e-12

# sequencer states
RESET, BAND_SEARCH, PRESET, ACQUIRE, LOCKED, REF_LOST, FAILED = range(7)
STATE_NAMES = ["reset", "band search", "preset", "acquire", "locked", "reference lost", "failed"]


class BenchFailure(AssertionError):
    pass


def value_of(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise BenchFailure(f"{name} is unknown: {value}")
    return int(value)


@dataclass
class Record:
    time: float
    value: int
    lock: int
    acq: int
    state: int
    band: int
    code: int
    cal_fail: int
    gain: int
    in_window: int
    step: int


@dataclass
class Gap:
    stop: float
    resume: float
    level: int


class LoopBench:
    def __init__(self, dut, params, seed=1, phase=0.0, f_ref=None, duty=0.5):
        self.dut = dut
        self.plant = Plant(params, seed=seed, phase=phase, f_ref=f_ref)
        self.period = self.plant.reference.period
        self.half = self.period / 2
        self.duty = duty
        self.gaps = []
        self.events = []
        self.order = itertools.count()
        self.now_ps = 0
        self.boundary = 0
        self.records = []
        self.rises = []
        self.errors = []
        self.extra = []
        self.swallow = []
        self.decision = None
        self.duty_plant = None
        self.release = None
        self.feedback = []

    # ------------------------------------------------------------- reference
    def stop_reference(self, stop, resume, level):
        """No reference edge from stop to resume, the reference held at level."""
        self.gaps.append(Gap(stop, resume, level))
        self.plant.reference.gaps.append((stop, resume))

    def boundary_time(self, boundary):
        """Rising edges at even boundaries, falling edges at odd ones."""
        return (boundary // 2 + (self.duty if boundary % 2 else 0.0)) * self.period

    def level_at(self, boundary):
        time = self.boundary_time(boundary)
        for gap in self.gaps:
            if gap.stop - 1e-15 <= time < gap.resume - 1e-15:
                if abs(time - (gap.resume - (1 - self.duty) * self.period)) < 1e-15:
                    return 0
                return gap.level
        return 1 - boundary % 2

    # ------------------------------------------------------------- time
    async def wait_until(self, time):
        target = int(round(time * 1e12))
        if target > self.now_ps:
            await Timer(target - self.now_ps, unit="ps")
            self.now_ps = target

    def push(self, time, name, value):
        heapq.heappush(self.events, (time, next(self.order), name, value))

    def inputs(self):
        dut = self.dut
        return Inputs(band=value_of(dut.band, "band"), code=value_of(dut.code, "code"),
                      sub=value_of(dut.sub, "sub"), acq=value_of(dut.acq, "acq"),
                      ndiv=value_of(dut.ndiv, "ndiv"))

    def record(self):
        dut = self.dut
        logic = dut.logic_dut
        self.records.append(Record(
            time=self.plant.time, value=value_of(logic.core.accumulator.value, "accumulator"),
            lock=value_of(dut.lock, "lock"), acq=value_of(dut.acq, "acq"),
            state=value_of(logic.state, "state"), band=value_of(dut.band, "band"),
            code=value_of(dut.code, "code"), cal_fail=value_of(dut.cal_fail, "cal_fail"),
            gain=value_of(logic.gain, "gain"), in_window=value_of(logic.in_window_sync, "in_window_sync"),
            step=value_of(logic.sequence_control.step, "step")))

    # ------------------------------------------------------------- events
    def schedule(self, edges, ndiv, frequency):
        for edge in edges:
            if self.swallow and edge.time >= self.swallow[0]:
                self.swallow.pop(0)
                continue
            self.push(edge.time, "div_main", 1)
            self.push(edge.time + ndiv / (2 * frequency), "div_main", 0)
            self.push(edge.time + edge.window, "in_window", int(edge.in_window))
            self.push(edge.time + edge.window + 100e-12, "late", int(edge.late))
            self.rises.append(edge.time)
            self.errors.append(edge.error)
        while self.extra and self.extra[0] < self.plant.time:
            time = self.extra.pop(0)
            self.push(time, "div_main", 1)
            self.push(time + PULSE, "div_main", 0)

    async def fire(self, until):
        while self.events and self.events[0][0] < until:
            time, _, name, value = heapq.heappop(self.events)
            await self.wait_until(max(time, self.now_ps * 1e-12))
            if name == "late" and self.decision is not None:
                continue
            if name == "late_forced":
                name = "late"
            getattr(self.dut, name).value = value
            if name == "div_main" and value == 1:
                await Timer(1, unit="ps")
                self.now_ps += 1
                self.feedback.append((self.now_ps * 1e-12, value_of(self.dut.lock, "lock"),
                                      value_of(self.dut.logic_dut.core.accumulator.value, "accumulator"),
                                      value_of(self.dut.logic_dut.watchdog_lost, "watchdog")))

    async def step(self):
        """From the present reference edge to the next."""
        start = self.boundary_time(self.boundary)
        await self.wait_until(start)
        self.dut.ref_in.value = self.level_at(self.boundary)
        if self.decision is not None:
            self.decision(self, start)
        await self.wait_until(start + READ_DELAY)
        falling = self.boundary % 2 == 1
        if falling and self.release is not None:
            self.record()
        inputs = self.inputs()
        if self.duty_plant is not None:
            self.duty_plant.step(self.dut, start, rising=not falling)
        stop = self.boundary_time(self.boundary + 1)
        frequency = self.plant.dac_frequency(inputs.band, inputs.code, inputs.sub) * self.plant.drift
        edges = self.plant.advance(stop, inputs)
        self.schedule(edges, inputs.ndiv, frequency)
        await self.fire(stop)
        self.boundary += 1

    async def run(self, duration, until=None):
        """Half cycles for duration, or until until(record) holds at a clk_logic edge."""
        stop = self.boundary_time(self.boundary) + duration
        while self.boundary_time(self.boundary) < stop - 1e-15:
            count = len(self.records)
            await self.step()
            if until is not None and len(self.records) > count and until(self.records[-1]):
                return self.records[-1]
        return None

    # ------------------------------------------------------------- reset and registers
    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.run(2 * cycles * self.half)
        self.dut.rst_n.value = 1
        self.release = self.boundary_time(self.boundary)

    async def write(self, address, data):
        """A register write taken at the next clk_logic edge."""
        dut = self.dut
        while self.boundary % 2 == 1:
            await self.step()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self.step()
        await self.step()
        dut.reg_we.value = 0

    async def read(self, address):
        self.dut.reg_addr.value = address
        await Timer(1, unit="ps")
        self.now_ps += 1
        return value_of(self.dut.reg_rdata, f"register {address}")

    # ------------------------------------------------------------- views
    def lock_time(self):
        for record in self.records:
            if record.lock:
                return record.time - self.release
        return None

    def first(self, condition, after=0.0):
        for record in self.records:
            if record.time >= after and condition(record):
                return record
        return None
