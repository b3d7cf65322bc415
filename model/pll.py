# ---------------------------------------------------------------------------
# pll.py: loop figures of one corner from its block figures
# ---------------------------------------------------------------------------
import math

import numpy as np

from model import loop, noise, ramp
from model.loop import ModelError

DIVIDERS      = tuple(range(8, 13))
NOMINAL_N     = 10
RANGE         = (400e6, 600e6)
STATIC_ERROR  = 105e-12
SIGMA_SCALES  = (0.5, 1.0, 2.0)
SIGMA_ROUNDS  = 6


# ---------------------------------------------------------------- operating points
def tuning(params, temp):
    table = params["tuning"].get(str(temp))
    if table is None:
        raise ModelError(f"no tuning table at {temp} C")
    return ramp.Tuning({int(b): {int(c): float(f) for c, f in row.items()} for b, row in table.items()})


def currents(params, temp):
    row = params["currents"].get(str(temp))
    if row is None:
        raise ModelError(f"no DAC currents at {temp} C")
    return {int(c): float(i) for c, i in row.items()}


def local_slope(params, temp, band, code):
    """s = d ln f / d ln I_ctl between the measured codes either side of code."""
    table = tuning(params, temp)
    current = currents(params, temp)
    codes = sorted(current)
    index = int(np.clip(np.searchsorted(codes, code) - 1, 0, len(codes) - 2))
    low, high = codes[index], codes[index + 1]
    rise = math.log(table.frequency(band, high) / table.frequency(band, low))
    span = math.log(current[high] / current[low])
    if span <= 0:
        raise ModelError(f"DAC current does not rise from code {low} to {high}")
    return rise / span


def lsb_fraction(params, temp, band, code):
    """d ln f / d code, the fractional frequency of one LSB at code."""
    table = tuning(params, temp)
    low, high = max(0.0, code - 8), min(255.0, code + 8)
    return math.log(table.frequency(band, high) / table.frequency(band, low)) / (high - low)


def lock_point(params, temp, n_div):
    """Band that search keeps for N f_ref at temp, and the code that locks it."""
    table = tuning(params, temp)
    target = n_div * params["f_ref_hz"]
    band = ramp.searched_bands(table, target, count_error=0)[0]
    return band, float(np.clip(table.code_for(band, target), 0, 255))


def alpha(params):
    return params["pump"]["ich"] / params["pump"]["i_ctl"]


def gain_ratio(params):
    return params["detector"]["gain"] / loop_ideal(params)


def loop_ideal(params):
    return 2 * params["pump"]["ich"] / (2 * math.pi)


def phase_step_share(params, band, code, n_div, i_ctl=None):
    """Share of a phase step removed per reference cycle at band and code.

    The pump copies a fixed fraction of the control current, so i_ctl scales
    Ich and alpha alike and is used only as a check. N does not enter while
    the error stays inside the window. The locked integral path adds well
    under 1% of a cycle's correction and is left out.
    """
    if n_div not in DIVIDERS:
        raise ModelError(f"N = {n_div} is outside 8 to 12")
    if i_ctl is not None and not 0.2 < i_ctl / params["pump"]["i_ctl"] < 5:
        raise ModelError(f"control current {i_ctl:.3e} A is far from the measured {params['pump']['i_ctl']:.3e} A")
    slope = local_slope(params, params["temp"], band, code)
    return loop.proportional_share(slope, alpha(params), gain_ratio(params))


# ---------------------------------------------------------------- supply step
def supply_step_mv(params, n_div, pushing_pct, static_error=STATIC_ERROR):
    """Largest supply step whose frequency change the proportional path holds inside the window.

    A step moves the ring by pushing_pct per 100 mV. The pump removes share of
    the error a cycle, so the error settles where share t_e = T_ref df/f, and
    it must stay inside the window T_vco/5 less the static phase error.
    """
    if isinstance(pushing_pct, bool) or not isinstance(pushing_pct, (int, float)):
        raise ModelError(f"supply pushing must be a number, got {pushing_pct!r}")
    pushing = loop._positive("supply pushing", pushing_pct) / 100 / 0.1
    f_ref = params["f_ref_hz"]
    band, code = lock_point(params, params["temp"], n_div)
    share = phase_step_share(params, band, code, n_div)
    room = 1 / (5 * n_div * f_ref) - static_error
    if room <= 0:
        raise ModelError(f"the static phase error {static_error:.3e} s fills the window at N = {n_div}")
    return 1e3 * share * room * f_ref / pushing


# ---------------------------------------------------------------- noise
def free_rates(params, frequency):
    """Rate spectra of the free ring's timing error by source, 1/Hz.

    Control sources are currents into the control node, through the ring's
    slope. The replica path is the noise at vbn, through the ring's measured
    d ln f / d vbn.
    """
    ring = params["ring"]
    if "spectra" not in ring or "replica" not in params:
        raise ModelError("the parameters carry no simulated ring spectra or no replica path")
    rates = {"ring": noise.ring_rate_spectrum(frequency, ring["isf_phases"], ring["isf"], ring["bias_phases"],
                                              ring["spectra"], ring["nodes"])}
    for name, source in params["control"].items():
        rates[name] = (ring["slope"] / ring["i_ctl"]) ** 2 * noise.source_density(frequency, source)
    replica = params["replica"]
    rates["replica"] = replica["sensitivity_per_v"] ** 2 * noise.source_density(frequency, replica)
    return rates


def jitter(params, share, integral, integral_unit, lsb, frequency):
    """Output timing spectra by source, after the loop, s^2/Hz."""
    spectra = {}
    transfer = np.abs(loop.error_transfer(frequency, share, integral, params["f_ref_hz"])) ** 2
    for name, rates in free_rates(params, frequency).items():
        spectra[name] = transfer * noise.timing_spectrum(frequency, rates)
    spectra["sigma_delta"] = transfer * noise.sigma_delta_spectrum(frequency, lsb, params["f_ref_hz"])
    spectra["bang_bang"] = noise.decision_spectrum(frequency, share, integral, integral_unit,
                                                   params["f_ref_hz"])
    return spectra


def corner_sigma(params, share, lsb, frequency):
    """Sampler's rms error, iterated with the describing function, floored at 2 ps."""
    free = sum(noise.timing_spectrum(frequency, r) for r in free_rates(params, frequency).values())
    sigma = loop.SIGMA_FLOOR
    for _ in range(SIGMA_ROUNDS):
        integral = loop.integral_per_cycle(lsb, loop.GAIN_LOCKED, sigma, params["f_ref_hz"])
        tracked = noise.tracking_sigma(frequency, free, share, integral, params["f_ref_hz"])
        sigma = max(loop.SIGMA_FLOOR, math.hypot(tracked, params.get("sampler_noise_s", 0.0)))
    return sigma


# ---------------------------------------------------------------- figures
def worst_bandwidth(bandwidths, low=1e6, high=3e6):
    """The N whose bandwidth lies nearest a limit, as a ratio."""
    margin = {n: min(value / low, high / value) for n, value in bandwidths.items()}
    return min(margin, key=margin.get)


def figures(params):
    """Loop figures of the corner, with the per-source and per-N detail."""
    f_ref = params["f_ref_hz"]
    temp = params["temp"]
    frequency = loop.grid(f_ref)
    result = {"points": {}}

    for n_div in DIVIDERS:
        band, code = lock_point(params, temp, n_div)
        share = phase_step_share(params, band, code, n_div)
        lsb = lsb_fraction(params, temp, band, code)
        sigma = corner_sigma(params, share, lsb, frequency)
        point = {"band": band, "code": code, "share": share, "lsb": lsb, "sigma": sigma,
                 "bandwidth": loop.bandwidth(share, 0.0, f_ref)}
        for scale in SIGMA_SCALES:
            integral = loop.integral_per_cycle(lsb, loop.GAIN_LOCKED, max(loop.SIGMA_FLOOR, scale * sigma), f_ref)
            point[f"peaking_{scale:g}"] = loop.peaking_db(share, integral, f_ref)
            point[f"bandwidth_total_{scale:g}"] = loop.bandwidth(share, integral, f_ref)
        result["points"][n_div] = point

    worst = worst_bandwidth({n: p["bandwidth"] for n, p in result["points"].items()})
    result["bandwidth"] = result["points"][worst]["bandwidth"]
    result["bandwidth_n"] = worst
    for scale in SIGMA_SCALES:
        result[f"peaking_{scale:g}"] = max(p[f"peaking_{scale:g}"] for p in result["points"].values())
        widest = max(result["points"], key=lambda n: result["points"][n][f"bandwidth_total_{scale:g}"])
        result[f"bandwidth_total_{scale:g}"] = result["points"][widest][f"bandwidth_total_{scale:g}"]
        result[f"bandwidth_total_{scale:g}_n"] = widest
    result["peaking"] = max(result[f"peaking_{scale:g}"] for scale in SIGMA_SCALES)

    nominal = result["points"][NOMINAL_N]
    integral = loop.integral_per_cycle(nominal["lsb"], loop.GAIN_LOCKED, nominal["sigma"], f_ref)
    unit = nominal["lsb"] * loop.GAIN_LOCKED / f_ref
    spectra = jitter(params, nominal["share"], integral, unit, nominal["lsb"], frequency)
    result["spectra"] = {"frequency": frequency, **spectra}
    result["jitter_by_source"] = {name: noise.integrate(frequency, s) for name, s in spectra.items()}
    result["jitter"] = noise.integrate(frequency, sum(spectra.values()))
    result["sigma"] = nominal["sigma"]
    return result


def ramp_headroom(params):
    """Least DAC headroom over both ramps, with the worst case of each."""
    cold, hot = tuning(params, -40), tuning(params, 125)
    goals = ramp.targets(params["f_ref_hz"], DIVIDERS, *RANGE)
    result = {}
    for name, start, end in (("cold_to_hot", cold, hot), ("hot_to_cold", hot, cold)):
        result[name] = ramp.headroom(start, end, goals)
    result["least"] = min(value[0] for value in result.values())
    return result
