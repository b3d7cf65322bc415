# ---------------------------------------------------------------------------
# test_ring.py: ring bench's run folder and frequency
# ---------------------------------------------------------------------------
import numpy as np
import pytest

import ring
from measure import MeasureError

VDD = 1.14
SHIFTS = (-0.3e-9, 0.0, 0.3e-9, 0.7e-9)


def write_taps(path, frequency, stop=ring.T_TO + 1e-9, step=5e-12, rise=40e-12):
    """wrdata file of the four taps at frequency, each shifted by its own delay."""
    time = np.arange(0.0, stop, step)
    period = 1 / frequency
    columns = []
    for shift in SHIFTS:
        phase = np.mod(time - shift, period)
        level = np.clip(phase / rise, 0, 1) - np.clip((phase - period / 2) / rise, 0, 1)
        columns.append(VDD * level)
    rows = "\n".join(" ".join(f"{v:.6e}" for v in (t, *values)) for t, *values in zip(time, *columns))
    path.write_text(" time " + " ".join(f"v({tap})" for tap in ring.TAPS) + "\n" + rows + "\n")
    return path


# frequency

@pytest.mark.parametrize("mhz", [650.0, 325.0])
def test_known_frequency(tmp_path, mhz):
    wave = write_taps(tmp_path / "ring.wave", mhz * 1e6)
    assert ring.ring_frequency_mhz(wave, VDD) == pytest.approx(mhz, rel=2e-3)


def test_stopped_ring_fails(tmp_path):
    wave = write_taps(tmp_path / "ring.wave", 650e6, stop=ring.T_FROM + 1e-9)
    with pytest.raises(MeasureError):
        ring.ring_frequency_mhz(wave, VDD)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        ring.ring_frequency_mhz(tmp_path / "ring.wave", VDD)


def test_garbled_wave_fails(tmp_path):
    wave = write_taps(tmp_path / "ring.wave", 650e6)
    lines = wave.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    wave.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        ring.ring_frequency_mhz(wave, VDD)


# run folder

def test_prepare_lays_out_the_deck(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".param vdd=1.14\n")
    netlist = tmp_path / "vco.spice"
    netlist.write_text(".subckt vco\n.ends vco\n")
    run = ring.prepare(header, netlist, tmp_path / "run")
    for name in ("ring.sp", "header.spice", "cells.spice", "schematics.spice", "stdcells.spice", ".spiceinit"):
        assert (run / name).is_file()
    assert (run / "cells.spice").read_text() == netlist.read_text()
    assert ".subckt taps " in (run / "schematics.spice").read_text()


def test_prepare_keeps_files_already_in_place(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text(".param vdd=1.14\n")
    (run / "cells.spice").write_text(".subckt vco\n.ends vco\n")
    ring.prepare(run / "header.spice", run / "cells.spice", run)
    assert (run / "cells.spice").read_text() == ".subckt vco\n.ends vco\n"


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".param vdd=1.14\n")
    with pytest.raises(ring.BenchError, match="no such file"):
        ring.prepare(header, tmp_path / "absent.spice", tmp_path / "run")


def test_unset_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert ring.main([]) == 2


def test_read_run_folder(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.14\n")
    write_taps(tmp_path / "ring.wave", 650e6)
    assert ring.read_run(tmp_path) == pytest.approx(650.0, rel=2e-3)
    assert ring.main(["--read", str(tmp_path)]) == 0


def test_read_run_without_wave_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.14\n")
    assert ring.main(["--read", str(tmp_path)]) == 1
