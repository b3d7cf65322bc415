# ---------------------------------------------------------------------------
# __init__.py: integral path logic lines for a loop deck
# ---------------------------------------------------------------------------
import hashlib
import numbers
import subprocess
import tempfile
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = 1 << 18
OUTPUTS = [f"code{k}" for k in range(7, -1, -1)] + [f"sub{k}" for k in range(7, -1, -1)]
BUILD_LOCK = threading.Lock()


class CosimError(RuntimeError):
    pass


def build_key(preset):
    digest = hashlib.sha256(f"start {preset}\n".encode())
    sources = [ROOT / "benches/cosim/nevlock_cosim.sv"] + sorted((ROOT / "rtl").rglob("*"))
    for path in sources:
        if path.is_file():
            digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()


def build(preset, folder):
    """Compile the logic with its reset value at preset, returning the shared library's path.

    A folder that already holds a build of the same sources and preset is
    used again, since a Verilator build costs about 12 CPU-s.
    """
    folder = Path(folder).resolve()
    binary = folder / "nevlock_cosim.so"
    stamp = folder / "build.key"
    key = build_key(preset)
    with BUILD_LOCK:
        if binary.is_file() and stamp.is_file() and stamp.read_text() == key:
            return binary
        stamp.unlink(missing_ok=True)
        result = subprocess.run(
            ["make", "-f", "rtl/Makefile.inc", "cosim", f"COSIM_DIR={folder}", f"COSIM_START={preset}"],
            cwd=ROOT, capture_output=True, text=True,
        )
        if result.returncode != 0 or not binary.is_file():
            raise CosimError(f"logic build failed:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
        stamp.write_text(key)
    return binary


def start_outputs(preset):
    """DAC bits that the logic drives out of reset at an accumulator value, code7 first."""
    code = preset >> 10
    eighths = (preset >> 7) & 7
    thermometer = [1 if index < eighths else 0 for index in range(7)]
    return bits_msb(code, 8) + [0] + thermometer[::-1]


def bits_msb(value, width):
    return [(value >> index) & 1 for index in range(width - 1, -1, -1)]


def loop_logic_lines(preset, gain, load_until, vdd, folder=None):
    """SPICE lines placing the logic between clk_logic, late and the DAC inputs.

    preset is the accumulator value in 1/1024 LSB, which the logic also takes
    out of reset, so the DAC holds it from the start of the run.
    """
    if not isinstance(preset, numbers.Integral) or not 0 <= preset < TOP:
        raise ValueError(f"preset {preset!r} is not an integer from 0 to {TOP - 1}")
    preset = int(preset)
    if gain not in (0, 1, 2, 3):
        raise ValueError(f"gain {gain!r} is not 0 to 3")
    if not load_until >= 0:
        raise ValueError(f"load_until {load_until!r} is negative")
    if not 0.5 < vdd < 2.0:
        raise ValueError(f"vdd {vdd!r} is not a supply voltage")
    folder = Path(folder) if folder else Path(tempfile.mkdtemp(prefix="nevlock_cosim_"))
    binary = build(preset, folder)

    def level(bit):
        return f"{vdd:g}" if bit else "0"

    presets = ["logic_one" if (preset >> k) & 1 else "logic_zero" for k in range(17, -1, -1)]
    digital_in = ["d_clk_logic", "d_rst_n", "d_late", "d_gain1", "d_gain0", "d_preset_load"]
    digital_in += [f"d_preset{k}" for k in range(17, -1, -1)]
    lines = [
        "* integral path logic",
        "* The logic gets its own reset pulse, because Icarus starts every",
        "* register unknown and only a reset held low at the start clears it.",
        "* Verilator acts on events only, so the reset starts high and falls at 0.1 ns.",
        f"Vlogic_rst   logic_rst_n       0 PWL(0 {vdd:g} 0.1n {vdd:g} 0.15n 0 1n 0 1.05n {vdd:g})",
        f"Vlogic_gain1 logic_gain1       0 {level(gain >> 1)}",
        f"Vlogic_gain0 logic_gain0       0 {level(gain & 1)}",
        f"Vlogic_load  logic_preset_load 0 PWL(0 {vdd:g} {load_until:.6e} {vdd:g} {load_until + 50e-12:.6e} 0)",
        f"Vlogic_one   logic_one         0 {vdd:g}",
        "Vlogic_zero  logic_zero        0 0",
        "Xlogic_clk   logic_clk_load  clk_logic vdd vss sg13g2_inv_1   $ flop clock pin stand-in",
        "Xlogic_late  logic_late_load late      vdd vss sg13g2_inv_1   $ synchronizer flop stand-in",
        "Alogic_in [clk_logic logic_rst_n late logic_gain1 logic_gain0 logic_preset_load",
        f"+ {' '.join(presets)}]",
        f"+ [{' '.join(digital_in)}] nevlock_logic_in",
        f".model nevlock_logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p",
        f"Alogic [{' '.join(digital_in)}]",
        f"+ [{' '.join('d_' + name for name in OUTPUTS)}] nevlock_logic",
        f".model nevlock_logic d_cosim simulation=\"{binary}\" delay=150p",
        "* The co-simulation gives no output at the operating point, and Verilator",
        "* passes its reset value out only at the first clock edge. Each output is",
        "* held at its preset bit until 1 ns after that edge, so the run starts",
        "* from the preset DAC.",
        "Alogic_one_d logic_one_d nevlock_logic_pullup",
        ".model nevlock_logic_pullup d_pullup",
        "Alogic_hold logic_one_d d_clk_logic NULL NULL d_hold d_hold_b nevlock_logic_hold",
        ".model nevlock_logic_hold d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)",
        ".model nevlock_logic_or d_or(rise_delay=1p fall_delay=1p)",
        ".model nevlock_logic_and d_and(rise_delay=1p fall_delay=1p)",
    ]
    start_bits = {name: bit for name, bit in zip(OUTPUTS, start_outputs(preset))}
    for name in OUTPUTS:
        if start_bits[name]:
            lines.append(f"Alogic_start_{name} [d_{name} d_hold_b] g_{name} nevlock_logic_or")
        else:
            lines.append(f"Alogic_start_{name} [d_{name} d_hold] g_{name} nevlock_logic_and")
    lines += [
        "* One kit inverter drives each DAC line, so the bridge takes the",
        "* inverted logic output.",
        f"Alogic_out [{' '.join('~g_' + name for name in OUTPUTS)}]",
        f"+ [{' '.join('logic_' + name + '_bar' for name in OUTPUTS)}] nevlock_logic_out",
        f".model nevlock_logic_out dac_bridge out_low=0 out_high={vdd:g} t_rise=50p t_fall=50p",
    ]
    for name in OUTPUTS:
        lines.append(f"Xlogic_{name} {name} logic_{name}_bar vdd vss sg13g2_inv_1   $ flop output stage stand-in")
    return lines
