# ---------------------------------------------------------------------------
# header.py: model header for one corner of the lock
# ---------------------------------------------------------------------------
"""Write the kit's model lines for a corner named in signoff/nevlock.limits.toml.

Design-time decks and make targets use this; signoff writes its own header.
"""
import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "nevlock.limits.toml"

# process names of the lock against the kit's section names
MOS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}
PASSIVE = {None: "typ", "wcs": "wcs", "bcs": "bcs"}
DIODE = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


def corners():
    with open(LIMITS, "rb") as handle:
        data = tomllib.load(handle)
    return {c["name"]: c for c in data["corner"]}


def header(name, temp=None, vdd=None, process=None, res=None, cap=None):
    table = corners()
    if name not in table:
        raise SystemExit(f"header.py: no corner '{name}' in {LIMITS.name}")
    corner = dict(table[name])
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = process or corner["process"]
    res = res or corner.get("res")
    cap = cap or corner.get("cap")
    temp = corner["temp"] if temp is None else temp
    vdd = corner["vdd"] if vdd is None else vdd
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib {MOS[process]}",
        f".lib {models}/cornerMOShv.lib {MOS[process]}",
        f".lib {models}/cornerRES.lib res_{PASSIVE[res]}",
        f".lib {models}/cornerCAP.lib cap_{PASSIVE[cap]}",
        f".lib {models}/cornerHBT.lib hbt_{PASSIVE[corner.get('hbt')]}",
        f".lib {models}/cornerDIO.lib {DIODE[process]}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--process", choices=sorted(MOS))
    parser.add_argument("--res", choices=["wcs", "bcs"])
    parser.add_argument("--cap", choices=["wcs", "bcs"])
    args = parser.parse_args(argv)
    sys.stdout.write(header(args.corner, args.temp, args.vdd, args.process, args.res, args.cap))


if __name__ == "__main__":
    main()
