# ---------------------------------------------------------------------------
# duty_plant.py: spine duty against code, seen by the duty detector
# ---------------------------------------------------------------------------
import math

import numpy as np

MID_CODE = 16
FILTER_TAU = 100e-9


class DutyPlant:
    """A corrector with a straight duty-against-code line, and a detector whose
    filters settle with FILTER_TAU and whose latch has a threshold offset and
    noise, all in percent of duty. The latch fires at each rising reference
    edge, and swap crosses its inputs."""

    def __init__(self, centre, slope, offset, noise, seed):
        self.centre = centre
        self.slope = slope
        self.offset = offset
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.filtered = None
        self.time = None
        self.latches = 0

    def duty(self, code):
        return self.centre + self.slope * (code - MID_CODE)

    def ideal_code(self):
        return MID_CODE + (50.0 - self.centre) / self.slope

    def step(self, dut, time, rising):
        target = self.duty(int(dut.duty.value))
        if self.filtered is None:
            self.filtered = target
        else:
            self.filtered += (target - self.filtered) * (1 - math.exp(-(time - self.time) / FILTER_TAU))
        self.time = time
        if rising:
            error = self.filtered - 50.0
            seen = -error if int(dut.duty_swap.value) else error
            dut.slow.value = int(seen + self.offset + self.random.normal(0.0, self.noise) < 0)
            self.latches += 1
