# ---------------------------------------------------------------------------
# acquisition.py: per-reference-cycle plant for start-up and lock
# ---------------------------------------------------------------------------
import json
import math
import random
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

KEYS = {
    "corner": str, "kind": str, "source": str, "f_ref_hz": float, "codes": list, "bands": list,
    "slope": float, "pump_fraction": float, "pump_fraction_acq": float,
    "detector_gain_ratio": float, "sampler_offset_s": float, "sampler_noise_s": float,
}
OPTIONAL = {"generated": str, "dac_step": dict}
BANDS        = 8
WINDOW_SHARE = 1 / 5
LATCH_DELAY  = 100e-12

# DAC lines: eight code bits and eight sub-LSB cells, each cell an eighth of
# an LSB with the sub cells' measured response.
DAC_LINES    = tuple(f"code{k}" for k in range(8)) + ("sub",)
SUBSTEP      = 0.25e-9


class PlantError(ValueError):
    """A parameter file or plant input that cannot be used."""


# ---------------------------------------------------------------- parameters
def check_params(params):
    """The parameter dict, checked key by key, with numbers as floats."""
    if not isinstance(params, dict):
        raise PlantError("the parameters are not a JSON object")
    unknown = set(params) - set(KEYS) - set(OPTIONAL)
    missing = set(KEYS) - set(params)
    if unknown or missing:
        raise PlantError(f"unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    checked = {}
    for key, kind in {**KEYS, **OPTIONAL}.items():
        if key not in params:
            continue
        value = params[key]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise PlantError(f"{key} is not a finite number: {value!r}")
            value = float(value)
        elif not isinstance(value, kind):
            raise PlantError(f"{key} is not a {kind.__name__}: {value!r}")
        checked[key] = value

    codes = checked["codes"]
    if len(codes) < 2 or not all(isinstance(c, int) and 0 <= c <= 255 for c in codes) \
            or any(b <= a for a, b in zip(codes, codes[1:])) or codes[0] != 0 or codes[-1] != 255:
        raise PlantError(f"codes must rise from 0 to 255: {codes}")
    bands = checked["bands"]
    if len(bands) != BANDS:
        raise PlantError(f"{len(bands)} bands, not {BANDS}")
    for band, row in enumerate(bands):
        if not isinstance(row, list) or len(row) != len(codes) or not all(
                isinstance(f, (int, float)) and not isinstance(f, bool) and math.isfinite(f) and f > 0
                for f in row):
            raise PlantError(f"band {band} is not {len(codes)} positive frequencies: {row!r}")
        if any(b <= a for a, b in zip(row, row[1:])):
            raise PlantError(f"band {band} does not rise with code: {row}")
    checked["bands"] = [[float(f) for f in row] for row in bands]

    if checked["f_ref_hz"] <= 0:
        raise PlantError("f_ref_hz must be positive")
    if not 0 < checked["slope"] <= 2:
        raise PlantError(f"slope {checked['slope']} lies outside 0 to 2")
    if not 0 < checked["pump_fraction"] < checked["pump_fraction_acq"] < 1:
        raise PlantError("pump fractions must satisfy 0 < pump_fraction < pump_fraction_acq < 1")
    if not 0 < checked["detector_gain_ratio"] <= 2:
        raise PlantError(f"detector_gain_ratio {checked['detector_gain_ratio']} lies outside 0 to 2")
    if abs(checked["sampler_offset_s"]) > 1e-9 or not 0 <= checked["sampler_noise_s"] < 1e-9:
        raise PlantError("sampler offset and noise must lie within 1 ns")
    if "dac_step" in checked:
        checked["dac_step"] = check_dac_step(checked["dac_step"])
    return checked


def check_dac_step(step):
    """The DAC's line responses: a time grid and, per line and direction, the share of the final move."""
    if set(step) != {"grid_s", "lines"}:
        raise PlantError(f"dac_step needs grid_s and lines, not {sorted(step)}")
    grid = step["grid_s"]
    if isinstance(grid, np.floating):
        grid = float(grid)
    if isinstance(grid, bool) or not isinstance(grid, (int, float)) or not 0 < grid < 1e-8:
        raise PlantError(f"dac_step grid_s {grid!r} is not a step under 10 ns")
    lines = step["lines"]
    if not isinstance(lines, dict) or set(lines) != set(DAC_LINES):
        raise PlantError(f"dac_step lines must be {list(DAC_LINES)}")
    tables = {}
    length = None
    for line in DAC_LINES:
        if not isinstance(lines[line], dict) or set(lines[line]) != {"rise", "fall"}:
            raise PlantError(f"dac_step {line} needs rise and fall")
        tables[line] = {}
        for direction in ("rise", "fall"):
            share = lines[line][direction]
            if isinstance(share, np.ndarray):
                share = share.tolist()
            if not isinstance(share, list) or len(share) < 4 or not all(
                    isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in share):
                raise PlantError(f"dac_step {line} {direction} is not a list of numbers")
            if length is None:
                length = len(share)
            if len(share) != length:
                raise PlantError(f"dac_step {line} {direction} has {len(share)} points, not {length}")
            if abs(share[0]) > 0.25 or abs(share[-1] - 1) > 0.1:
                raise PlantError(f"dac_step {line} {direction} runs from {share[0]} to {share[-1]}, not 0 to 1")
            tables[line][direction] = np.array(share, dtype=float)
    return {"grid_s": float(grid), "lines": tables}


def load_params(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlantError(f"cannot read {path}: {error}") from error
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise PlantError(f"{path}: not JSON: {error}") from error
    return check_params(params)


# ---------------------------------------------------------------- reference
@dataclass
class Reference:
    """Rising edges every period from 0, none inside any (stop, resume) gap."""
    period: float
    gaps: list = field(default_factory=list)

    def running(self, time):
        return not any(stop <= time < resume for stop, resume in self.gaps)

    def rises_near(self, time, span):
        """Rising edges within span of time."""
        first = math.ceil((time - span) / self.period)
        last = math.floor((time + span) / self.period)
        return [k * self.period for k in range(first, last + 1)
                if k >= 0 and self.running(k * self.period)]


# ---------------------------------------------------------------- DAC
class DacLines:
    """The DAC's level in LSB, each line moving by its own measured response.

    A line that changes adds its weight times its response's share from the
    change on, so a line that changes again before it has settled sums both.
    """

    def __init__(self, step):
        self.grid = step["grid_s"]
        self.tables = step["lines"]
        self.span = self.grid * (len(self.tables["sub"]["rise"]) - 1)
        self.times = np.arange(len(self.tables["sub"]["rise"])) * self.grid
        self.bits = None
        self.final = 0.0
        self.moves = []

    @staticmethod
    def weights(code, sub):
        """(line, table, weight) of every line that is on at code and sub."""
        on = [(f"code{k}", f"code{k}", 2.0 ** k) for k in range(8) if code >> k & 1]
        on += [(f"sub{k}", "sub", 1 / 8) for k in range(8) if sub >> k & 1]
        return on

    def set(self, time, code, sub):
        bits = {line: (table, weight) for line, table, weight in self.weights(code, sub)}
        self.final = float(sum(weight for _, weight in bits.values()))
        if self.bits is not None:
            for line in set(bits) | set(self.bits):
                if (line in bits) != (line in self.bits):
                    table, weight = bits.get(line) or self.bits[line]
                    direction = "rise" if line in bits else "fall"
                    sign = 1.0 if line in bits else -1.0
                    self.moves.append((time, sign * weight, self.tables[table][direction]))
        self.bits = bits

    def settled(self, time):
        self.moves = [move for move in self.moves if time - move[0] < self.span]
        return not self.moves

    def level(self, time):
        level = self.final
        for start, weight, share in self.moves:
            age = time - start
            if age < self.span:
                level -= weight * (1.0 - float(np.interp(age, self.times, share)))
        return level


# ---------------------------------------------------------------- plant
@dataclass
class Inputs:
    band: int
    code: int
    sub: int
    acq: int
    ndiv: int


@dataclass
class Edge:
    time: float
    error: float
    in_window: bool
    late: bool
    window: float


class Plant:
    def __init__(self, params, seed=1, phase=0.0, f_ref=None):
        self.p = check_params(params)
        self.f_ref = self.p["f_ref_hz"] if f_ref is None else f_ref
        self.reference = Reference(1 / self.f_ref)
        self.codes = np.array(self.p["codes"], dtype=float)
        self.random = random.Random(seed)
        self.time = 0.0
        self.phase = float(phase)
        self.next_edge = None
        self.late = False
        self.in_window = False
        self.drift = 1.0
        self.dac = DacLines(self.p["dac_step"]) if "dac_step" in self.p else None

    # ring frequency
    def dac_frequency(self, band, code, sub):
        """Ring frequency at the DAC's current, sub-LSB cells included."""
        if not 0 <= band < BANDS or not 0 <= code <= 255 or not 0 <= sub <= 255:
            raise PlantError(f"band {band}, code {code} or sub {sub} out of range")
        eighths = bin(sub & 0x7F).count("1") + (sub >> 7)
        level = min(code + eighths / 8, 255.0)
        return float(np.interp(level, self.codes, self.p["bands"][band]))

    def level_frequency(self, band, level):
        """Ring frequency at a DAC level in LSB."""
        return float(np.interp(min(max(level, 0.0), 255.0), self.codes, self.p["bands"][band]))

    def fraction(self, acq):
        return self.p["pump_fraction_acq"] if acq else self.p["pump_fraction"]

    # detector, pump and sampler at one main edge
    def main_edge(self, time, frequency, acq):
        """Detector error, window, decision and the pump's phase kick at a main edge."""
        window = WINDOW_SHARE / frequency
        rises = self.reference.rises_near(time, self.reference.period / 2)
        if rises:
            error = time - min(rises, key=lambda rise: abs(time - rise))
        else:
            error = -math.inf
        clipped = max(-window, min(window, error)) * self.p["detector_gain_ratio"]

        # e2 raises the control current for W + dt, e1 lowers it for W - dt
        alpha, s = self.fraction(acq), self.p["slope"]
        raise_time, lower_time = window + clipped, window - clipped
        kick = frequency * (((1 + alpha) ** s - 1) * raise_time + ((1 - alpha) ** s - 1) * lower_time)

        noise = self.random.gauss(0.0, self.p["sampler_noise_s"]) if self.p["sampler_noise_s"] else 0.0
        late = error + noise > self.p["sampler_offset_s"]
        inside = abs(error) < window
        return Edge(time, error, inside, late, window), kick

    # phase over an interval of fixed inputs
    def advance(self, stop, inputs):
        """Main edges from the present time to stop, with the inputs held.

        With the DAC's line responses the frequency is held over steps of
        SUBSTEP while any line is still moving, at its value mid-step.
        """
        if stop < self.time:
            raise PlantError("time runs backwards")
        if inputs.ndiv < 1:
            raise PlantError(f"ndiv {inputs.ndiv} is not a ratio")
        settled = self.dac_frequency(inputs.band, inputs.code, inputs.sub) * self.drift
        if self.dac is not None:
            self.dac.set(self.time, inputs.code, inputs.sub)
        if self.next_edge is None:
            self.next_edge = inputs.ndiv * math.floor(self.phase / inputs.ndiv + 1)
        edges = []
        while self.time < stop:
            if self.dac is None or self.dac.settled(self.time):
                end, frequency = stop, settled
            else:
                end = min(stop, self.time + SUBSTEP)
                level = self.dac.level((self.time + end) / 2)
                frequency = self.level_frequency(inputs.band, level) * self.drift
            arrival = self.time + (self.next_edge - self.phase) / frequency
            if arrival >= end:
                self.phase += (end - self.time) * frequency
                self.time = end
                continue
            self.time, self.phase = arrival, self.next_edge
            edge, kick = self.main_edge(arrival, frequency, inputs.acq)
            self.phase += kick
            self.next_edge += inputs.ndiv
            self.late, self.in_window = edge.late, edge.in_window
            edges.append(edge)
        return edges

    def cycle(self, inputs):
        """One reference cycle from the present time; its main edges."""
        return self.advance(self.time + self.reference.period, inputs)
