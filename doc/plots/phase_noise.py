# ---------------------------------------------------------------------------
# phase_noise.py: output phase noise by source, from model parameters
# ---------------------------------------------------------------------------
# Generates doc/plots/phase_noise.png. The parameters come from a model bench
# run, for example
#   signoff sim signoff/nevlock.toml model --corner typ_1p20V_27C
# with benches/model.py --params FILE, and the figure names that run.
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import pll  # noqa: E402

LABELS = {"ring": "ring devices (ISF)", "bias": "bias", "dac": "DAC", "pump": "pump",
          "reference_load": "reference load and replica", "sigma_delta": "sub-LSB modulator",
          "bang_bang": "bang-bang decisions"}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("params", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the parameters")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "phase_noise.png")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    params = json.loads(args.params.read_text())
    figures = pll.figures(params)
    spectra = figures["spectra"]
    frequency = np.asarray(spectra["frequency"])
    carrier = pll.NOMINAL_N * params["f_ref_hz"]
    keep = frequency >= 1e4

    figure, axes = plt.subplots(figsize=(7, 4.5))
    total = 0
    for name, label in LABELS.items():
        if name not in spectra:
            continue
        timing = np.asarray(spectra[name])
        total = total + timing
        level = 10 * np.log10(np.maximum((2 * math.pi * carrier) ** 2 * timing / 2, 1e-30))
        axes.semilogx(frequency[keep], level[keep], label=label)
    level = 10 * np.log10((2 * math.pi * carrier) ** 2 * total / 2)
    axes.semilogx(frequency[keep], level[keep], "k", linewidth=2,
                  label=f"total, {figures['jitter'] * 1e12:.2f} ps rms 10 kHz to 25 MHz")
    axes.set_xlim(1e4, params["f_ref_hz"] / 2)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel(f"L(f) at {carrier / 1e6:.0f} MHz (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, model estimate, {params['corner']}\n{args.run}",
                   fontsize=8)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(args.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
