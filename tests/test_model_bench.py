# ---------------------------------------------------------------------------
# test_model_bench.py: model bench readers on known and broken output
# ---------------------------------------------------------------------------
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from model import noise  # noqa: E402


def test_measured_values_are_read():
    text = (CASES / "meas_ok.log").read_text()
    values = bench.read_values(text, ["freq_hz", "ictl_a"], "meas_ok.log")
    assert values == {"freq_hz": pytest.approx(4.94966e8), "ictl_a": pytest.approx(9.466581e-5)}


def test_failed_measure_fails():
    text = (CASES / "meas_failed.log").read_text()
    with pytest.raises(bench.BenchError):
        bench.read_values(text, ["freq_hz"], "meas_failed.log")
    with pytest.raises(bench.BenchError):
        bench.read_values(text, ["ictl_a"], "meas_failed.log")


def test_noise_by_device_group():
    frequency, scale, devices = bench.read_noise(CASES / "noise_two_devices.txt")
    assert sorted(devices) == ["xbias.xr1.nr1", "xidac.xmb0.nsg13_lv_nmos"]
    dac = noise.white_flicker_fit(frequency, bench.grouped(scale, devices, ("xidac.",)))
    resistor = noise.white_flicker_fit(frequency, bench.grouped(scale, devices, ("xbias.",)))
    assert dac == pytest.approx((1e-24, 1e-19), rel=1e-3)
    assert resistor[0] == pytest.approx(1e-24, rel=1e-3)
    assert resistor[1] == pytest.approx(0, abs=1e-25)
    with pytest.raises(bench.BenchError):
        bench.grouped(scale, devices, ("xpump.",))


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short_row.txt", "no_such_file.txt"])
def test_broken_noise_output_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_noise(CASES / name)


def test_broken_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(p0)\n 0 0.1\n 1e-12 nan\n 2e-12 0.3\n")
    with pytest.raises(bench.BenchError):
        bench.read_wave(path)
    with pytest.raises(bench.BenchError):
        bench.read_wave(tmp_path / "missing.txt")


def test_corner_header_takes_the_temperature(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* corner\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")
    text = bench.corner_header(header, -40, tmp_path / "cold.inc").read_text()
    assert ".temp -40" in text and ".temp 27" not in text and ".param vdd=1.2" in text


def plant_params():
    tuning = {b: {c: 400e6 * 1.13 ** (b - 2) * (1 + 0.0012 * c) for c in bench.CODES} for b in bench.BANDS}
    return {"corner": "typ_1p20V_27C", "source": "test", "temp": 27, "f_ref_hz": 50e6,
            "tuning": {"27": tuning}, "currents": {"27": {c: 80e-6 + 0.2e-6 * c for c in bench.CODES}},
            "pump": {"ich": 12e-6, "ich_acq": 36e-6, "i_ctl": 96e-6},
            "detector": {"gain": 3.8e-6}, "sampler_offset_s": 1e-12, "sigma_s": 3e-12,
            "lock_point": {"band": 4, "code": 128}}


def test_lock_time_needs_its_runner(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "LOCK_TIME", tmp_path / "lock_time.py")
    with pytest.raises(bench.BenchError):
        bench.lock_time(plant_params(), tmp_path)


@pytest.mark.parametrize("body", ["print('lock_time_us = none')", "import sys; sys.exit(3)", "print('done')"])
def test_lock_time_fails_on_a_bad_runner(tmp_path, monkeypatch, body):
    runner = tmp_path / "lock_time.py"
    runner.write_text(body + "\n")
    monkeypatch.setattr(bench, "LOCK_TIME", runner)
    with pytest.raises(bench.BenchError):
        bench.lock_time(plant_params(), tmp_path)


def test_plant_file_carries_the_measured_figures(tmp_path):
    import json
    data = json.loads(bench.plant_file(plant_params(), tmp_path / "plant.json").read_text())
    assert data["pump_fraction"] == pytest.approx(0.125)
    assert data["pump_fraction_acq"] == pytest.approx(0.375)
    assert data["detector_gain_ratio"] == pytest.approx(3.8e-6 / (2 * 12e-6 / (2 * np.pi)))
    assert len(data["bands"]) == 8 and len(data["bands"][0]) == 5


def fake_ngspice(folder, body):
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(0o755)
    return folder


@pytest.fixture
def spice_setup(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text(".subckt sg13g2_inv_1 y a vdd vss\n.ends\n")
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setattr(bench, "DECK_CPU", {})
    return {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "workdir": tmp_path / "runs",
            "bin": bin_folder}


def test_run_keeps_the_log_and_the_deck_time(spice_setup):
    fake_ngspice(spice_setup["bin"], "i=0; while [ $i -lt 20000 ]; do i=$((i+1)); done; echo 'freq_hz = 4.9e8'")
    text = bench.run(spice_setup, "ring.sp", "ring_point", 27, {"band": 4, "ictl_set": 95e-6})
    assert bench.read_values(text, ["freq_hz"], "fake")["freq_hz"] == pytest.approx(4.9e8)
    folder = spice_setup["workdir"] / "ring_point"
    assert "freq_hz = 4.9e8" in (folder / "run.log").read_text()
    assert "ictl_set=9.5e-05" in (folder / "point.inc").read_text()
    assert list(bench.DECK_CPU) == ["ring.sp"] and bench.DECK_CPU["ring.sp"] > 0


@pytest.mark.parametrize("body", ["echo 'freq_hz = 4.9e8'; exit 1", "echo 'Error: no such vector'",
                                  "echo 'doAnalyses: TRAN:  Timestep too small'"])
def test_failed_run_fails(spice_setup, body):
    fake_ngspice(spice_setup["bin"], body)
    with pytest.raises(bench.BenchError):
        bench.run(spice_setup, "ring.sp", "ring_point", 27, {"band": 4})


def ring_point(current, stop):
    return {"band": 4, "current": current, "step": 3e-11, "stop": stop}


def test_ring_points_are_read_and_checked(monkeypatch):
    monkeypatch.setattr(bench, "RING_PERIODS", 1)
    points = [ring_point(9.5337e-5, 9e-9), ring_point(7.46391e-5, 9e-9), ring_point(7.46391e-5, 9e-9),
              ring_point(7.46391e-5, 9e-9), ring_point(7.46391e-5, 6.5e-9), ring_point(7.46391e-5, 9e-9),
              ring_point(7.46391e-5, 9e-9)]
    text = (CASES / "ring_points.log").read_text()
    frequencies = bench.read_points(text, points)
    assert frequencies[0] == pytest.approx(1 / (6.72431e-9 - 4.71347e-9))
    assert frequencies[6] == pytest.approx(500e6)
    # failed measure, swapped edges, another current, past the stop, no line
    assert frequencies[1:6] == [None] * 5


def test_ring_points_need_the_start_up():
    text = "point 0 t_first = 3.0E-09 t_second = 5.0E-09 ictl_a = 1E-04\n"
    assert bench.read_points(text, [ring_point(1e-4, 9e-9)]) == [None]


def test_ring_plan_and_point_list():
    point = bench.ring_plan(4, 95e-6, 500e6, 1.3)
    assert point["step"] == pytest.approx(1 / (bench.RING_POINTS * 500e6))
    assert point["stop"] == pytest.approx(bench.RING_SETTLE + (bench.RING_PERIODS + 0.5) * 1.3 / 500e6)
    lines = bench.ring_control([point, bench.ring_plan(7, 115e-6, 800e6, 1.3)])
    assert lines[0] == "compose bands values 4 7"
    assert lines[1] == "compose ictls values 9.5e-05 0.000115"
    assert len(lines) == 5 and lines[3].startswith(f"compose stops values {point['stop']:.6g} ")
    assert lines[4] == "compose offsets values 0 0"
    offset = bench.ring_control([{**point, "offset": -2e-3}])
    assert offset[4] == "compose offsets values (-0.002)"


def test_replica_levels_are_read_for_every_point():
    text = "point 0 vbn_v = 5.10E-01\npoint 1 vbn_v = 5.08E-01\npoint 2 vbn_v = 5.12E-01\n"
    assert bench.read_levels(text, 3, "vbn_v", "case") == pytest.approx([0.510, 0.508, 0.512])
    for broken in (text.replace("point 1 vbn_v = 5.08E-01", "point 1 vbn_v = garbled"),
                   text.replace("point 2 vbn_v = 5.12E-01\n", ""), text.replace("5.08E-01", "0")):
        with pytest.raises(bench.BenchError):
            bench.read_levels(broken, 3, "vbn_v", "case")


def test_dac_codes_are_read():
    closed = {}
    currents, voltages = bench.read_codes((CASES / "dac_codes.log").read_text(), bench.CODES, "dac_codes.log",
                                          closed)
    assert currents[128] == pytest.approx(9.533702e-5) and currents[255] == pytest.approx(1.151322e-4)
    assert voltages[0] == pytest.approx(0.6507255) and voltages[192] == pytest.approx(0.6144379)
    assert closed[128] == pytest.approx(9.543702e-5) and closed[0] == pytest.approx(7.464012e-5)


def test_dac_codes_without_the_closed_reading_fail():
    text = (CASES / "dac_codes.log").read_text().replace(" closed_a = 9.543702e-05", "")
    with pytest.raises(bench.BenchError, match="code 128"):
        bench.read_codes(text, bench.CODES, "case")


def test_filter_lines_print_both_readings_and_the_worst_shift():
    # code 0 moves -0.2% and code 255 +0.1% once the bypass opens
    params = {"currents": {"125": {0: 99.8e-6, 255: 200.2e-6}}}
    lines = bench.filter_lines(params, {0: 100e-6, 255: 200e-6})
    assert "dac_hot_closed_c0_ua = 100.0000" in lines and "dac_hot_open_c0_ua = 99.8000" in lines
    assert "dac_hot_open_c255_ua = 200.2000" in lines
    assert lines[-1] == "dac_hot_filter_shift_pct = -0.2000"
    params = {"currents": {"125": {0: 100.1e-6, 255: 199.2e-6}}}
    assert bench.filter_lines(params, {0: 100e-6, 255: 200e-6})[-1] == "dac_hot_filter_shift_pct = -0.4000"


@pytest.mark.parametrize("closed", [None, {}, {0: 100e-6}])
def test_filter_lines_without_both_hot_readings_fail(closed):
    with pytest.raises(bench.BenchError):
        bench.filter_lines({"currents": {"125": {0: 99.8e-6, 255: 200.2e-6}}}, closed)
    with pytest.raises(bench.BenchError):
        bench.filter_lines({"currents": {"27": {0: 99.8e-6}}}, {0: 100e-6})


@pytest.mark.parametrize("name", ["dac_codes_garbled.log", "ring_points.log"])
def test_broken_dac_output_fails(name):
    with pytest.raises(bench.BenchError):
        bench.read_codes((CASES / name).read_text(), bench.CODES, name)


def test_tuning_table_guesses_and_runs_failed_points_again(monkeypatch):
    currents = {c: 80e-6 + 0.2e-6 * c for c in bench.CODES}
    monkeypatch.setattr(bench, "dac_currents", lambda setup, temp, codes: (currents, {c: 0.6 for c in codes}))
    calls = []

    def frequency(point):
        return 4e8 * 1.13 ** point["band"] * (point["current"] / 1e-4) ** 0.7

    def session(setup, temp, name, points):
        calls.append((name, points))
        return [None if name.startswith("ring_27_0") and p["band"] == 3 else frequency(p) for p in points]
    monkeypatch.setattr(bench, "ring_session", session)
    table, _, _ = bench.tuning_table({}, 27, bench.END_CODES)
    assert table[3][0] == pytest.approx(4e8 * 1.13 ** 3 * 0.8 ** 0.7)
    assert table[7][255] == pytest.approx(4e8 * 1.13 ** 7 * 1.31 ** 0.7)

    # the middle code first from the rough guess, then code 0 from it
    first = [p for name, points in calls if name.startswith("ring_27_first") for p in points]
    assert len(first) == 8 and all(p["current"] == currents[255] for p in first)
    span = bench.RING_PERIODS + 0.5
    assert first[0]["stop"] == pytest.approx(bench.RING_SETTLE + span * 1.3 / bench.band_guess(first[0]["band"], 255))
    guessed = [p for name, points in calls if name.startswith("ring_27_0") for p in points]
    expected = 4e8 * 1.13 ** 3 * 1.31 ** 0.7 * (0.8 / 1.31) ** bench.GUESS_SLOPE
    assert [p["step"] for p in guessed if p["band"] == 3] == [pytest.approx(1 / (bench.RING_POINTS * expected))]

    # band 3 failed at code 0 and ran again with the longer stretch
    retried = [p for name, points in calls if name.startswith("ring_27_1") for p in points]
    assert [p["band"] for p in retried] == [3]
    assert retried[0]["stop"] == pytest.approx(bench.RING_SETTLE + span * bench.RING_STRETCH[1] / expected)


def test_tuning_table_fails_when_a_point_never_reads(monkeypatch):
    currents = {c: 80e-6 + 0.2e-6 * c for c in bench.CODES}
    monkeypatch.setattr(bench, "dac_currents", lambda setup, temp, codes: (currents, {c: 0.6 for c in codes}))
    monkeypatch.setattr(bench, "ring_session",
                        lambda setup, temp, name, points: [None if p["band"] == 5 else 5e8 for p in points])
    with pytest.raises(bench.BenchError):
        bench.tuning_table({}, 27, bench.END_CODES)


def test_ring_noise_keeps_the_bias_points_in_order(tmp_path, monkeypatch):
    case = (CASES / "noise_two_devices.txt").read_text().splitlines()
    sessions = []

    def fake_run(setup, deck, folder, temp, params, control=None, measures_checked=False):
        holds = [float(v) for v in control[0].split()[3:]]
        sessions.append(holds)
        for n, hold in enumerate(holds):
            # devices scaled by the point's p0 hold, transfer kept
            rows = [case[0]]
            for line in case[1:]:
                values = [float(v) for v in line.split()]
                values[3:7] = [v * hold for v in values[3:7]]
                rows.append(" ".join(f"{v:.9e}" for v in values))
            (tmp_path / folder).mkdir(parents=True, exist_ok=True)
            (tmp_path / folder / f"noise_point_{n}").write_text("\n".join(rows) + "\n")
        return ""
    monkeypatch.setattr(bench, "run", fake_run)
    period = 2e-9
    time = np.linspace(0, 10 * period, 2001)
    free = {"time": time, **{f"v(p{k})": 1 + time / period for k in range(bench.RING_NODES)}}
    sensitivity = {"free": free, "reference": period * np.arange(1, 10), "period": period}
    phases, sources = bench.ring_noise({"workdir": tmp_path, "netlist": CASES / "vco_schematic.spice"}, 27, 95e-6,
                                       sensitivity)
    white = np.array([s["white"] for s in sources])
    assert all(len(s["frequency"]) == len(s["density"]) > 10 for s in sources)
    assert len(sessions) == bench.WORKERS and sum(len(s) for s in sessions) == bench.BIAS_POINTS
    holds = 1 + (7 * period + phases * period) / period
    # white noise of the scaled devices goes as the hold squared
    assert white / white[0] == pytest.approx((holds / holds[0]) ** 2, rel=1e-3)
    assert np.all(np.diff(white) > 0)


@pytest.mark.parametrize("periods, span, second", [(0.5, 1.0, "6.0E-09"), (2, 2.5, "9.0E-09")])
def test_ring_reading_spans_its_periods(monkeypatch, periods, span, second):
    monkeypatch.setattr(bench, "RING_PERIODS", periods)
    point = bench.ring_plan(4, 1e-4, 500e6, 1.1)
    assert point["stop"] == pytest.approx(bench.RING_SETTLE + span * 1.1 / 500e6)
    text = f"point 0 t_first = 5.0E-09 t_second = {second} ictl_a = 1E-04\n"
    assert bench.read_points(text, [point]) == [pytest.approx(500e6)]


def test_lone_ring_point_is_padded_and_read_alone(monkeypatch):
    sent = []

    def fake_run(setup, deck, folder, temp, params, control=None, measures_checked=False):
        sent.append(control)
        return ("point 0 t_first = 5.0E-09 t_second = 6.0E-09 ictl_a = 1E-04\n"
                "point 1 t_first = 0 t_second = 0 ictl_a = 0\n")
    monkeypatch.setattr(bench, "run", fake_run)
    point = bench.ring_plan(4, 1e-4, 500e6, 1.3)
    setup = {"netlist": CASES / "vco_schematic.spice"}
    assert bench.ring_session(setup, 27, "lone", [point]) == [pytest.approx(bench.RING_PERIODS / 1e-9)]
    bands, _, steps, stops, _, replica = sent[0]
    assert replica == "set replica_input = ( xa2 )"
    assert bands == "compose bands values 4 4"
    assert float(stops.split()[-1]) == pytest.approx(3 * float(steps.split()[-1]))


def band_table(bands, scale=1.0):
    """Centres 300 MHz times 1.13 per band, 10% either side at the rails."""
    return {b: {0: 0.9 * scale * 300e6 * 1.13 ** b, 128: scale * 300e6 * 1.13 ** b,
                255: 1.1 * scale * 300e6 * 1.13 ** b} for b in bands}


def test_ramp_bands_bracket_the_counted_range():
    # centres 383 and 625 MHz bracket 400 MHz less a count and 600 MHz plus one
    assert bench.ramp_bands(band_table(bench.BANDS)) == [2, 3, 4, 5, 6]
    assert bench.ramp_bands(band_table(range(3, 7))) == [2, 3, 4, 5, 6]
    assert bench.ramp_bands(band_table(range(2, 6))) == [2, 3, 4, 5, 6]
    assert bench.ramp_bands(band_table(bench.BANDS, 0.5)) == [7]
    assert bench.ramp_bands(band_table(bench.BANDS, 2.0)) == [0, 1]
    assert bench.ramp_bands(band_table(bench.BANDS, 2.1)) == [0]
    assert bench.ramp_bands(band_table(bench.BANDS, 1.04)) == [1, 2, 3, 4, 5, 6]


def test_ramp_bands_take_every_band_from_an_unordered_table():
    table = band_table(bench.BANDS)
    table[3], table[4] = table[4], table[3]
    assert bench.ramp_bands(table) == list(bench.BANDS)
    assert bench.ramp_bands({b: table[b] for b in (2, 3, 5, 6)}) == list(bench.BANDS)


def test_ramp_tables_widen_to_bracket_each_end(monkeypatch):
    currents = {c: 80e-6 + 0.2e-6 * c for c in bench.CODES}
    # the cold ring is 8% slower, so its band 2 falls short of the lowest target
    scales = {-40: 0.92, 125: 1.0}
    calls = []

    def tuning(setup, temp, codes, known, bands, given):
        calls.append((temp, list(bands)))
        assert given is None or given == currents
        table = band_table(bands, scales[temp])
        return {b: {c: table[b][c] for c in codes} for b in bands}, currents, None
    monkeypatch.setattr(bench, "tuning_table", tuning)
    tables = bench.ramp_tables({}, 27, band_table(bench.BANDS))
    assert calls == [(-40, [2, 3, 4, 5, 6]), (125, [2, 3, 4, 5, 6]), (-40, [7]), (125, [7])]
    assert sorted(tables) == [-40, 125]
    assert sorted(tables[-40][0]) == sorted(tables[125][0]) == [2, 3, 4, 5, 6, 7]
    assert sorted(tables[125][0][4]) == sorted(currents)
    assert tables[125][0][4][128] == pytest.approx(300e6 * 1.13 ** 4, rel=0.01)


def test_ramp_tables_skip_the_corner_temperature(monkeypatch):
    currents = {c: 80e-6 + 0.2e-6 * c for c in bench.CODES}
    calls = []

    def tuning(setup, temp, codes, known, bands, given):
        calls.append(temp)
        table = band_table(bands)
        return {b: {c: table[b][c] for c in codes} for b in bands}, currents, None
    monkeypatch.setattr(bench, "tuning_table", tuning)
    assert sorted(bench.ramp_tables({}, 125, band_table(bench.BANDS))) == [-40]
    assert calls == [-40]


def test_detector_threshold_reuses_the_sweep(monkeypatch):
    folders, stops = [], []

    def fake_run(setup, deck, folder, temp, params, control=None, measures_checked=False):
        folders.append(folder)
        stops.append(params["tstop"])
        late = 1.2 if params["offset"] > -5e-12 else 0.0
        return f"pump_a = {1e-3 * params['offset']:.6e}\nlate_v = {late}\n"
    monkeypatch.setattr(bench, "run", fake_run)
    sweep = bench.detector_sweep({"vdd": 1.2}, 27, 0.6, 400e-12)
    assert len(folders) == len(set(folders)) == len(bench.SWEEP_WINDOWS) + 2 + bench.THRESHOLD_STEPS - 1
    # the sweep reads the pump over a whole cycle, the threshold runs stop after the decision
    swept = len(bench.SWEEP_WINDOWS)
    assert stops[:swept] == [bench.DETECTOR_STOP] * swept
    assert all(stop < bench.DETECTOR_STOP for stop in stops[swept:])
    assert sweep["resolution"] == pytest.approx(2e-12)
    assert -8e-12 <= sweep["threshold"] <= -2e-12


@pytest.mark.parametrize("temp, stop", [(125, bench.DAC_OPEN), (27, 2 * bench.DAC_POINT), (-40, 2 * bench.DAC_POINT)])
def test_only_the_hot_table_waits_for_the_bypass(monkeypatch, temp, stop):
    seen = []

    def run(setup, deck, folder, temp, params, control=None):
        seen.extend(control)
        return (CASES / "dac_codes.log").read_text()

    monkeypatch.setattr(bench, "run", run)
    currents, _ = bench.dac_currents({}, temp)
    assert currents[128] == pytest.approx(9.533702e-5)
    assert f"let topen = {stop:.4g}" in seen
    assert bench.CLOSED_CURRENTS[temp][128] == pytest.approx(9.543702e-5)


# ---------------------------------------------------------------- vco device groups
def test_schematic_vco_devices_keep_their_groups():
    roles = bench.vco_roles(CASES / "vco_schematic.spice")
    assert {name: role[0] for name, role in roles.items()} == {
        "xmr": "xmr", "xr1": "xr", "xr4": "xr", "xr7": "xr", "xa1": "xa", "xa2": "xa", "xa4": "xa", "xa5": "xa"}
    assert bench.replica_inputs(roles) == ["xa2"]


def test_extracted_vco_devices_are_grouped_by_their_nets():
    roles = bench.vco_roles(CASES / "vco_extracted.spice")
    groups = {name: role[0] for name, role in roles.items()}
    assert groups == {"x0": "xr", "x1": "", "x2": "xmr", "x3": "xa", "x7": "", "x8": "xd", "x9": "xd",
                      "x10": "", "x11": "", "x25": "xr", "x85": "xa", "x90": "xa", "x91": ""}
    assert bench.replica_inputs(roles) == ["x3", "x85"]


def test_extracted_noise_falls_in_the_schematic_groups():
    roles = bench.vco_roles(CASES / "vco_extracted.spice")
    density = np.ones(12)
    devices = {"xvco.x3.nsg13_lv_pmos": density, "xvco.x2.nsg13_lv_pmos": 2 * density,
               "xvco.x7.nsg13_lv_nmos": 3 * density, "xvco.x8.nsg13_lv_pmos": 4 * density,
               "xbias.xm1.nsg13_lv_nmos": 5 * density}
    named = bench.with_roles(devices, roles)
    assert bench.grouped(1.0, named, bench.REPLICA_GROUP) == pytest.approx(density)
    assert bench.grouped(1.0, named, ("xvco.xmr",)) == pytest.approx(4 * density)
    assert bench.grouped(1.0, named, excluded=bench.RING_EXCLUDED + ("xbias.",)) == pytest.approx(9 * density)


@pytest.mark.parametrize("text", [
    "* no vco here\n.subckt idac vdd vss\n.ends\n",
    ".subckt vco vdd vss ictl\nX7 p6 p0 xs1_tail vss sg13_lv_nmos w=4u l=0.13u\n.ends\n",
])
def test_vco_without_its_replica_amplifier_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(bench.BenchError):
        bench.vco_roles(netlist)


def test_replica_amplifier_without_its_input_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vdd vss ictl\nX90 amid amid vss vss sg13_lv_nmos w=4u l=2u\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.replica_inputs(bench.vco_roles(netlist))


def test_netlist_kind_names_the_extracted_ring(tmp_path):
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("* The cells of bench model\n* vco, extracted by the project\n.subckt vco a b\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* The cells of bench model\n* vco\n.subckt vco a b\n* extracted later\n.ends\n")
    assert bench.netlist_kind(drawn) == "schematic with the extracted ring"
    assert bench.netlist_kind(schematic) == "schematic"


def test_lock_figures_take_the_worst_end_in_either_order_and_add_the_drops():
    runs = [(27, (14.2, 0, [])), (-40, (16.5, 2, [])), (125, (14.9, 1, []))]
    for order in (runs, list(reversed(runs))):
        assert bench.lock_figures(dict(order), 27) == (14.2, 16.5, 3)
    assert bench.lock_figures({-40: (15.0, 0, []), 125: (14.0, 0, [])}, -40) == (15.0, 14.0, 0)
    with pytest.raises(bench.BenchError):
        bench.lock_figures({27: (14.2, 0, [])}, 27)
    with pytest.raises(bench.BenchError):
        bench.lock_figures({-40: (15.0, 0, []), 125: (14.0, 0, [])}, 27)
