# ---------------------------------------------------------------------------
# test_logic_benches.py: interface check, lock sweep and plant pump reading
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import lock_time  # noqa: E402
import logic  # noqa: E402
import plant_params  # noqa: E402

CELLS = ("refbuf", "divider", "detector", "pump", "sampler", "idac", "vco")


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_interface_of_the_blocks_is_complete(tmp_path):
    text = "".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in CELLS)
    assert logic.interface_misses(netlist(tmp_path, text)) == []


def test_interface_names_a_missing_port_and_block(tmp_path):
    text = "".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in CELLS if cell != "pump")
    text = text.replace("band2 band1 band0", "band2 band1 bandx")
    assert logic.interface_misses(netlist(tmp_path, text)) == ["vco.band0", "pump (no subcircuit)"]


def test_interface_joins_continuation_lines(tmp_path):
    text = ".subckt idac vdd vss code7 code6 code5 code4\n+ code3 code2 code1 code0 sub7 sub6 sub5 sub4\n" \
           "+ sub3 sub2 sub1 sub0 ictl\n.ends\n"
    ports = logic.subcircuit_ports(netlist(tmp_path, text))
    assert ports["idac"][-1] == "ictl" and len(ports["idac"]) == 19


def sweep(times, drops=None):
    drops = drops or {}
    return [f"lock {n} {seed} 0.0 {t} {drops.get((n, seed), 0) if t != 'none' else 0}"
            for (n, seed), t in times.items()]


def test_worst_lock_takes_the_largest_in_either_order():
    times = {(n, seed): 10.0 + n / 100 + seed / 1000 for n in range(8, 13) for seed in (1, 2, 3)}
    times[(9, 2)] = 17.5
    for lines in (sweep(times), list(reversed(sweep(times)))):
        worst, unlocked = lock_time.worst_lock(lock_time.sweep_results(lines))
        assert worst == 17.5 and unlocked == []


def test_a_run_without_lock_gives_the_limit_and_drops_add_up():
    times = {(n, seed): 12.0 for n in range(8, 13) for seed in (1, 2, 3)}
    times[(12, 3)] = "none"
    runs = lock_time.sweep_results(sweep(times, {(11, 1): 4, (8, 2): 1}))
    worst, unlocked = lock_time.worst_lock(runs)
    assert worst == lock_time.LIMIT * 1e6 and unlocked == [("12", "3", "0.0")]
    assert sum(d for _, d in runs.values()) == 5


def test_sweep_fails_on_missing_repeated_or_garbled_runs():
    lines = sweep({(n, seed): 12.0 for n in range(8, 13) for seed in (1, 2, 3)})
    for bad in (lines[:-1], lines + [lines[0]], lines[:-1] + ["lock 12 3 0.0 12.0"],
                lines[:-1] + ["lock 12 3 0.0 twelve 0"], lines[:-1] + ["lock 12 3 0.0 none 2"],
                lines[:-1] + ["lock 12 3 0.0 -1.0 0"], lines[:-1] + ["lock 12 3 0.0 12.0 -1"]):
        with pytest.raises(ValueError):
            lock_time.sweep_results(bad)


# ---------------------------------------------------------------- plant pump shares
def model_run(tmp_path, pump, corner="typ_1p20V_27C"):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"corner": corner, "pump": pump}))
    return path


def test_pump_shares_read_from_a_model_run(tmp_path):
    path = model_run(tmp_path, {"ich": 14e-6, "ich_acq": 42e-6, "i_ctl": 98e-6})
    locked, acquiring = plant_params.pump_fractions(path)
    assert locked == pytest.approx(1 / 7)
    assert acquiring == pytest.approx(3 / 7)


@pytest.mark.parametrize("pump, corner", [
    ({"ich": 42e-6, "ich_acq": 14e-6, "i_ctl": 98e-6}, "typ_1p20V_27C"),
    ({"ich": 14e-6, "ich_acq": 42e-6, "i_ctl": 0.0}, "typ_1p20V_27C"),
    ({"ich": 14e-6, "i_ctl": 98e-6}, "typ_1p20V_27C"),
    ({"ich": 14e-6, "ich_acq": 42e-6, "i_ctl": 98e-6}, "slow_1p14V_125C"),
])
def test_pump_shares_refuse_a_swapped_missing_or_other_corner_run(tmp_path, pump, corner):
    with pytest.raises(ValueError):
        plant_params.pump_fractions(model_run(tmp_path, pump, corner))


def test_pump_shares_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text('{"corner": "typ_1p20V_27C", "pump": ')
    with pytest.raises(ValueError):
        plant_params.pump_fractions(path)
    with pytest.raises(ValueError):
        plant_params.pump_fractions(tmp_path / "missing.json")
