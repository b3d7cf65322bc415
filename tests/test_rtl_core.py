# ---------------------------------------------------------------------------
# test_rtl_core.py: integral path bench in Icarus and decision fan-out
# ---------------------------------------------------------------------------
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ["reset_synchronizer", "decision_synchronizer", "integral_accumulator", "dac_driver", "nevlock_core"]
BENCH = ROOT / "tests" / "rtl" / "nevlock_core_tb.sv"
MINIMUM_CHECKS = 20000


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed, so the logic bench cannot run")
    return path


def run_bench(folder, sources):
    binary = folder / "bench.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "nevlock_core_tb", "-o", str(binary), *map(str, sources), str(BENCH)],
        capture_output=True, text=True,
    )
    assert build.returncode == 0, build.stderr
    return subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)


def tally(output):
    found = re.findall(r"^checks (\d+) failures (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, f"bench printed no single tally line:\n{output[-2000:]}"
    return int(found[0][0]), int(found[0][1])


def test_bench_passes(tmp_path):
    result = run_bench(tmp_path, [ROOT / "rtl" / f"{name}.sv" for name in RTL])
    checks, failures = tally(result.stdout)
    assert result.returncode == 0, result.stdout[-2000:]
    assert failures == 0
    assert checks >= MINIMUM_CHECKS


# ------------------------------------------------------------ broken copies
BROKEN = [
    ("integral_accumulator", "else if (late)", "else if (!late)"),
    ("integral_accumulator", "2'd1:    step = 18'd64;", "2'd1:    step = 18'd128;"),
    ("integral_accumulator", "2'd2:    step = 18'd2;", "2'd2:    step = 18'd4;"),
    ("integral_accumulator", "value_next = carry ? '1 : raised;", "value_next = raised;"),
    ("integral_accumulator", "else if (!late_valid)", "else if (1'b0)"),
    ("decision_synchronizer", "late_sync  <= capture;", "late_sync  <= late;"),
    ("dac_driver", "eighths > 3'(k)", "eighths >= 3'(k)"),
    ("dac_driver", "sub[7]   <= phase_sum[7];", "sub[7]   <= phase_sum[6];"),
]


@pytest.mark.parametrize("module, original, broken", BROKEN)
def test_bench_rejects_broken_copy(tmp_path, module, original, broken):
    sources = []
    for name in RTL:
        text = (ROOT / "rtl" / f"{name}.sv").read_text()
        if name == module:
            assert original in text, f"{original!r} not found in {name}.sv"
            text = text.replace(original, broken)
        copy = tmp_path / f"{name}.sv"
        copy.write_text(text)
        sources.append(copy)
    result = run_bench(tmp_path, sources)
    checks, failures = tally(result.stdout)
    assert failures > 0
    assert result.returncode != 0


def test_tally_rejects_garbled_output():
    with pytest.raises(AssertionError):
        tally("checks 12 failures\n")
    with pytest.raises(AssertionError):
        tally("")


# ------------------------------------------------------------- fan-out
def test_decision_has_one_load(tmp_path):
    netlist = tmp_path / "core.json"
    sources = " ".join(str(ROOT / "rtl" / f"{name}.sv") for name in RTL)
    script = f"read_slang {sources} --top nevlock_core; synth -flatten -top nevlock_core; write_json {netlist}"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    module = json.loads(netlist.read_text())["modules"]["nevlock_core"]
    late = module["ports"]["late"]["bits"]
    loads = [
        (name, cell["type"], pin)
        for name, cell in module["cells"].items()
        for pin, bits in cell["connections"].items()
        if cell["port_directions"][pin] == "input" and set(bits) & set(late)
    ]
    assert len(loads) == 1, loads
    name, kind, pin = loads[0]
    assert "DFF" in kind and pin == "D", loads
