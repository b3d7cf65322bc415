# ---------------------------------------------------------------------------
# test_loop.py: loop bench fits, checks and picks
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

import loop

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
def test_control_capacitor_is_read_from_the_vco(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt idac vdd vss ictl\nXC ictl vdd cap_cmim w=9u l=9u\n.ends\n"
                       ".subckt vco vdd vss ictl\nXCR   ictl vdd  cap_cmim w=38u l=37u   $ pole\n.ends vco\n")
    assert loop.control_capacitor(netlist) == "w=38u l=37u"


def test_missing_control_capacitor_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vdd vss ictl\nXMR ictl ictl vdd vdd sg13_lv_pmos w=16u l=0.26u\n.ends\n")
    with pytest.raises(loop.RunError):
        loop.control_capacitor(netlist)


# ---------------------------------------------------------------- transistor run check
def check_table(offsets, late, n_div=10, f_ref=50e6, extra_main=None):
    """Square waves for ref_t, div_main, main and late with the given per-cycle offsets."""
    period = 1 / f_ref
    step = 10e-12
    time = np.arange(0, (len(offsets) + 0.5) * period, step)
    ref_rises = 5e-9 + period * np.arange(len(offsets))
    div_rises = ref_rises + np.asarray(offsets)

    def wave(rises, high, edge=50e-12):
        value = np.zeros_like(time)
        for rise in rises:
            up = np.clip((time - rise) / edge, 0, 1)
            down = np.clip((time - rise - high) / edge, 0, 1)
            value = np.maximum(value, VDD * (up - down))
        return value

    main_rises = []
    for index, rise in enumerate(div_rises):
        count = n_div + (1 if extra_main == index else 0)
        end = div_rises[index + 1] if index + 1 < len(div_rises) else rise + period
        main_rises += list(rise + (end - rise) * np.arange(count) / count)
    late_wave = np.zeros_like(time)
    for rise, decision in zip(ref_rises, late):
        late_wave[(time >= rise + 1e-9) & (time < rise + period + 1e-9)] = decision * VDD
    current = -np.full_like(time, 5e-3)
    table = {"time": time, "v(xpll.ref_t)": wave(ref_rises, period / 2), "v(div_main)": wave(div_rises, period / 2),
             "v(xpll.main)": wave(main_rises, 0.5 / (n_div * f_ref)), "v(late)": late_wave, "i(vdd)": current}
    return table, ref_rises[0], time[-1]


def test_check_passes_a_shrinking_late_error():
    offsets = [100e-12 * 0.8 ** k for k in range(10)]
    table, start, stop = check_table(offsets, [1] * 10)
    result = loop.assess_check(table, start, stop, VDD)
    assert result["count_ok"] and result["sign_ok"]
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert result["offsets"][0] == pytest.approx(100e-12, abs=1e-12)


def test_check_fails_a_growing_error():
    offsets = [100e-12 * 1.1 ** k for k in range(10)]
    table, start, stop = check_table(offsets, [1] * 10)
    assert not loop.assess_check(table, start, stop, VDD)["sign_ok"]


def test_check_fails_an_inverted_decision():
    offsets = [100e-12 * 0.8 ** k for k in range(10)]
    table, start, stop = check_table(offsets, [0] * 10)
    assert not loop.assess_check(table, start, stop, VDD)["sign_ok"]


def test_check_fails_a_miscount():
    offsets = [100e-12 * 0.8 ** k for k in range(10)]
    table, start, stop = check_table(offsets, [1] * 10, extra_main=4)
    result = loop.assess_check(table, start, stop, VDD)
    assert not result["count_ok"]
    assert 11 in result["counts"]
