# ---------------------------------------------------------------------------
# delay.py: inverter, TSPC and flop delay versus size and load
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
sys.path.insert(0, str(ROOT / "benches"))
import header  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.edges import crossings  # noqa: E402

CORNER = "typ_1p20V_27C"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OUTPUT = Path(__file__).with_name("delay_table.csv")

INVERTER_WN = [0.5, 1.0, 2.0, 4.0]
INVERTER_LOADS = [5, 10, 20, 40]
FLOP_LOADS = [2, 5, 10, 20]
CLOCK = 2e-9
EDGE = 50e-12
STOP = 10e-9


# ---------------------------------------------------------------- deck
def deck(vdd):
    lines = ["delay table",
             ".include hdr.inc",
             f".include {STDCELLS}",
             f".include {ROOT / 'ip' / 'dffr.sp'}",
             f".include {ROOT / 'ip' / 'divider.sp'}",
             f"vdd vdd 0 {vdd:g}", "vss vss 0 0", ".options method=trap",
             f"vin sin 0 pulse(0 {vdd:g} 1n {EDGE:g} {EDGE:g} {CLOCK / 2 - EDGE:g} {CLOCK:g})",
             f"vclk sclk 0 pulse(0 {vdd:g} 1n {EDGE:g} {EDGE:g} {CLOCK / 2 - EDGE:g} {CLOCK:g})",
             f"vd sd 0 pulse(0 {vdd:g} 0.2n {EDGE:g} {EDGE:g} {CLOCK - EDGE:g} {2 * CLOCK:g})"]
    saved = []
    cases = []

    # Inverters, each behind its own pair of kit inverters
    for wn in INVERTER_WN:
        for load in INVERTER_LOADS:
            tag = f"i{wn:g}_{load}".replace(".", "p")
            lines += [f"Xa{tag} a{tag} sin vdd vss sg13g2_inv_2",
                      f"Xb{tag} in{tag} a{tag} vdd vss sg13g2_inv_2",
                      f"XN{tag} out{tag} in{tag} vss vss sg13_lv_nmos w={wn:g}u l=0.13u ng=1",
                      f"XP{tag} out{tag} in{tag} vdd vdd sg13_lv_pmos w={2 * wn:g}u l=0.13u ng=1",
                      f"XC{tag} out{tag} vss cparasitic c={load}f"]
            saved += [f"in{tag}", f"out{tag}"]
            cases.append(("inverter", f"wn={wn:g}u", load, f"in{tag}", f"out{tag}", True))

    # Flops, clock from the taps' kit driver pair, data from a kit inverter
    lines += ["Xda dat sd vdd vss sg13g2_inv_2"]
    for load in FLOP_LOADS:
        for cell in ("tspc", "dffr"):
            tag = f"{cell}{load}"
            lines += [f"Xca{tag} ca{tag} sclk vdd vss sg13g2_inv_2",
                      f"Xcb{tag} clk{tag} ca{tag} vdd vss sg13g2_inv_4"]
            if cell == "tspc":
                lines.append(f"X{tag} vdd vss dat clk{tag} vss q{tag} divider_tspc")
            else:
                lines += [f"X{tag} vdd vss dat clk{tag} vss q{tag} qb{tag} dffr",
                          f"XCb{tag} qb{tag} vss cparasitic c={load}f"]
            lines.append(f"XC{tag} q{tag} vss cparasitic c={load}f")
            saved += [f"clk{tag}", f"q{tag}"]
            name = "divider_tspc" if cell == "tspc" else "dffr"
            cases.append((name, "as drawn", load, f"clk{tag}", f"q{tag}", False))

    lines += [".control", "set wr_singlescale",
              f"tran {EDGE / 10:g} {STOP:g}",
              "wrdata delay.txt " + " ".join(f"v({s})" for s in saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", saved, cases


# ---------------------------------------------------------------- measurement
def propagation(time, source, target, vdd, inverting):
    """Mean rise and fall delays of target after each source edge, in s.

    An inverting stage answers a source rise with a fall. A flop answers a
    clock rise only, with either edge, so inverting=False pairs every target
    edge with the clock rise before it. Both target edges must occur.
    """
    level = vdd / 2
    source_rise = crossings(time, source, level, "rise")
    source_fall = crossings(time, source, level, "fall")
    target_rise = crossings(time, target, level, "rise")
    target_fall = crossings(time, target, level, "fall")
    if len(target_rise) == 0 or len(target_fall) == 0:
        raise MeasureError("target never switches both ways")

    def lag(edges, triggers):
        values = []
        for t in edges:
            before = triggers[triggers < t]
            if len(before) == 0:
                continue
            values.append(t - before[-1])
        if not values:
            raise MeasureError("no target edge follows a source edge")
        return float(np.mean(values))

    if inverting:
        return lag(target_rise, source_fall), lag(target_fall, source_rise)
    return lag(target_rise, source_rise), lag(target_fall, source_rise)


def main():
    os.environ.setdefault("PDK_ROOT", str(PDK_ROOT))
    text = header.header(CORNER)
    vdd = float([line for line in text.splitlines() if line.startswith(".param vdd=")][0]
                .split("=", 1)[1])
    folder = Path(tempfile.mkdtemp(prefix="delay_"))
    try:
        shutil.copy(ROOT / "benches" / "lib" / "spiceinit", folder / ".spiceinit")
        (folder / "hdr.inc").write_text(text)
        netlist, saved, cases = deck(vdd)
        (folder / "delay.sp").write_text(netlist)
        result = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=folder,
                                capture_output=True, text=True)
        target = folder / "delay.txt"
        if result.returncode != 0 or not target.exists():
            raise SystemExit(f"delay.py: ngspice failed\n{result.stderr[-2000:]}")
        data = np.loadtxt(target)
        if data.ndim != 2 or data.shape[1] != len(saved) + 1:
            raise SystemExit(f"delay.py: {target.name} has the wrong shape {data.shape}")
        column = {name: data[:, k + 1] for k, name in enumerate(saved)}
        time = data[:, 0]
        rows = []
        for cell, size, load, source, out, inverting in cases:
            rise, fall = propagation(time, column[source], column[out], vdd, inverting)
            rows.append((cell, size, load, rise, fall))
    except MeasureError as error:
        raise SystemExit(f"delay.py: {error}")
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    lines = [f"# generated by benches/sizing/delay.py at {CORNER}, L = 0.13 um, Wp = 2 Wn, "
             f"50% points, flops from clock rise",
             "cell,size,load_ff,rise_ps,fall_ps,mean_ps"]
    lines += [f"{c},{s},{l},{r * 1e12:.1f},{f * 1e12:.1f},{(r + f) * 5e11:.1f}"
              for c, s, l, r, f in rows]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"delay.py: wrote {len(rows)} rows to {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
