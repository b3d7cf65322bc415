# ---------------------------------------------------------------------------
# test_loop.py: loop bench fits, checks and picks
# ---------------------------------------------------------------------------
import math
import subprocess

import numpy as np
import pytest

import loop
from measure import lock

VDD = 1.2


# ---------------------------------------------------------------- ring fit
def power_law_points(slope=0.75, f0=500e6, i0=100e-6):
    points = {}
    for code, current in ((0, 80e-6), (128, 100e-6), (255, 125e-6)):
        voltage = VDD - 0.36 - math.sqrt(current / 2e-3)
        points[code] = {"frequency": f0 * (current / i0) ** slope, "current": current, "voltage": voltage}
    return points


def test_fit_recovers_slope_and_load():
    fit = loop.fit_ring(power_law_points(slope=0.75), VDD)
    assert fit["slope"] == pytest.approx(0.75, rel=1e-6)
    assert fit["beta"] == pytest.approx(2e-3, rel=1e-6)
    assert fit["vt"] == pytest.approx(0.36, abs=1e-6)
    frequency = fit["f0"] * (100e-6 / fit["i0"]) ** fit["slope"]
    assert frequency == pytest.approx(500e6, rel=1e-9)


def test_fit_tells_slopes_apart():
    assert loop.fit_ring(power_law_points(slope=0.5), VDD)["slope"] == pytest.approx(0.5, rel=1e-6)
    assert loop.fit_ring(power_law_points(slope=1.0), VDD)["slope"] == pytest.approx(1.0, rel=1e-6)


def test_fit_refuses_a_falling_ring():
    points = power_law_points()
    points[255]["frequency"] = points[0]["frequency"] * 0.9
    with pytest.raises(loop.RunError):
        loop.fit_ring(points, VDD)


def test_fit_refuses_a_poor_law():
    points = power_law_points()
    points[128]["frequency"] *= 1.05
    with pytest.raises(loop.RunError):
        loop.fit_ring(points, VDD)


# ---------------------------------------------------------------- preset code
def test_code_interpolates_between_points():
    points = {0: {"frequency": 400e6}, 128: {"frequency": 480e6}, 255: {"frequency": 520e6}}
    assert loop.code_for(points, 440e6) == pytest.approx(64)
    assert loop.code_for(points, 500e6) == pytest.approx(191.5)


def test_code_outside_the_band_fails():
    points = {0: {"frequency": 400e6}, 128: {"frequency": 480e6}, 255: {"frequency": 520e6}}
    with pytest.raises(loop.RunError):
        loop.code_for(points, 530e6)
    with pytest.raises(loop.RunError):
        loop.code_for(points, 390e6)


# ---------------------------------------------------------------- worst pick
def test_worst_magnitude_in_both_orders():
    assert loop.worst_magnitude([5.2, 7.9]) == 7.9
    assert loop.worst_magnitude([7.9, 5.2]) == 7.9
    assert loop.worst_magnitude([0.3, -1.4]) == -1.4
    assert loop.worst_magnitude([-1.4, 0.3]) == -1.4


def test_worst_magnitude_of_nothing_fails():
    with pytest.raises(loop.RunError):
        loop.worst_magnitude([])


# ---------------------------------------------------------------- control capacitor
def test_control_capacitors_are_read_from_the_vco(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt idac vdd vss ictl\nXC ictl vdd cap_cmim w=9u l=9u\n.ends\n"
                       ".subckt vco vdd vss ictl\nXCR1  ictl vdd  cap_cmim w=38u l=37u   $ pole\n"
                       "XCR2  ictl vdd  cap_cmim w=36u l=35u\nXCB vbn vss cap_cmim w=26u l=26u\n.ends vco\n")
    assert loop.control_capacitors(netlist) == ["w=38u l=37u", "w=36u l=35u"]


def test_control_capacitors_of_an_extracted_vco(tmp_path):
    # the extractor writes l before w, and either plate first
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* vco, extracted\n.subckt vco vdd vss ictl band2\nX6 ictl vdd cap_cmim l=38u w=37u\n"
                       "X4 p7 xb7_b6 cap_cmim l=2.9u w=2.9u\nX19 vdd ictl cap_cmim l=20u w=21u\n"
                       "C5 ictl vss 3.1f\n.ends\n")
    assert loop.control_capacitors(netlist) == ["w=37u l=38u", "w=21u l=20u"]


def test_fitted_ring_carries_every_control_capacitor():
    fit = {"beta": 1e-3, "vt": 0.4, "f0": 5e8, "i0": 1e-4, "slope": 0.8}
    timing = {"period": 2e-9, "half_rise": 9e-9, "half_fall": 11e-9, "main": 1.9e-10, "lead": -4e-10,
              "lag": 4e-10, "rise_lead": 3.4e-11, "rise_main": 3.3e-11, "rise_lag": 3.5e-11}
    text = loop.fitted_models(fit, timing, ["w=38u l=38u"] * 9)
    assert len([line for line in text.splitlines() if line.startswith("XCpole")]) == 9


@pytest.mark.parametrize("n_div, gate", [(None, "5.450"), (12, "6.450")])
def test_fitted_divider_counts_the_ratio_given(n_div, gate):
    fit = {"beta": 1e-3, "vt": 0.4, "f0": 6e8, "i0": 1e-4, "slope": 0.8}
    timing = {"period": 1.667e-9, "half_rise": 9e-9, "half_fall": 11e-9, "main": 1.9e-10, "lead": -3.3e-10,
              "lag": 3.3e-10, "rise_lead": 3.4e-11, "rise_main": 3.3e-11, "rise_lag": 3.5e-11}
    options = {} if n_div is None else {"n_div": n_div}
    text = loop.fitted_models(fit, timing, ["w=38u l=38u"], **options)
    count = n_div or 10
    assert f"v(count,vss) - {gate})" in text
    divider = [line for line in text.splitlines() if line.startswith(("Bdiv_lead", "Bdiv_main", "Bdiv_lag",
                                                                      "Bdiv_half"))]
    assert len(divider) == 4
    assert all(f"/{count} - " in line for line in divider)
    assert not any(f"/{22 - count} - " in line for line in divider)


def test_missing_control_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vdd vss ictl\nXMR ictl ictl vdd vdd sg13_lv_pmos w=16u l=0.26u\n.ends\n")
    with pytest.raises(loop.RunError):
        loop.control_capacitors(netlist)


def test_control_capacitor_without_size_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vdd vss ictl\nXCR ictl vdd cap_cmim w=38u\n.ends\n")
    with pytest.raises(loop.RunError):
        loop.control_capacitors(netlist)


# ---------------------------------------------------------------- transistor run check
def pulses(time, rises, high, edge):
    """Trapezoid pulses of the given rise times, widths and edge time on a time grid."""
    value = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - high) / edge, 0, 1)
        value = np.maximum(value, VDD * (up - down))
    return value


def check_table(offsets, late, n_div=10, f_ref=50e6, extra_main=None, window_miss=None, spine_dbc=None,
                lead=400e-12, lag=420e-12):
    """Square waves for ref_t, div_main, the taps, spine, late and in_window with the given per-cycle offsets."""
    period = 1 / f_ref
    step = 10e-12
    time = np.arange(0, (len(offsets) + 0.5) * period, step)
    ref_rises = 5e-9 + period * np.arange(len(offsets))
    div_rises = ref_rises + np.asarray(offsets)

    def wave(rises, high):
        return pulses(time, rises, high, 50e-12)

    main_rises = []
    for index, rise in enumerate(div_rises):
        count = n_div + (1 if extra_main == index else 0)
        end = div_rises[index + 1] if index + 1 < len(div_rises) else rise + period
        main_rises += list(rise + (end - rise) * np.arange(count) / count)
    late_wave = np.zeros_like(time)
    window = np.zeros_like(time)
    for index, (rise, decision) in enumerate(zip(ref_rises, late)):
        late_wave[(time >= rise + 1e-9) & (time < rise + period + 1e-9)] = decision * VDD
        window[(time >= rise + 1e-9) & (time < rise + period + 1e-9)] = 0 if index == window_miss else VDD
    current = -np.full_like(time, 5e-3)
    main_rises = np.array(main_rises)
    spine_rises = main_rises + 150e-12
    if spine_dbc is not None:
        peak = 2.0 * 10 ** (spine_dbc / 20.0) / (2 * np.pi * n_div * f_ref)
        spine_rises = spine_rises + peak * np.sin(2 * np.pi * f_ref * spine_rises + 0.4)
    high = 0.5 / (n_div * f_ref)
    table = {"time": time, "v(xpll.ref_t)": wave(ref_rises, period / 2), "v(div_main)": wave(div_rises, period / 2),
             "v(xpll.main)": wave(main_rises, high), "v(xpll.lead)": wave(main_rises - lead, high),
             "v(xpll.lag)": wave(main_rises + lag, high), "v(spine)": wave(spine_rises, high), "v(late)": late_wave,
             "v(in_window)": window, "i(vdd)": current}
    return table, ref_rises[0], time[-1]


CYCLES = loop.CHECK_CYCLES + 1


def approach(lock_point, first, ratio):
    return [lock_point + (first - lock_point) * ratio ** k for k in range(CYCLES)]


def sampler(offsets):
    return [1 if o > 0 else 0 for o in offsets]


def test_check_passes_an_approach_through_zero():
    offsets = approach(-30e-12, 60e-12, 0.85)
    table, start, stop = check_table(offsets, sampler(offsets))
    result = loop.assess_check(table, start, stop, VDD)
    assert result["count_ok"] and result["window_ok"] and result["approach_ok"] and result["sampler_ok"]
    assert result["fit"]["lock"] == pytest.approx(-30e-12, abs=2e-12)
    assert result["fit"]["ratio"] == pytest.approx(0.85, abs=0.02)
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert result["offsets"][0] == pytest.approx(60e-12, abs=1e-12)


def test_check_passes_an_approach_from_below():
    offsets = approach(20e-12, -90e-12, 0.8)
    table, start, stop = check_table(offsets, sampler(offsets))
    result = loop.assess_check(table, start, stop, VDD)
    assert result["approach_ok"] and result["sampler_ok"]
    assert result["fit"]["lock"] == pytest.approx(20e-12, abs=2e-12)


def test_check_fails_a_growing_error():
    offsets = [20e-12 * 1.1 ** k for k in range(CYCLES)]
    table, start, stop = check_table(offsets, [1] * CYCLES)
    assert not loop.assess_check(table, start, stop, VDD)["approach_ok"]


def test_check_fails_a_ringing_error():
    offsets = [-10e-12 + 60e-12 * (-0.97) ** k for k in range(CYCLES)]
    table, start, stop = check_table(offsets, sampler(offsets))
    assert not loop.assess_check(table, start, stop, VDD)["approach_ok"]


def test_check_fails_an_inverted_decision():
    offsets = approach(-30e-12, 60e-12, 0.85)
    table, start, stop = check_table(offsets, [1 - d for d in sampler(offsets)])
    assert not loop.assess_check(table, start, stop, VDD)["sampler_ok"]


def test_check_fails_a_sampler_stuck_late():
    offsets = approach(-60e-12, 60e-12, 0.7)
    table, start, stop = check_table(offsets, [1] * CYCLES)
    assert not loop.assess_check(table, start, stop, VDD)["sampler_ok"]


def test_check_leaves_decisions_near_zero_unjudged():
    offsets = approach(0.0, 15e-12, 0.8)
    table, start, stop = check_table(offsets, [0] * CYCLES)
    assert loop.assess_check(table, start, stop, VDD)["sampler_ok"]


def test_check_fails_a_window_miss():
    offsets = approach(-30e-12, 60e-12, 0.85)
    table, start, stop = check_table(offsets, sampler(offsets), window_miss=5)
    result = loop.assess_check(table, start, stop, VDD)
    assert not result["window_ok"]
    assert result["flags"][5] == 0


def test_check_reads_the_spur_from_the_spine():
    offsets = [-20e-12] * CYCLES
    table, start, stop = check_table(offsets, sampler(offsets), spine_dbc=-40.0)
    assert loop.assess_check(table, start, stop, VDD)["spur_dbc"] == pytest.approx(-40.0, abs=0.5)
    table, start, stop = check_table(offsets, sampler(offsets), spine_dbc=-52.0)
    assert loop.assess_check(table, start, stop, VDD)["spur_dbc"] == pytest.approx(-52.0, abs=0.5)


def test_check_gives_tap_spacing_and_spine_edges():
    offsets = approach(-30e-12, 60e-12, 0.85)
    table, start, stop = check_table(offsets, sampler(offsets), lead=380e-12, lag=430e-12)
    result = loop.assess_check(table, start, stop, VDD)
    assert result["spacing"]["lead_main"] == pytest.approx(380e-12, abs=1e-12)
    assert result["spacing"]["main_lag"] == pytest.approx(430e-12, abs=1e-12)
    assert result["spine_rise"] == pytest.approx(30e-12, abs=1e-12)
    assert result["spine_fall"] == pytest.approx(30e-12, abs=1e-12)
    assert result["frequency"] == pytest.approx(500e6, rel=1e-3)


def test_tap_spacing_tells_lead_and_lag_apart():
    main = 1e-9 + 2e-9 * np.arange(8)
    spacing = loop.tap_spacing(main - 350e-12, main, main + 450e-12, 0.0)
    assert spacing["lead_main"] == pytest.approx(350e-12)
    assert spacing["main_lag"] == pytest.approx(450e-12)
    swapped = loop.tap_spacing(main - 450e-12, main, main + 350e-12, 0.0)
    assert swapped["lead_main"] == pytest.approx(450e-12)
    assert swapped["main_lag"] == pytest.approx(350e-12)


def test_tap_spacing_refuses_a_missing_tap():
    main = 1e-9 + 2e-9 * np.arange(8)
    with pytest.raises(loop.RunError):
        loop.tap_spacing(main[:3] - 400e-12, main, main + 400e-12, 0.0)
    with pytest.raises(loop.RunError):
        loop.tap_spacing(main - 400e-12, main[:2], main + 400e-12, 0.0)


def test_check_fails_a_miscount():
    offsets = approach(-30e-12, 60e-12, 0.85)
    table, start, stop = check_table(offsets, sampler(offsets), extra_main=4)
    result = loop.assess_check(table, start, stop, VDD)
    assert not result["count_ok"]
    assert 11 in result["counts"]


# ---------------------------------------------------------------- divider edge positions
def divider_table(lead=-380e-12, lag=430e-12, main_delay=140e-12, half=(9.0e-9, 11.0e-9), period=2e-9):
    """main at 500 MHz and the divider's outputs placed around each div_main edge."""
    step = 5e-12
    time = np.arange(0, 70e-9, step)
    release = 20e-9
    main_rises = np.arange(1e-9, 70e-9, period)
    div_main = main_rises[(main_rises > release + 3e-9)][::10][:3] + main_delay

    def wave(rises, high):
        return pulses(time, rises, high, 30e-12)

    table = {"time": time, "v(main)": wave(main_rises, period / 2),
             "v(div_main)": wave(div_main, 10 * period / 2), "v(div_lead)": wave(div_main + lead, 10 * period / 2),
             "v(div_lag)": wave(div_main + lag, 10 * period / 2),
             "v(div_half)": wave(div_main + half[0], half[1] - half[0])}
    return table, release


def test_edge_positions_of_a_known_divider():
    table, release = divider_table()
    timing = loop.edge_positions(table, VDD, release)
    assert timing["period"] == pytest.approx(2e-9, rel=1e-3)
    assert timing["lead"] == pytest.approx(-380e-12, abs=2e-12)
    assert timing["lag"] == pytest.approx(430e-12, abs=2e-12)
    assert timing["main"] == pytest.approx(140e-12, abs=2e-12)
    assert timing["half_rise"] == pytest.approx(9.0e-9, abs=5e-12)
    assert timing["half_fall"] == pytest.approx(11.0e-9, abs=5e-12)


def test_edge_positions_tell_lead_and_lag_apart():
    table, release = divider_table(lead=-450e-12, lag=350e-12)
    timing = loop.edge_positions(table, VDD, release)
    assert timing["lead"] == pytest.approx(-450e-12, abs=2e-12)
    assert timing["lag"] == pytest.approx(350e-12, abs=2e-12)


def test_edge_positions_refuse_swapped_lead_and_lag():
    table, release = divider_table(lead=400e-12, lag=-400e-12)
    with pytest.raises(loop.RunError):
        loop.edge_positions(table, VDD, release)


def test_edge_positions_refuse_a_dead_divider():
    table, release = divider_table()
    table["v(div_main)"] = np.zeros_like(table["time"])
    with pytest.raises(loop.RunError):
        loop.edge_positions(table, VDD, release)


def test_edge_positions_give_each_rise_time():
    table, release = divider_table()
    time = table["time"]
    timing0 = loop.edge_positions(table, VDD, release)
    # slow the measured div_lag edge to a 200 ps ramp about the same mid-point
    rises = np.flatnonzero((table["v(div_lag)"][:-1] < VDD / 2) & (table["v(div_lag)"][1:] >= VDD / 2))
    lag_mid = time[rises[1]]
    near = np.abs(time - lag_mid) < 0.5e-9
    table["v(div_lag)"][near] = np.clip((time[near] - lag_mid) / 200e-12 + 0.5, 0, 1) * VDD
    timing = loop.edge_positions(table, VDD, release)
    assert timing0["rise_lag"] == pytest.approx(0.6 * 30e-12, abs=3e-12)
    assert timing["rise_lag"] == pytest.approx(0.6 * 200e-12, abs=5e-12)
    assert timing["rise_lead"] == pytest.approx(timing0["rise_lead"], abs=1e-12)
    assert timing["lag"] == pytest.approx(timing0["lag"], abs=5e-12)


# ---------------------------------------------------------------- band choice
def band_frequencies(base=380e6, step=1.13):
    asked = []

    def frequency(band):
        asked.append(band)
        return base * step ** band

    return frequency, asked


@pytest.mark.parametrize("band", range(8))
def test_nearest_band_finds_each_band_centre(band):
    frequency, asked = band_frequencies()
    assert loop.nearest_band(frequency, 380e6 * 1.13 ** band * 1.01) == band
    assert loop.nearest_band(frequency, 380e6 * 1.13 ** band * 0.99) == band
    assert len(set(asked)) <= 5


def test_nearest_band_between_two_centres():
    frequency, _ = band_frequencies()
    low, high = 380e6 * 1.13 ** 3, 380e6 * 1.13 ** 4
    assert loop.nearest_band(frequency, low * 1.05) == 3
    assert loop.nearest_band(frequency, high / 1.05) == 4


def test_nearest_band_outside_every_band():
    frequency, _ = band_frequencies()
    assert loop.nearest_band(frequency, 100e6) == 0
    assert loop.nearest_band(frequency, 2e9) == 7


# ---------------------------------------------------------------- power run code
CONTROL = {0: (80e-6, 0.6), 128: (100e-6, 0.62), 255: (125e-6, 0.64)}


def test_power_code_by_the_power_law():
    expected = 128 + (100 * (600 / 560) ** (1 / 0.75) - 100) / 25 * 127
    assert loop.power_code(CONTROL, 560e6, 600e6, 0.75) == pytest.approx(expected, abs=1e-6)
    below = 128 - (100 - 100 * (600 / 640) ** (1 / 0.75)) / 20 * 128
    assert loop.power_code(CONTROL, 640e6, 600e6, 0.75) == pytest.approx(below, abs=1e-6)


def test_power_code_stays_on_the_dac():
    assert loop.power_code(CONTROL, 400e6, 600e6, 0.75) == 255
    assert loop.power_code(CONTROL, 800e6, 600e6, 0.75) == 0


# ---------------------------------------------------------------- transistor preset
SEARCH = (1099, [(137.625, 500.0744e6), (137.375, 499.9808e6)])


def test_transistor_preset_from_the_search_and_the_offset():
    eighths, local = loop.transistor_preset((500.277e6, 14.034e-9, None), SEARCH, 0.5e6)
    assert local == pytest.approx(0.3744e6)
    assert eighths == 1095


def test_transistor_preset_follows_the_offset_sign():
    slow, _ = loop.transistor_preset((499.877e6, 14.034e-9, None), SEARCH, 0.5e6)
    assert slow == 1104


def test_transistor_preset_of_a_one_step_search_takes_the_fit_slope():
    eighths, local = loop.transistor_preset((500.5e6, 14e-9, None), (1101, [(137.625, 500.0e6)]), 0.5e6)
    assert local == 0.5e6
    assert eighths == 1093


# ---------------------------------------------------------------- placed reference
PLACED_LOG = """hold_last           =  5.434500e-08
hold_prev           =  3.433500e-08
placed_hold_last = 5.434500000000e-08
placed_hold_period = 2.001000000000e-08
placed_first_feedback = 7.435500000000e-08
placed_reference_start = 7.386000000000e-08
placed_run_end = 2.758600000000e-07
"""


def test_placed_times_of_a_known_log():
    times = loop.placed_times(PLACED_LOG)
    assert times["hold_period"] == pytest.approx(20.01e-9)
    assert times["reference_start"] == pytest.approx(73.86e-9)
    assert times["first_feedback"] - times["reference_start"] == pytest.approx(0.495e-9)
    assert times["run_end"] == pytest.approx(275.86e-9)
    assert times["first_feedback"] - times["hold_last"] == pytest.approx(times["hold_period"])


def test_placed_times_without_a_start_fail():
    with pytest.raises(loop.RunError, match="reference_start"):
        loop.placed_times(PLACED_LOG.replace("placed_reference_start", "placed_reference_begin"))


def test_placed_times_refuse_a_garbled_value():
    with pytest.raises(loop.RunError, match="run_end"):
        loop.placed_times(PLACED_LOG.replace("2.758600000000e-07", "nan(ind)"))


def test_placed_times_refuse_a_value_printed_twice():
    with pytest.raises(loop.RunError, match="twice"):
        loop.placed_times(PLACED_LOG + "placed_reference_start = 9.386e-08\n")


@pytest.mark.parametrize("period", ["1.000500000000e-08", "4.002000000000e-08"])
def test_placed_times_refuse_a_divider_period_off_by_two(period):
    with pytest.raises(loop.RunError, match="feedback period"):
        loop.placed_times(PLACED_LOG.replace("2.001000000000e-08", period))


def test_placed_reference_starts_the_train_in_the_control_block():
    source, control, stop = loop.placed_reference(VDD, 50e-9, 0.5e-9, 10)
    assert any(line.startswith("Vreftrain reftrain 0 PULSE(0 1.2 1 ") for line in source)
    assert control[0] == "stop when time > 5.000000e-08"
    assert control.index("delete all") < control.index("resume")
    # the source's pulse starts half its edge before the lead, so that it crosses half supply on time
    assert "let reference_start = first_feedback - 5.500000e-10" in control
    assert stop >= 50e-9 + 12 / loop.F_REF


# ---------------------------------------------------------------- acquisition run's end
def hunt_deck(folder, codes, after=loop.HUNT_AFTER):
    """DAC lines that step through codes once a reference period, under the hunt control block."""
    period = 1 / loop.F_REF
    lines = ["hunt control"]
    for name, bit in [(f"code{k}", lambda c, k=k: (int(c) >> k) & 1) for k in range(8)] + \
                     [(f"sub{k}", lambda c, k=k: int(k < round(8 * (c - int(c))))) for k in range(8)]:
        points = []
        for index, code in enumerate(codes):
            level = bit(code) * VDD
            points += [f"{index * period + 1e-9:.4e} {level:g}", f"{(index + 1) * period + 0.9e-9:.4e} {level:g}"]
        lines.append(f"V{name} {name} 0 PWL(0 {bit(codes[0]) * VDD:g} {' '.join(points)})")
        lines.append(f"R{name} {name} 0 1k")
    stop = len(codes) * period
    lines += [f".tran 0.1n {stop:.4e} 0 1n", ".control",
              *loop.hunt_control(0.5 * period, stop - period, VDD, after=after),
              "wrdata hunt.txt v(code0)", ".endc", ".end"]
    (folder / "hunt.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "hunt.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return loop.hunt_stop(result.stdout)


HUNT = [122, 123.5, 125, 126.5, 128, 129.5, 130.5, 131, 130.5, 129, 127.5, 126, 125.5, 125.5, 126.5, 128,
        129.5, 131, 130, 128.5, 127, 126, 126.5, 128, 129, 129.5, 129.5, 129.5]


def test_hunt_control_ends_a_cycle_after_the_third_turn(tmp_path):
    ended = hunt_deck(tmp_path, HUNT)
    # the third turn, at 131, shows in the read of 130 (read 19 of the run)
    assert ended["turns"] == 3
    assert ended["reads"] == 19 + loop.HUNT_AFTER
    assert ended["end"] == pytest.approx((ended["reads"] - 0.5) / loop.F_REF, abs=1.5e-9)
    hunt = lock.hunt_centre(HUNT[:ended["reads"]])
    assert hunt == lock.hunt_centre(HUNT[:19])
    assert hunt["mean"] == pytest.approx(np.mean(HUNT[7:17]))


def test_hunt_control_ends_on_a_falling_hunt_as_well(tmp_path):
    falling = [256 - code for code in HUNT]
    ended = hunt_deck(tmp_path, falling)
    assert ended["turns"] == 3
    assert ended["reads"] == 19 + loop.HUNT_AFTER


def test_hunt_control_runs_a_hunt_of_two_turns_to_its_end(tmp_path):
    short = HUNT[:17] + [131] * 11
    ended = hunt_deck(tmp_path, short)
    assert ended["turns"] == 2
    assert ended["end"] == pytest.approx(len(short) / loop.F_REF, abs=1e-12)


def test_hunt_control_does_not_count_a_held_code_as_a_turn(tmp_path):
    held = [122, 124, 124, 124, 126, 126, 128, 128, 128, 130, 130, 132, 132, 132, 134, 136]
    ended = hunt_deck(tmp_path, held)
    assert ended["turns"] == 0


HUNT_LOG = "Note: ngspice\nhunt_stop 3 21 4.101E-07\nNote: done\n"


def test_hunt_stop_of_a_known_log():
    assert loop.hunt_stop(HUNT_LOG) == {"turns": 3, "reads": 21, "end": pytest.approx(410.1e-9)}


@pytest.mark.parametrize("log", ["Note: ngspice\n", HUNT_LOG + "hunt_stop 3 22 4.3E-07\n",
                                 HUNT_LOG.replace("4.101E-07", "nan(ind)"), HUNT_LOG.replace(" 21 ", " 21 1 "),
                                 HUNT_LOG.replace(" 21 ", " 0 ")])
def test_hunt_stop_refuses_a_missing_or_garbled_line(log):
    with pytest.raises(loop.RunError, match="hunt_stop"):
        loop.hunt_stop(log)


# ---------------------------------------------------------------- corner temperature
def test_temperature_from_the_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n.param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert loop.header_temp(header) == -40


def test_temperature_from_the_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.TEMP 125\n.param vdd=1.14\n")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert loop.header_temp(header) == 125


def test_header_without_temperature_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.2\n")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(loop.RunError):
        loop.header_temp(header)


# ---------------------------------------------------------------- model agreement
def model_params(slope=0.75, gain_ratio=1.0):
    """Block figures of a made-up corner whose ring follows f = f0 (I / I0)^slope."""
    codes = (0, 64, 128, 192, 255)
    currents = {c: 75e-6 + 40e-6 * c / 255 for c in codes}
    tuning = {b: {c: 500e6 * 1.13 ** (b - 4) * (currents[c] / currents[128]) ** slope for c in codes}
              for b in range(8)}
    ich = 12e-6
    gain = gain_ratio * 2 * ich / (2 * math.pi)
    offsets = [-600e-12, -200e-12, -100e-12, 0.0, 100e-12, 200e-12, 600e-12]
    return {"temp": 27, "f_ref_hz": loop.F_REF, "codes": list(codes),
            "tuning": {"27": {str(b): {str(c): f for c, f in row.items()} for b, row in tuning.items()}},
            "currents": {"27": {str(c): i for c, i in currents.items()}},
            "pump": {"ich": ich, "i_ctl": 8 * ich},
            "detector": {"gain": gain, "offsets": offsets,
                         "averages": [gain * 2 * math.pi * o * loop.F_REF for o in offsets]},
            "lock_point": {"band": 4, "code": 128.0}}


def transistor_check(share, first=50e-12, lock_point=120e-12, cycles=11):
    offsets = lock_point + (first - lock_point) * (1 - share) ** np.arange(cycles)
    return {"eighths": 8 * 130, "offsets": offsets, "fit": loop.lock.approach(offsets)}


def test_model_agreement_of_a_matching_run():
    # slope 0.75 and alpha 1/8 give a share of 2 * 0.75 / 8
    result = loop.model_agreement(model_params(), 4, transistor_check(0.1875), 96e-6)
    assert result["small"] == pytest.approx(0.1875, rel=1e-3)
    assert result["share"] == pytest.approx(0.1875, abs=1e-3)
    assert result["error"] == pytest.approx(0.0, abs=0.5)


def test_model_agreement_against_a_slower_run():
    result = loop.model_agreement(model_params(), 4, transistor_check(0.15), 96e-6)
    assert result["transistor"] == pytest.approx(0.15, abs=1e-3)
    assert result["error"] == pytest.approx(25.0, abs=0.8)
    result = loop.model_agreement(model_params(gain_ratio=0.6), 4, transistor_check(0.15), 96e-6)
    assert result["share"] == pytest.approx(0.1125, abs=1e-3)
    assert result["error"] == pytest.approx(25.0, abs=0.8)


def test_model_agreement_reads_the_run_after_its_first_cycle():
    check = transistor_check(0.15)
    check["offsets"][0] -= 20e-12
    check["fit"] = loop.lock.approach(check["offsets"])
    result = loop.model_agreement(model_params(), 4, check, 96e-6)
    assert 1 - result["later"]["ratio"] == pytest.approx(0.15, abs=1e-3)


def test_model_agreement_without_a_detector_sweep_fails():
    params = model_params()
    del params["detector"]
    with pytest.raises(loop.RunError):
        loop.model_agreement(params, 4, transistor_check(0.15), 96e-6)


def test_model_agreement_at_a_far_control_current_fails():
    with pytest.raises(loop.RunError):
        loop.model_agreement(model_params(), 4, transistor_check(0.15), 2e-6)


# ---------------------------------------------------------------- step control
def _deck(top_name, tmp_path):
    setup = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
             "band": 4, "logic": tmp_path / "logic"}
    return loop.loop_deck(setup, top_name, "", "", [2e-9], 40e-9, 20e-12, ["v(div_main)"], "out.txt", 1000)


def test_transistor_top_keeps_the_default_truncation_tolerance(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "loop_logic_lines", lambda **kwargs: [])
    lines = _deck("nevlock", tmp_path).splitlines()
    assert lines.index("set xtrtol=7") < lines.index("run")


def test_behavioural_top_leaves_the_truncation_tolerance(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "loop_logic_lines", lambda **kwargs: [])
    assert "xtrtol" not in _deck("nevlock_settling", tmp_path)


def test_transistor_top_starts_every_ring_phase(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "loop_logic_lines", lambda **kwargs: [])
    ic = [line for line in _deck("nevlock", tmp_path).splitlines() if line.startswith(".ic ")]
    assert len(ic) == 1
    values = dict(item.split("=") for item in ic[0].split()[1:])
    assert sorted(values) == sorted([f"v(xpll.p{k})" for k in range(10)] + ["v(xpll.xbias.settle)"])
    assert float(values["v(xpll.xbias.settle)"]) == 0
    # p0 near the top of the swing and p3 near its bottom, below vdd
    assert float(values["v(xpll.p0)"]) == pytest.approx(VDD - 0.067)
    assert float(values["v(xpll.p3)"]) == pytest.approx(VDD - 0.563)


def captured_deck(tmp_path, monkeypatch, make_deck):
    """The deck text that make_deck(setup) hands to ngspice, which is never run."""
    captured = {}

    def capture(text, workdir, name, background=False):
        captured["text"] = text
        raise loop.RunError("captured")

    monkeypatch.setattr(loop, "run_deck", capture)
    setup = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(loop.RunError, match="captured"):
        make_deck(setup)
    return captured["text"].splitlines()


def timing_deck(tmp_path, monkeypatch):
    return captured_deck(tmp_path, monkeypatch, lambda setup: loop.divider_timing(setup, tmp_path, 4, 700e-6))


def test_divider_timing_starts_a_running_ring_from_its_operating_point(tmp_path, monkeypatch):
    lines = timing_deck(tmp_path, monkeypatch)
    ic = [line for line in lines if line.startswith(".ic ")]
    assert len(ic) == 1
    values = dict(item.split("=") for item in ic[0].split()[1:])
    assert sorted(values) == sorted(f"v(p{k})" for k in range(10))
    assert float(values["v(p3)"]) == pytest.approx(VDD - 0.563)
    tran = [line for line in lines if line.startswith(".tran ")]
    assert len(tran) == 1 and "uic" not in tran[0]


def test_divider_timing_runs_past_div_half_after_the_second_feedback_edge(tmp_path, monkeypatch):
    lines = timing_deck(tmp_path, monkeypatch)
    release = [line for line in lines if line.startswith("Vdivrst ")][0]
    assert "PWL(0 0 4.0000e-09 0 4.1000e-09 1.2)" in release
    stop = float([line for line in lines if line.startswith(".tran ")][0].split()[2])
    # first edge 2 periods after the release, second N periods later, div_half's fall 5.5 periods after that
    period = 1 / (loop.N_DIV * loop.F_REF)
    assert stop - 4e-9 > (2 + loop.N_DIV + 5.5) * period + 1.5e-9
    assert stop < 45e-9


def test_runs_from_one_preset_share_a_logic_build(tmp_path, monkeypatch):
    folders = []
    monkeypatch.setattr(loop, "loop_logic_lines", lambda **kwargs: folders.append(kwargs["folder"]) or [])
    setup = {"vdd": VDD, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice",
             "band": 4, "logic": tmp_path / "logic"}
    for folder, preset in (("settling", 115000), ("transistor", 115000), ("acquire_up", 121000)):
        run = loop.run_setup(setup, tmp_path / folder)
        loop.loop_deck(run, "nevlock", "", "", [2e-9], 40e-9, 20e-12, ["v(div_main)"], "out.txt", preset)
    assert folders[0] == folders[1] == tmp_path / "logic" / "preset_115000"
    assert folders[2] == tmp_path / "logic" / "preset_121000"


def test_fit_runs_start_every_ring_phase(tmp_path, monkeypatch):
    lines = captured_deck(tmp_path, monkeypatch,
                          lambda setup: loop.characterise(setup, tmp_path, [(4, 600e-6), (4, 900e-6)]))
    ic = [line for line in lines if line.startswith(".ic ")]
    assert len(ic) == 1
    assert sorted(dict(item.split("=") for item in ic[0].split()[1:])) == sorted(f"v(p{k})" for k in range(10))
    # each run lasts the settling time and five periods at 300 MHz
    stops = [float(line.split()[2]) for line in lines if line.startswith("tran ")]
    assert stops == pytest.approx([10e-9 + 5 / 300e6] * 2, rel=1e-3, abs=0)


# ---------------------------------------------------------------- model's slope codes
MODEL_CODES = (0, 64, 128, 192, 255)


@pytest.mark.parametrize("code, pair", [(129.3, (128, 192)), (128.0, (64, 128)), (0.0, (0, 64)),
                                        (191.9, (128, 192)), (255.0, (192, 255)), (300.0, (192, 255)),
                                        (-5.0, (0, 64))])
def test_slope_codes_of_known_codes(code, pair):
    assert loop.slope_codes(MODEL_CODES, code) == pair
    assert loop.slope_codes(MODEL_CODES[::-1], code) == pair


def test_slope_codes_match_the_model_slope():
    # the band and pair alone give the slope that the whole table gives
    full = model_params(slope=0.7)
    for code in (3.0, 64.0, 100.5, 130.25, 171.0, 240.0):
        low, high = loop.slope_codes(MODEL_CODES, code)
        reduced = dict(full, tuning={"27": {"4": {str(c): full["tuning"]["27"]["4"][str(c)] for c in (low, high)}}})
        assert loop.pll.local_slope(reduced, 27, 4, code) == loop.pll.local_slope(full, 27, 4, code)


def test_slope_codes_refuse_a_short_list_or_a_garbled_code():
    with pytest.raises(loop.RunError):
        loop.slope_codes([128], 130.0)
    with pytest.raises(loop.RunError):
        loop.slope_codes([128, 128, 192], 130.0)
    with pytest.raises(loop.RunError):
        loop.slope_codes(MODEL_CODES, float("nan"))


# ---------------------------------------------------------------- model measurement
def fake_bench(monkeypatch, slope=0.75, fail=None):
    """The model bench's own plan and guesses around made-up block figures; calls are logged."""
    import types
    real = loop.model_bench()
    params = model_params(slope=slope)
    currents = {int(c): i for c, i in params["currents"]["27"].items()}
    # the pump's copy at an eighth of the control current at code 128, as the measurement takes it
    ich = currents[128] / 8
    gain = 2 * ich / (2 * math.pi)
    params["pump"] = {"ich": ich, "i_ctl": currents[128]}
    params["detector"] = {"gain": gain, "offsets": params["detector"]["offsets"],
                          "averages": [gain * 2 * math.pi * o * loop.F_REF for o in params["detector"]["offsets"]]}
    voltages = {c: 0.6 + c / 2550 for c in currents}
    calls = []

    def dac_currents(setup, temp, codes=real.CODES):
        calls.append(("dac", temp))
        return dict(currents), dict(voltages)

    def ring_session(setup, temp, name, points):
        calls.append(("ring", name, [(p["band"], p["current"], p["step"], p["stop"]) for p in points]))
        by_current = {i: c for c, i in currents.items()}
        found = [params["tuning"]["27"][str(p["band"])][str(by_current[p["current"]])] for p in points]
        if fail == "ring" or (fail == "first" and name.endswith("_0_0")):
            found = [None] * len(points)
        return found

    def pump_currents(setup, temp, vctl):
        calls.append(("pump", vctl))
        ich = params["pump"]["ich"]
        return {"ich": ich, "ich_up": ich, "ich_down": ich, "ich_acq": 2 * ich}

    def detector_sweep(setup, temp, vctl, window, threshold=True):
        calls.append(("detector", vctl, window, threshold))
        if threshold:
            raise AssertionError("the sampler's threshold search was asked for")
        detector = params["detector"]
        return {"gain": detector["gain"], "offsets": detector["offsets"], "averages": detector["averages"]}

    monkeypatch.setattr(real, "ring_session", ring_session)
    monkeypatch.setattr(real, "WORKERS", 1)
    bench = types.SimpleNamespace(
        CODES=real.CODES, FIRST_STRETCH=real.FIRST_STRETCH, RING_STRETCH=real.RING_STRETCH,
        band_guess=real.band_guess, scaled_guess=real.scaled_guess, ring_plan=real.ring_plan,
        BenchError=real.BenchError, DECK_CPU={}, WORKERS=2, dac_currents=dac_currents, ring_points=real.ring_points,
        pump_currents=pump_currents,
        detector_sweep=detector_sweep, phase_step_share=real.phase_step_share)
    monkeypatch.setattr(loop, "model_bench", lambda: bench)
    return bench, calls, voltages, params


def measurement_setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.temp 27\n.param vdd=1.2\n")
    return {"header": header, "netlist": tmp_path / "cells.spice", "vdd": VDD}


def test_model_measurement_runs_only_the_prediction_blocks(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    bench, calls, voltages, _ = fake_bench(monkeypatch)
    params = loop.model_measurement(measurement_setup(tmp_path), tmp_path / "model", "typ", 4, 130.25)
    assert [call[0] for call in calls] == ["dac", "ring", "ring", "pump", "detector"]
    currents = params["currents"]["27"]
    row = params["tuning"]["27"][4]

    def listed(point):
        return (point["band"], point["current"], point["step"], point["stop"])

    # code 128 first from the rough guess, then 192 from code 128's reading, each twice in its session
    first = bench.ring_plan(4, currents[128], bench.band_guess(4, 128), bench.FIRST_STRETCH[0])
    second = bench.ring_plan(4, currents[192], row[128] * (currents[192] / currents[128]) ** 0.8,
                             bench.RING_STRETCH[0])
    assert calls[1][2] == [listed(first)]
    assert calls[2][2] == [pytest.approx(listed(second))]
    assert calls[3] == ("pump", voltages[128])
    assert calls[4] == ("detector", voltages[128], pytest.approx(1 / (5 * 10 * loop.F_REF)), False)
    assert sorted(params["tuning"]["27"]) == [4]
    assert sorted(row) == [128, 192]
    assert params["pump"]["i_ctl"] == currents[128]
    assert bench.WORKERS == 1
    assert '"192"' in (tmp_path / "model" / "model_params.json").read_text()


def test_model_measurement_below_the_middle_code_runs_its_upper_code_first(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    _, calls, _, _ = fake_bench(monkeypatch)
    params = loop.model_measurement(measurement_setup(tmp_path), tmp_path / "model", "typ", 2, 30.0)
    currents = params["currents"]["27"]
    assert calls[1][2][0][:2] == (2, currents[64])
    assert calls[2][2][0][:2] == (2, currents[0])
    assert sorted(params["tuning"]["27"][2]) == [0, 64]


def test_model_measurement_runs_a_failed_point_again_longer(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    bench, calls, _, _ = fake_bench(monkeypatch, fail="first")
    params = loop.model_measurement(measurement_setup(tmp_path), tmp_path / "model", "typ", 4, 130.0)
    rings = [call for call in calls if call[0] == "ring"]
    assert [call[1] for call in rings] == ["ring_27_first_0_0", "ring_27_first_1_0", "ring_27_0_0", "ring_27_1_0"]
    assert rings[1][2][0][3] > rings[0][2][0][3]
    assert sorted(params["tuning"]["27"][4]) == [128, 192]


def test_model_measurement_gives_the_whole_table_share(tmp_path, monkeypatch):
    # slope 0.75 and alpha 1/8 of the made-up figures give a share of 2 * 0.75 / 8
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    _, _, _, figures = fake_bench(monkeypatch)
    params = loop.model_measurement(measurement_setup(tmp_path), tmp_path / "model", "typ", 4, 130.0)
    result = loop.model_agreement(params, 4, transistor_check(0.1875), 96e-6)
    whole = loop.model_agreement(figures, 4, transistor_check(0.1875), 96e-6)
    assert result["small"] == pytest.approx(0.1875, rel=1e-3)
    assert result["small"] == whole["small"]
    assert result["error"] == whole["error"]
    assert result["codes"] == [128, 192]
    assert result["code"] == pytest.approx(whole["code"])


def test_model_agreement_outside_the_measured_band_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    fake_bench(monkeypatch)
    params = loop.model_measurement(measurement_setup(tmp_path), tmp_path / "model", "typ", 4, 130.0)
    with pytest.raises(loop.RunError):
        loop.model_agreement(params, 5, transistor_check(0.1875), 96e-6)


def test_model_measurement_with_a_failed_ring_reading_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    fake_bench(monkeypatch, fail="ring")
    with pytest.raises(loop.RunError, match="model measurement"):
        loop.model_measurement(measurement_setup(tmp_path), tmp_path / "model", "typ", 4, 130.0)


# ---------------------------------------------------------------- workers
EIGHT = set(range(8))


def test_workers_follow_the_plan_on_a_free_machine():
    assert loop.worker_count(loop.ACQUIRE_CORNER, environ={}, affinity=EIGHT) == 3
    assert loop.worker_count("slow_1p14V_125C", environ={}, affinity=EIGHT) == 2


def test_workers_of_a_one_core_job():
    # signoff's one-job mark does not cut the longest bench, the cores do
    assert loop.worker_count(loop.ACQUIRE_CORNER, environ={"OMP_NUM_THREADS": "1"}, affinity=EIGHT) == 3
    assert loop.worker_count(loop.ACQUIRE_CORNER, environ={"OMP_NUM_THREADS": "1"}, affinity={0, 1}) == 2
    assert loop.worker_count("fast_1p26V_m40C", environ={}, affinity={3}) == 1


def test_loop_workers_lowers_but_never_raises():
    assert loop.worker_count(loop.ACQUIRE_CORNER, environ={"LOOP_WORKERS": "2"}, affinity=EIGHT) == 2
    assert loop.worker_count("slow_1p14V_125C", environ={"LOOP_WORKERS": "6"}, affinity=EIGHT) == 2
    assert loop.worker_count(loop.ACQUIRE_CORNER, environ={"LOOP_WORKERS": "1", "OMP_NUM_THREADS": "4"},
                             affinity=EIGHT) == 1


@pytest.mark.parametrize("environ", [{"LOOP_WORKERS": "0"}, {"LOOP_WORKERS": "two"}, {"LOOP_WORKERS": "-1"},
                                     {"LOOP_WORKERS": "2.5"}])
def test_garbled_worker_counts_fail(environ):
    with pytest.raises(loop.RunError):
        loop.worker_count(loop.ACQUIRE_CORNER, environ=environ, affinity=EIGHT)
