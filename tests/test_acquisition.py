# ---------------------------------------------------------------------------
# test_acquisition.py: known answers of the acquisition plant
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.acquisition import Inputs, Plant, PlantError, load_params  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
T_REF = 20e-9


def flat():
    return load_params(CASES / "plant_flat.json")


def plant_at(error, acq=0, params=None, code=128, ndiv=10):
    """A plant at exactly N times the reference whose first main edge sits error after a rising edge."""
    p = params or flat()
    frequency = float(__import__("numpy").interp(code, p["codes"], p["bands"][0]))
    phase = ndiv - (T_REF + error) * frequency
    return Plant(p, phase=phase), Inputs(band=0, code=code, sub=0, acq=acq, ndiv=ndiv)


def first_two_errors(error, acq=0):
    plant, inputs = plant_at(error, acq)
    edges = plant.advance(3.2 * T_REF, inputs)
    return edges


# ---------------------------------------------------------------- ring
def test_frequency_interpolates_codes_and_eighths():
    plant = Plant(flat())
    assert plant.dac_frequency(0, 64, 0) == pytest.approx(450e6)
    assert plant.dac_frequency(0, 96, 0) == pytest.approx(475e6)
    # seven thermometer cells and the dithered one make a whole LSB
    assert plant.dac_frequency(0, 96, 0xFF) == pytest.approx(plant.dac_frequency(0, 97, 0))
    assert plant.dac_frequency(0, 96, 0x07) - plant.dac_frequency(0, 96, 0) == \
        pytest.approx(3 / 8 * 50e6 / 64)


def test_frequency_error_gives_phase_ramp_and_count():
    # 2% fast, so each main edge comes 0.4 ns earlier, less the saturated pump's pull
    plant = Plant(flat(), phase=0.0)
    inputs = Inputs(band=0, code=141, sub=0, acq=0, ndiv=10)
    ring = plant.dac_frequency(0, 141, 0)
    assert ring == pytest.approx(510.156e6, rel=1e-5)
    edges = []
    for _ in range(100):
        edges += plant.cycle(inputs)
    assert len(edges) == pytest.approx(102, abs=1)

    window = 0.2 / ring
    pull = (1 - (0.875 ** 0.68)) * 2 * window
    steps = [b.error - a.error for a, b in zip(edges, edges[1:]) if -10e-9 < b.error < a.error < -window]
    assert len(steps) > 10
    assert steps == pytest.approx([10 / ring - T_REF + pull] * len(steps), rel=0.01)
    assert 10 / ring - T_REF + pull == pytest.approx(-0.330e-9, rel=0.02)


# ---------------------------------------------------------------- detector and pump
@pytest.mark.parametrize("acq, share", [(0, 0.1702), (1, 0.5153)])
def test_step_inside_window_is_reduced_by_pump_share(acq, share):
    error = 100e-12
    late = first_two_errors(error, acq)
    early = first_two_errors(-error, acq)
    assert late[0].error == pytest.approx(error, abs=1e-15)
    assert early[0].error == pytest.approx(-error, abs=1e-15)
    # the mean of both signs removes the pump's small offset from I^s curvature
    removed = ((late[0].error - late[1].error) + (early[1].error - early[0].error)) / (2 * error)
    assert removed == pytest.approx(share, rel=0.01)
    assert 2 * 0.68 * (0.375 if acq else 0.125) == pytest.approx(share, rel=0.02)


def test_decision_and_window_signs():
    late = first_two_errors(100e-12)[0]
    early = first_two_errors(-100e-12)[0]
    assert late.late and late.in_window
    assert not early.late and early.in_window
    outside = first_two_errors(1.5e-9)[0]
    assert outside.late and not outside.in_window
    outside = first_two_errors(-1.5e-9)[0]
    assert not outside.late and not outside.in_window


def test_saturation_outside_window():
    window = 0.2 / 500e6
    edge_at = first_two_errors(window * 0.999)
    edge_beyond = first_two_errors(3e-9)
    assert edge_at[0].error - edge_at[1].error == pytest.approx(
        edge_beyond[0].error - edge_beyond[1].error, rel=0.01)


def test_lost_reference_saturates_early():
    plant, inputs = plant_at(100e-12)
    plant.reference.gaps.append((0.0, 10 * T_REF))
    edges = plant.advance(3.2 * T_REF, inputs)
    assert edges[0].error == -math.inf
    assert not edges[0].late and not edges[0].in_window


def test_sampler_offset_and_seeded_noise():
    p = flat()
    p["sampler_offset_s"] = 20e-12
    assert not first_decision(p, 10e-12) and first_decision(p, 30e-12)
    p["sampler_offset_s"], p["sampler_noise_s"] = 0.0, 5e-12
    runs = [[e.late for e in run_noisy(p, seed)] for seed in (3, 3, 4)]
    assert runs[0] == runs[1] and runs[0] != runs[2]


def first_decision(p, error):
    plant, inputs = plant_at(error, params=p)
    return plant.advance(1.5 * T_REF, inputs)[0].late


def run_noisy(p, seed):
    plant = Plant(p, seed=seed, phase=10 - T_REF * 500e6)
    edges = []
    for _ in range(200):
        edges += plant.cycle(Inputs(band=0, code=128, sub=0, acq=0, ndiv=10))
    return edges


# ---------------------------------------------------------------- parameter files
@pytest.mark.parametrize("name", ["plant_falling_band.json", "plant_seven_bands.json",
                                  "plant_no_slope.json", "plant_truncated.json", "no_such_file.json"])
def test_garbled_parameter_file_fails(name):
    with pytest.raises(PlantError):
        load_params(CASES / name)


def test_generated_file_loads():
    params = load_params(CASES / "plant_typ.json")
    assert params["kind"] == "schematic" and params["corner"] == "typ_1p20V_27C"


# ---------------------------------------------------------------- DAC line responses
GRID = 0.5e-9


def lagged(tau, points=141):
    return [1 - math.exp(-k * GRID / tau) for k in range(points)]


def with_steps(rise_tau, fall_tau):
    p = flat()
    tables = {"rise": lagged(rise_tau), "fall": lagged(fall_tau)}
    p["dac_step"] = {"grid_s": GRID, "lines": {line: dict(tables) for line in
                                               [f"code{k}" for k in range(8)] + ["sub"]}}
    return load_params_dict(p)


def load_params_dict(p):
    from model.acquisition import check_params
    return check_params(p)


def ring_phase(params, first, second, time):
    """Ring phase at time after the code moves from first to second at time 0, no main edge met."""
    plant = Plant(params, phase=-1e6)
    plant.next_edge = 1e9
    plant.advance(0.0, Inputs(band=0, code=first, sub=0, acq=0, ndiv=10))
    start = plant.phase
    plant.advance(time, Inputs(band=0, code=second, sub=0, acq=0, ndiv=10))
    return plant.phase - start


@pytest.mark.parametrize("first, second, tau", [(128, 129, 12e-9), (129, 128, 4e-9)])
def test_code_step_follows_its_line_response(first, second, tau):
    # 50 MHz over 64 codes; the settled part less the lag's missing area
    params = with_steps(12e-9, 4e-9)
    time = 30e-9
    f0, f1 = 500e6 + (first - 128) * 50e6 / 64, 500e6 + (second - 128) * 50e6 / 64
    expected = f1 * time - (f1 - f0) * tau * (1 - math.exp(-time / tau))
    assert ring_phase(params, first, second, time) == pytest.approx(expected, abs=2e-4)
    assert ring_phase(flat(), first, second, time) == pytest.approx(f1 * time, abs=1e-9)


def test_carry_with_equal_lines_moves_like_one_lsb():
    params = with_steps(10e-9, 10e-9)
    carry = ring_phase(params, 127, 128, 40e-9)
    single = ring_phase(params, 128, 129, 40e-9) - 40e-9 * 50e6 / 64
    assert carry == pytest.approx(single, abs=1e-4)


def test_line_that_settles_is_dropped():
    params = with_steps(2e-9, 2e-9)
    plant = Plant(params)
    plant.advance(10e-9, Inputs(band=0, code=128, sub=0, acq=0, ndiv=10))
    plant.advance(20e-9, Inputs(band=0, code=129, sub=0x07, acq=0, ndiv=10))
    assert len(plant.dac.moves) == 4
    plant.advance(100e-9, Inputs(band=0, code=129, sub=0x07, acq=0, ndiv=10))
    assert plant.dac.settled(100e-9) and plant.dac.level(100e-9) == pytest.approx(129 + 3 / 8)


@pytest.mark.parametrize("change", ["missing line", "short table", "no final", "text"])
def test_garbled_dac_steps_fail(change):
    from model.acquisition import check_params
    p = flat()
    tables = {line: {"rise": lagged(5e-9), "fall": lagged(5e-9)} for line in
              [f"code{k}" for k in range(8)] + ["sub"]}
    if change == "missing line":
        del tables["code7"]
    elif change == "short table":
        tables["code3"]["fall"] = tables["code3"]["fall"][:50]
    elif change == "no final":
        tables["sub"]["rise"] = [0.0] * 141
    else:
        tables["code0"]["rise"][10] = "0.5"
    p["dac_step"] = {"grid_s": GRID, "lines": tables}
    with pytest.raises(PlantError):
        check_params(p)
