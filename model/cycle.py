# ---------------------------------------------------------------------------
# cycle.py: seeded per-cycle loop with sign decisions
# ---------------------------------------------------------------------------
import numpy as np

from model.loop import F_REF, UPDATE_DELAY


def run(reference, share, lsb_fraction, step_lsb, noise_sigma, seed, f_ref=F_REF):
    """Feedback edge times (s) for reference edge times, one per cycle.

    Each cycle the pump removes share of the error, and the sampler decides
    the sign of the error plus Gaussian noise. The decision's DAC step lands
    half a cycle later, so that cycle gains only the other half.
    """
    random = np.random.default_rng(seed)
    noise = random.normal(0.0, noise_sigma, len(reference))
    unit = lsb_fraction * step_lsb / f_ref
    output = np.zeros(len(reference))
    accumulated = 0.0
    for n in range(len(reference) - 1):
        error = reference[n] - output[n]
        decision = 1.0 if error + noise[n] > 0 else -1.0
        output[n + 1] = output[n] + share * error + unit * (accumulated + (1 - UPDATE_DELAY) * decision)
        accumulated += decision
    return output


def transfer(frequency, amplitude, cycles, share, lsb_fraction, step_lsb, noise_sigma, seed, f_ref=F_REF):
    """|H| at frequency from a sinusoidal reference phase, read by correlation."""
    n = np.arange(cycles)
    carrier = np.exp(-2j * np.pi * frequency * n / f_ref)
    reference = amplitude * np.sin(2 * np.pi * frequency * n / f_ref)
    output = run(reference, share, lsb_fraction, step_lsb, noise_sigma, seed, f_ref)
    settled = slice(cycles // 4, None)
    return abs(np.sum(output[settled] * carrier[settled])) / abs(np.sum(reference[settled] * carrier[settled]))
