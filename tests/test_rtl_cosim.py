# ---------------------------------------------------------------------------
# test_rtl_cosim.py: d_cosim build and demonstration deck
# ---------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cosim import loop_logic_lines

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
COLUMNS = ["clk_logic", "late"] + [f"code{k}" for k in range(7, -1, -1)] + [f"sub{k}" for k in range(7, -1, -1)]

# ---------------------------------------------------------------- demo deck
# samples 8 ns after clk_logic edge k, at 10 + 20k ns
EXPECTED = [
    # edge, code, sub[6:0], what
    (3,  128, 0b0000000, "reset value"),
    (4,  100, 0b0000000, "preset to 100.0"),
    (9,  102, 0b0000000, "gain 0 raising"),
    (20,  98, 0b0000000, "gain 0 lowering"),
    (21, 100, 0b0000000, "preset to 100.0"),
    (31, 100, 0b0001111, "gain 1 raising"),
    (46,  99, 0b0111111, "gain 1 lowering"),
    (47, 100, 0b0000000, "preset to 100.0"),
    (51,  99, 0b1111111, "gain 2 lowering"),
    (62, 100, 0b0000000, "gain 2 raising"),
    (70, 100, 0b0000000, "gain 3 holding"),
    (74, 100, 0b0000000, "preset held against decisions"),
    (75, 100, 0b0001111, "first step after preset"),
]


def read_demo(path):
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path} has shape {data.shape}, expected {2 * len(COLUMNS)} columns")
    return data[:, 0], dict(zip(COLUMNS, data[:, 1::2].T))


def word(signals, time, index, names):
    value = 0
    for name in names:
        level = np.interp(time, index, signals[name])
        if 0.1 * VDD < level < 0.9 * VDD:
            raise ValueError(f"{name} at {level:.3f} V near {time * 1e9:.1f} ns")
        value = 2 * value + int(level > VDD / 2)
    return value


def decode(path):
    index, signals = read_demo(path)
    rows = []
    for edge, _, _, _ in EXPECTED:
        time = (18 + 20 * edge) * 1e-9
        code = word(signals, time, index, [f"code{k}" for k in range(7, -1, -1)])
        sub = word(signals, time, index, [f"sub{k}" for k in range(6, -1, -1)])
        rows.append((code, sub))
    return rows


def test_demo_deck_steps_the_code(tmp_path):
    for name in ("verilator", "ngspice", "make"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed, so the d_cosim demonstration cannot run")
    result = subprocess.run(
        ["make", "-f", "rtl/Makefile.inc", "cosim-demo", f"COSIM_DIR={tmp_path}"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert (tmp_path / "nevlock_cosim.so").is_file()
    rows = decode(tmp_path / "demo.txt")
    for (edge, code, sub, what), (found_code, found_sub) in zip(EXPECTED, rows):
        assert (found_code, found_sub) == (code, sub), f"edge {edge} ({what})"


def test_decode_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        read_demo(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 1.2\n" * 200)
    with pytest.raises(ValueError):
        read_demo(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time value\n")
    with pytest.raises(ValueError):
        read_demo(garbled)


def test_decode_rejects_mid_rail(tmp_path):
    rows = 200
    index = np.linspace(0, 1600e-9, rows)
    table = np.zeros((rows, 2 * len(COLUMNS)))
    table[:, 0::2] = index[:, None]
    table[:, 1::2] = VDD
    table[:, 2 * COLUMNS.index("code3") + 1] = VDD / 2
    path = tmp_path / "mid.txt"
    np.savetxt(path, table)
    with pytest.raises(ValueError):
        decode(path)


def test_decode_reads_known_word(tmp_path):
    rows = 200
    index = np.linspace(0, 1600e-9, rows)
    table = np.zeros((rows, 2 * len(COLUMNS)))
    table[:, 0::2] = index[:, None]
    for name in ("code6", "code5", "code2", "sub3", "sub0"):
        table[:, 2 * COLUMNS.index(name) + 1] = VDD
    path = tmp_path / "known.txt"
    np.savetxt(path, table)
    assert all(row == (100, 0b0001001) for row in decode(path))


# ---------------------------------------------------------------- loop lines
LOOP_DECK = """nevlock logic lines check
.include hdr.inc
.include {stdcells}
.options method=trap
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk_source 0 pulse(0 {{vdd}} 10n 50p 50p 9.95n 20n)
Xclk1 clk_bar clk_source vdd vss sg13g2_inv_1
Xclk2 clk_logic clk_bar vdd vss sg13g2_inv_1
Vlate late_source 0 {{vdd}}
Xlate1 late_bar late_source vdd vss sg13g2_inv_1
Xlate2 late late_bar vdd vss sg13g2_inv_1
{lines}
.control
tran 1n 140n
linearize
wrdata lines.txt v(clk_logic) v(late) {outputs}
.endc
.end
"""


def test_loop_lines_start_at_preset_and_step(tmp_path):
    for name in ("verilator", "ngspice", "make"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not installed, so the loop lines cannot run")
    preset = 100 * 1024 + 3 * 128
    lines = loop_logic_lines(preset=preset, gain=0, load_until=20e-9, vdd=VDD, folder=tmp_path / "logic")
    stdcells = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    outputs = " ".join(f"v({name})" for name in COLUMNS[2:])
    (tmp_path / "check.sp").write_text(LOOP_DECK.format(stdcells=stdcells, lines="\n".join(lines), outputs=outputs))
    shutil.copy(ROOT / "benches" / "lib" / "spiceinit", tmp_path / ".spiceinit")
    header = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), str(ROOT / "benches" / "lib" / "header.py"),
                             "typ_1p20V_27C"], capture_output=True, text=True, check=True)
    (tmp_path / "hdr.inc").write_text(header.stdout)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    index, signals = read_demo(tmp_path / "lines.txt")
    codes = [f"code{k}" for k in range(7, -1, -1)]
    cells = [f"sub{k}" for k in range(6, -1, -1)]

    # held at the preset until the synchronizers fill, then 1/2 LSB a cycle
    for time, code, sub in [(5e-9, 100, 0b0000111), (85e-9, 100, 0b0000111),
                            (95e-9, 100, 0b1111111), (115e-9, 101, 0b0000111)]:
        assert word(signals, time, index, codes) == code, f"code at {time * 1e9:.0f} ns"
        assert word(signals, time, index, cells) == sub, f"sub at {time * 1e9:.0f} ns"


@pytest.mark.parametrize("arguments", [
    {"preset": -1, "gain": 0, "load_until": 0.0, "vdd": 1.2},
    {"preset": 1 << 18, "gain": 0, "load_until": 0.0, "vdd": 1.2},
    {"preset": 2.5, "gain": 0, "load_until": 0.0, "vdd": 1.2},
    {"preset": 1000, "gain": 4, "load_until": 0.0, "vdd": 1.2},
    {"preset": 1000, "gain": 0, "load_until": -1e-9, "vdd": 1.2},
    {"preset": 1000, "gain": 0, "load_until": 0.0, "vdd": 12},
])
def test_loop_lines_reject_bad_arguments(arguments, tmp_path):
    with pytest.raises(ValueError):
        loop_logic_lines(folder=tmp_path, **arguments)
