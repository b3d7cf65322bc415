# ---------------------------------------------------------------------------
# test_model.py: phase-domain model against known answers
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import detector, loop, noise, ramp  # noqa: E402
from model.loop import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"


# ---------------------------------------------------------------- detector gain
def pulse_pair(offset, window, pump, period, swapped=False):
    """Pump current of one cycle: -Ich through e1, +Ich through e2, back to back.

    Each step is written as two points 1 fs apart.
    """
    early, late = (pump, -pump) if swapped else (-pump, pump)
    tick = 1e-15
    points = [(-period / 2, 0), (-window, 0), (-window + tick, early), (-offset, early),
              (-offset + tick, late), (window, late), (window + tick, 0), (period / 2, 0)]
    time, current = zip(*points)
    return np.array(time), np.array(current, dtype=float)


def sweep_gain(pump, swapped=False):
    period, window = 20e-9, 400e-12
    offsets = np.linspace(-200e-12, 200e-12, 9)
    averages = []
    for offset in offsets:
        time, current = pulse_pair(offset, window, pump, period, swapped)
        averages.append(detector.cycle_averages(time, current, [time[0]], time[-1] - time[0])[0])
    return detector.gain(offsets, averages, period, 250e-12)


def test_detector_gain_of_a_pulse_pair_is_twice_a_plain_pump():
    pump = 12e-6
    measured = sweep_gain(pump)
    assert measured == pytest.approx(2 * pump / (2 * math.pi), rel=0.01)
    assert detector.ideal_gain(pump) == pytest.approx(2 * pump / (2 * math.pi))


def test_detector_gain_sign_follows_the_pulses():
    assert sweep_gain(12e-6, swapped=True) < 0


def test_detector_gain_needs_points_inside_the_span():
    with pytest.raises(ModelError):
        detector.gain([-1e-9, 1e-9], [0.0, 1.0], 20e-9, 250e-12)


def test_sampler_threshold_between_the_decisions():
    assert detector.threshold([-4e-12, -2e-12, 0, 2e-12], [0, 0, 1, 1]) == pytest.approx(-1e-12)
    with pytest.raises(ModelError):
        detector.threshold([-2e-12, 0, 2e-12], [1, 0, 1])


# ---------------------------------------------------------------- loop
def second_order(frequency, zeta, natural):
    s = 2j * np.pi * frequency
    return (2 * zeta * natural * s + natural ** 2) / (s ** 2 + 2 * zeta * natural * s + natural ** 2)


@pytest.mark.parametrize("zeta", [0.5, 0.9])
def test_loop_matches_a_textbook_second_order_case(zeta):
    f_ref = 1e10
    natural = 2 * np.pi * 1e6
    share = 2 * zeta * natural / f_ref
    integral = (natural / f_ref) ** 2
    frequency = np.logspace(4, 8, 20000)
    expected = np.abs(second_order(frequency, zeta, natural))
    closed = 20 * math.log10(expected.max())
    corner = natural * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1)) / (2 * np.pi)
    assert loop.bandwidth(share, integral, f_ref) == pytest.approx(corner, rel=0.01)
    assert loop.peaking_db(share, integral, f_ref) == pytest.approx(closed, rel=0.02, abs=0.01)


def test_proportional_map_bandwidth():
    share = loop.proportional_share(0.7, 1 / 8)
    assert share == pytest.approx(0.175)
    theta = math.acos((1 + (1 - share) ** 2 - 2 * share ** 2) / (2 * (1 - share)))
    assert loop.bandwidth(share) == pytest.approx(theta / (2 * math.pi) * 50e6, rel=1e-4)
    assert loop.peaking_db(share) == 0.0


def test_bang_bang_gain_is_floored():
    assert loop.bang_bang_gain(1e-12) == pytest.approx(math.sqrt(2 / math.pi) / 2e-12)
    assert loop.bang_bang_gain(8e-12) == pytest.approx(math.sqrt(2 / math.pi) / 8e-12)


def test_smaller_sigma_peaks_more():
    share = loop.proportional_share(0.7, 1 / 8)
    peaks = [loop.peaking_db(share, loop.integral_per_cycle(0.0013, 1 / 64, sigma)) for sigma in (4e-12, 8e-12)]
    assert peaks[0] > peaks[1] > 0


# ---------------------------------------------------------------- impulse sensitivity
def sensitivity(phase):
    return 2e3 * np.sin(2 * np.pi * phase) + 5e2


def kicked_wave(charge, kicks, period, stop, step=1e-12):
    time = np.arange(0, stop, step)
    phase = time / period
    for kick in kicks:
        shift = sensitivity((kick / period) % 1.0) * charge
        phase = phase - np.where(time > kick, shift / period, 0.0)
    return time, np.sin(2 * np.pi * phase)


def test_isf_of_a_synthetic_ring_wave():
    period, charge = 2e-9, 2e-15
    kicks = 3e-9 + (2 * period + period / 10) * np.arange(10)
    stop = kicks[-1] + 3 * period
    time, free = kicked_wave(0.0, [], period, stop)
    _, kicked = kicked_wave(charge, kicks, period, stop)
    phases, found, measured = noise.kick_sensitivity(noise.rising_crossings(time, free),
                                                     noise.rising_crossings(time, kicked), kicks, charge)
    assert measured == pytest.approx(period, rel=1e-4)
    assert found == pytest.approx(sensitivity(phases), rel=0.02, abs=10)


def test_isf_fails_on_a_lost_edge():
    with pytest.raises(ModelError):
        noise.kick_sensitivity([1e-9, 3e-9, 5e-9, 7e-9], [1e-9, 3e-9, 6.2e-9, 7e-9], [2e-9], 1e-15)


def test_ring_rates_scale_with_nodes_and_sensitivity():
    a, b = noise.ring_rates([0, 0.5], [1e3, 1e3], [0.0, 0.5], [4e-24, 4e-24], [1e-15, 1e-15], 10)
    assert a == pytest.approx(10 * 1e6 * 4e-24)
    assert b == pytest.approx(10 * (1e3 * math.sqrt(1e-15)) ** 2)


def test_white_and_flicker_fit():
    frequency = np.logspace(3, 9, 61)
    white, flicker = noise.white_flicker_fit(frequency, 1e-24 + 1e-19 / frequency)
    assert white == pytest.approx(1e-24, rel=1e-3)
    assert flicker == pytest.approx(1e-19, rel=1e-3)


# ---------------------------------------------------------------- simulated spectra
PEAK_AT, PEAK_WIDTH = 3e5, 0.15 * math.log(10)


def peaked(frequency, white=1e-24, flicker=1e-19, peak=1e-22):
    """White and flicker with a log-normal bump at 300 kHz, 0.15 decades wide."""
    frequency = np.asarray(frequency, dtype=float)
    bump = peak * np.exp(-np.log(frequency / PEAK_AT) ** 2 / (2 * PEAK_WIDTH ** 2))
    return white + flicker / frequency + bump


def test_peaked_spectrum_integrates_to_its_known_answer():
    simulated = np.logspace(3, 9, 61)
    grid = np.logspace(4, math.log10(25e6), 4000)
    source = {"frequency": simulated, "density": peaked(simulated), "white": 1e-24, "flicker": 1e-19}
    found = np.trapezoid(noise.source_density(grid, source), grid)
    bump = 1e-22 * PEAK_AT * PEAK_WIDTH * math.sqrt(2 * math.pi) * math.exp(PEAK_WIDTH ** 2 / 2)
    known = 1e-24 * (25e6 - 1e4) + 1e-19 * math.log(25e6 / 1e4) + bump
    assert found == pytest.approx(known, rel=0.03)

    # the fit alone reads the bump low, which the simulated points keep
    white, flicker = noise.white_flicker_fit(simulated, peaked(simulated))
    fitted = white * (25e6 - 1e4) + flicker * math.log(25e6 / 1e4)
    assert fitted < 0.8 * known


def test_fit_stands_in_outside_the_simulated_band():
    simulated = np.logspace(4, 6, 21)
    source = {"frequency": simulated, "density": np.full(21, 5e-24), "white": 1e-24, "flicker": 1e-19}
    found = noise.source_density([1e3, 1e5, 1e7], source)
    assert found == pytest.approx([1e-24 + 1e-22, 5e-24, 1e-24 + 1e-26])


@pytest.mark.parametrize("bad", [
    {"density": [1e-24, float("nan")]},
    {"density": [1e-24, -1e-24]},
    {"frequency": [2e3, 1e3]},
    {"density": [1e-24]},
    {"white": -1.0},
])
def test_garbled_spectrum_fails(bad):
    source = {"frequency": [1e3, 2e3], "density": [1e-24, 1e-24], "white": 1e-24, "flicker": 0.0, **bad}
    with pytest.raises(ModelError):
        noise.source_density([1.5e3], source)
    with pytest.raises(ModelError):
        noise.source_density([1.5e3], {"frequency": [1e3, 2e3]})


def test_ring_spectra_give_the_fitted_rates():
    frequency = np.logspace(4, 7, 31)
    simulated = np.logspace(3, 9, 61)
    sources = [{"frequency": simulated, "density": 4e-24 + 1e-15 / simulated, "white": 4e-24, "flicker": 1e-15}
               for _ in range(2)]
    rate = noise.ring_rate_spectrum(frequency, [0, 0.5], [1e3, 3e3], [0.0, 0.5], sources, 10)
    a, b = noise.ring_rates([0, 0.5], [1e3, 3e3], [0.0, 0.5], [4e-24] * 2, [1e-15] * 2, 10)
    assert rate == pytest.approx(a + b / frequency, rel=1e-6)
    assert noise.timing_spectrum(frequency, rate) == pytest.approx(noise.timing_spectrum(frequency, (a, b)))


def test_sensitivity_read_from_a_known_offset():
    # a ring at 500 MHz that moves 0.49% for 2 mV, read at -2, 0 and +2 mV in either order
    offsets = [0.0, -2e-3, 2e-3]
    frequencies = [500e6 * math.exp(2.45 * x) for x in offsets]
    assert noise.log_sensitivity(offsets, frequencies) == pytest.approx(2.45, rel=1e-6)
    assert noise.log_sensitivity(offsets[::-1], frequencies[::-1]) == pytest.approx(2.45, rel=1e-6)
    swapped = [frequencies[0], frequencies[2], frequencies[1]]
    assert noise.log_sensitivity(offsets, swapped) == pytest.approx(-2.45, rel=1e-6)
    falling = [500e6 * math.exp(-2.45 * x) for x in offsets]
    assert noise.log_sensitivity(offsets, falling) == pytest.approx(-2.45, rel=1e-6)


@pytest.mark.parametrize("levels, frequencies", [
    ([0.0, 0.0], [5e8, 5.1e8]),
    ([0.0, 1e-3], [5e8, float("nan")]),
    ([0.0, 1e-3], [5e8, 0.0]),
    ([0.0], [5e8]),
    ([0.0, 1e-3], [5e8]),
])
def test_garbled_sensitivity_fails(levels, frequencies):
    with pytest.raises(ModelError):
        noise.log_sensitivity(levels, frequencies)


def test_garbled_waveform_fails():
    with pytest.raises(ModelError):
        noise.rising_crossings([0, 1, 2], [0, float("nan"), 1])
    with pytest.raises(ModelError):
        noise.rising_crossings([0, 2, 1], [0, 1, 0])


# ---------------------------------------------------------------- temperature ramp
def hand_tuning(scale):
    """Two bands 13% apart, ln f linear in code with 0.1% a code, times scale."""
    return ramp.Tuning({b: {c: scale * 400e6 * 1.13 ** b * math.exp(0.001 * c) for c in (0, 128, 255)}
                        for b in (0, 1)})


def test_ramp_headroom_of_a_hand_made_case():
    cold, hot = hand_tuning(1.0), hand_tuning(1.02)
    target = 400e6 * math.exp(0.001 * 128)
    assert ramp.searched_bands(cold, target, count_error=0) == [0]
    least, worst = ramp.headroom(cold, hot, [target], count_error=0)
    drift = math.log(1.02) / 0.001
    assert worst[2] == pytest.approx(128)
    assert worst[3] == pytest.approx(128 - drift)
    assert least == pytest.approx(min(128 - drift, 255 - 128))


def test_ramp_takes_the_worse_direction_in_either_order():
    cold, hot = hand_tuning(1.0), hand_tuning(1.05)
    goals = [400e6 * math.exp(0.001 * 200)]
    drift = math.log(1.05) / 0.001
    rise, rise_case = ramp.headroom(cold, hot, goals, count_error=0)
    fall, fall_case = ramp.headroom(hot, cold, goals, count_error=0)
    assert rise_case[1] == 1 and fall_case[1] == 0
    assert rise == pytest.approx(200 - 1000 * math.log(1.13) - drift)
    assert fall == pytest.approx(255 - 200)


def test_count_error_can_pick_the_next_band():
    tuning = hand_tuning(1.0)
    middle = math.sqrt(tuning.centre(0) * tuning.centre(1))
    assert ramp.searched_bands(tuning, middle * 1.001, count_error=0) == [1]
    assert ramp.searched_bands(tuning, middle * 1.001, count_error=1) == [0, 1]


def test_code_past_a_rail_is_extrapolated():
    tuning = hand_tuning(1.0)
    assert tuning.code_for(0, 400e6 * math.exp(0.001 * 300)) == pytest.approx(300)
    assert tuning.code_for(0, 400e6 * math.exp(-0.001 * 20)) == pytest.approx(-20)


# ---------------------------------------------------------------- phase-step prediction
def power_law_params(slope):
    codes = (0, 64, 128, 192, 255)
    currents = {c: 80e-6 * (1 + 0.55 * c / 256) for c in codes}
    tuning = {b: {c: 300e6 * 1.13 ** b * (currents[c] / 80e-6) ** slope for c in codes} for b in range(8)}
    return {"temp": 27, "f_ref_hz": 50e6, "tuning": {"27": tuning}, "currents": {"27": currents},
            "pump": {"ich": 0.125 * currents[128], "i_ctl": currents[128]},
            "detector": {"gain": 0.9 * 2 * 0.125 * currents[128] / (2 * math.pi)}}


@pytest.mark.parametrize("slope", [0.6, 0.8])
def test_phase_step_share_from_the_measured_figures(slope):
    from model import pll
    params = power_law_params(slope)
    assert pll.local_slope(params, 27, 3, 100) == pytest.approx(slope, rel=1e-9)
    share = pll.phase_step_share(params, 3, 100, 10)
    assert share == pytest.approx(2 * slope * 0.125 * 0.9, rel=1e-9)
    with pytest.raises(ModelError):
        pll.phase_step_share(params, 3, 100, 13)


def test_lock_point_picks_the_nearest_band_centre():
    from model import pll
    params = power_law_params(0.7)
    band, code = pll.lock_point(params, 27, 10)
    centres = [abs(math.log(params["tuning"]["27"][b][128] / 500e6)) for b in range(8)]
    assert band == int(np.argmin(centres))
    assert ramp.Tuning(params["tuning"]["27"]).frequency(band, code) == pytest.approx(500e6, rel=1e-9)


@pytest.mark.parametrize("n_div, window", [(8, 500e-12), (12, 1e-9 / 3)])
def test_supply_step_from_the_window_and_the_share(n_div, window):
    from model import pll
    params = power_law_params(0.7)
    share = 2 * 0.7 * 0.125 * 0.9
    # 0.5% per 100 mV is 0.05 per volt
    expected = 1e3 * share * (window - 105e-12) * 50e6 / 0.05
    assert pll.supply_step_mv(params, n_div, 0.5) == pytest.approx(expected, rel=1e-9)
    assert pll.supply_step_mv(params, n_div, 0.25) == pytest.approx(2 * expected, rel=1e-9)


def test_supply_step_is_smaller_at_the_narrower_window():
    from model import pll
    params = power_law_params(0.7)
    assert pll.supply_step_mv(params, 12, 0.5) < pll.supply_step_mv(params, 8, 0.5)
    assert pll.supply_step_mv(params, 12, 0.5, static_error=0) > pll.supply_step_mv(params, 12, 0.5)


@pytest.mark.parametrize("pushing", [0, -0.3, float("nan"), None, "0.5", True])
def test_supply_step_refuses_a_garbled_pushing(pushing):
    from model import pll
    with pytest.raises(ModelError):
        pll.supply_step_mv(power_law_params(0.7), 12, pushing)


def test_supply_step_fails_where_the_static_error_fills_the_window():
    from model import pll
    with pytest.raises(ModelError):
        pll.supply_step_mv(power_law_params(0.7), 12, 0.5, static_error=400e-12)


# ---------------------------------------------------------------- describing function
@pytest.mark.parametrize("frequency", [1.0e6, 1.5e6, 2.0e6])
def test_noisy_per_cycle_run_agrees_with_the_describing_function(frequency):
    from model import cycle
    share, lsb, step, sigma = 0.19, 0.0013, 1 / 64, 8e-12
    integral = loop.integral_per_cycle(lsb, step, sigma)
    expected = 20 * math.log10(abs(loop.closed_loop(frequency, share, integral)))
    found = np.mean([cycle.transfer(frequency, 1e-12, 60000, share, lsb, step, sigma, seed) for seed in (1, 2)])
    assert expected > 2
    assert 20 * math.log10(found) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("order", [(8, 12), (12, 8)])
def test_bandwidth_nearest_a_limit_is_reported(order):
    from model import pll
    low, high = order
    assert pll.worst_bandwidth({low: 1.1e6, high: 2.6e6}) == low
    assert pll.worst_bandwidth({low: 1.6e6, high: 2.9e6}) == high


# ---------------------------------------------------------------- figures by source
def noisy_params(replica_volts=2.6e-7):
    """power_law_params with flat sources: white control current and a replica of flat vbn noise."""
    params = power_law_params(0.7)
    simulated = np.logspace(3, 9, 61)

    def flat(level):
        return {"frequency": simulated, "density": np.full(61, level), "white": level, "flicker": 0.0}
    current = params["currents"]["27"][128]
    params["ring"] = {"i_ctl": current, "slope": 0.7, "isf_phases": [0, 0.5], "isf": [0.0, 0.0],
                      "bias_phases": [0.0, 0.5], "spectra": [flat(1e-30), flat(1e-30)], "nodes": 10}
    params["control"] = {"bias": flat((1e-6 * current) ** 2)}
    params["replica"] = {**flat(replica_volts ** 2), "sensitivity_per_v": 2.45}
    return params


def test_replica_path_scales_with_its_sensitivity_and_the_peaking_is_the_worst_sigma():
    from model import pll
    found = pll.figures(noisy_params())
    quieter = pll.figures(noisy_params(replica_volts=1.3e-7))
    assert set(found["jitter_by_source"]) >= {"ring", "bias", "replica", "sigma_delta", "bang_bang"}
    assert quieter["jitter_by_source"]["replica"] == pytest.approx(found["jitter_by_source"]["replica"] / 2,
                                                                    rel=0.1)
    assert found["peaking"] == max(found[f"peaking_{s:g}"] for s in pll.SIGMA_SCALES)
    assert found["bandwidth_total_0.5"] >= found["bandwidth_total_1"] >= found["bandwidth"] * 0.99
    widest = found["bandwidth_total_0.5_n"]
    assert found["points"][widest]["bandwidth_total_0.5"] == found["bandwidth_total_0.5"]


def test_figures_need_the_replica_path_and_ring_spectra():
    from model import pll
    params = noisy_params()
    del params["replica"]
    with pytest.raises(ModelError):
        pll.figures(params)
