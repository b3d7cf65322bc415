# ---------------------------------------------------------------------------
# plant_params.py: acquisition plant parameters from the ring at typ
# ---------------------------------------------------------------------------
import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import oscillator  # noqa: E402

CORNER = "typ_1p20V_27C"
CODES  = (0, 64, 128, 192, 255)
CELLS  = ("bias", "idac", "vco", "taps", "dffr", "refbuf", "divider", "detector", "pump", "sampler", "clkbuf")
F_REF  = 50e6

# The detector and sampler figures are the detector check's printed results
# at typ_1p20V_27C (schematic), copied here rather than measured again.
DETECTOR_RATIO    = 0.99
SAMPLER_OFFSET    = -8.1e-12

# No noise run of the sampler exists yet, so its decision noise takes the low
# end of the plan's 2 to 12 ps range.
SAMPLER_NOISE     = 2e-12


def netlist(folder):
    path = folder / "cells.spice"
    path.write_text("".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def header(folder):
    path = folder / "header.spice"
    text = subprocess.run([sys.executable, str(ROOT / "benches/lib/header.py"), CORNER],
                          capture_output=True, text=True, check=True).stdout
    path.write_text(text)
    return path


def pump_fractions(path):
    """Pump shares of the control current, locked and acquiring, in a model bench run."""
    try:
        params = json.loads(Path(path).read_text())
        pump = params["pump"]
        corner = params["corner"]
        fractions = pump["ich"] / pump["i_ctl"], pump["ich_acq"] / pump["i_ctl"]
    except (OSError, ValueError, KeyError, TypeError, ZeroDivisionError) as error:
        raise ValueError(f"{path}: no pump currents of a model bench run ({error!r})") from error
    if corner != CORNER:
        raise ValueError(f"{path}: a run at {corner}, not {CORNER}")
    if not all(math.isfinite(value) for value in fractions) or not 0 < fractions[0] < fractions[1] < 1:
        raise ValueError(f"{path}: pump fractions {fractions} do not satisfy 0 < pump < acquisition < 1")
    return fractions


def slope_fit(currents, table):
    """Mean over bands of d ln f / d ln I, fitted over the five codes."""
    logs = np.log([currents[code] for code in CODES])
    slopes = [np.polyfit(logs, np.log([table[band][code] for code in CODES]), 1)[0]
              for band in sorted(table)]
    return float(np.mean(slopes)), float(np.min(slopes)), float(np.max(slopes))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=ROOT / "tests/cases/logic/plant_typ.json")
    parser.add_argument("--work", type=Path, default=ROOT / "build/plant_params")
    parser.add_argument("--model-run", type=Path, required=True,
                        help=f"model_params.json of the model bench at {CORNER}")
    args = parser.parse_args(argv)
    pump, pump_acq = pump_fractions(args.model_run)

    folder = args.work.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "benches/lib/spiceinit", folder / ".spiceinit")
    places = (header(folder), netlist(folder))
    vdd = oscillator.header_vdd(places[0])

    # control current at each code, then the ring at each band and code
    setup = {"header": places[0], "netlist": places[1], "vdd": vdd, "workdir": folder}
    control = loop.control_currents(setup, folder, CODES)
    currents = {code: abs(control[code][0]) for code in CODES}
    table = oscillator.measure_bands(*places, folder, codes=CODES, vdd=vdd)
    slope, least, most = slope_fit(currents, table)

    result = {
        "generated": "by benches/plant_params.py from the oscillator bench's decks at typ_1p20V_27C "
                     "(schematic); do not edit",
        "corner": CORNER,
        "kind": "schematic",
        "source": "oscillator bench decks (bias, idac, vco, taps) at five codes of every band; "
                  f"slope fitted from the control path's currents, {least:.3f} to {most:.3f} over bands; "
                  f"pump from the model bench's run at {CORNER} ({pump:.4f} and {pump_acq:.4f} of the "
                  "control current); detector and sampler from the detector check at typ_1p20V_27C; "
                  "sampler noise from the plan's range",
        "f_ref_hz": F_REF,
        "codes": list(CODES),
        "bands": [[round(table[band][code], 1) for code in CODES] for band in sorted(table)],
        "slope": round(slope, 4),
        "pump_fraction": round(pump, 4),
        "pump_fraction_acq": round(pump_acq, 4),
        "detector_gain_ratio": DETECTOR_RATIO,
        "sampler_offset_s": SAMPLER_OFFSET,
        "sampler_noise_s": SAMPLER_NOISE,
    }
    lines = [f"  {json.dumps(key)}: {json.dumps(value)}" for key, value in result.items()]
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("{\n" + ",\n".join(lines) + "\n}\n")
    print(f"control currents (uA): " + ", ".join(f"{c}: {i * 1e6:.2f}" for c, i in currents.items()))
    for band in sorted(table):
        print(f"band {band} (MHz): " + ", ".join(f"{table[band][c] / 1e6:.1f}" for c in CODES))
    print(f"slope = {slope:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
