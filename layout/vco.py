# ---------------------------------------------------------------------------
# vco.py: drawn ring oscillator, replica bias and band bank
# ---------------------------------------------------------------------------
import atexit
import math
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# The PCell library writes scratch files under fixed names, so every run
# gets a private temporary folder before the import.
tempfile.tempdir = tempfile.mkdtemp(prefix="vco_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)
sys.path[:0] = [str(PDK / "libs.tech/klayout/python"),
                str(PDK / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = ROOT / "build" / "gds" / "vco.gds"
STDCELLS = PDK / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"

# ---------------------------------------------------------------- layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "nBuLay": (32, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}

layout = pya.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(text, x, y))


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rotation, mirror, x, y)))


def snap(value):
    return round(value / 0.005) * 0.005


_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, "SG13_dev", dict(params))
    return _pcells[key]


# ---------------------------------------------------------------- wires and vias
WIRE = 0.3
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def hwire(cell, layer, x1, x2, y, width=WIRE):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=WIRE):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def via(cell, x, y, bottom, top):
    """Single cuts from metal bottom to metal top, with pads 0.26 by 0.6 between."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high):
        box(cell, CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if low < level:
            box(cell, METALS[level], x - 0.13, y - 0.3, x + 0.13, y + 0.3)


def stack(cell, x, y, bottom, top):
    """The kit's 2 by 2 via stack, for runs up to Metal5 and TopMetal1."""
    place(cell, pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=2, vn_rows=2), x, y)


# ---------------------------------------------------------------- transistors
class Mos:
    """A placed MOS PCell with its source/drain strips and gate bar."""

    def __init__(self, cell, kind, x, y, w, l, ng, gate="bottom"):
        device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        place(cell, device, x, y)
        self.cell = cell
        strips = {(round(s.dbox.left, 3), round(s.dbox.bottom, 3), round(s.dbox.right, 3),
                   round(s.dbox.top, 3)) for s in device.shapes(LAYER["Metal1"]).each()}
        self.strips = sorted((x + a, y + b, x + c, y + d) for a, b, c, d in strips)
        gates = {(round(s.dbox.left, 3), round(s.dbox.bottom, 3), round(s.dbox.right, 3),
                  round(s.dbox.top, 3)) for s in device.shapes(LAYER["GatPoly"]).each()}
        self.gates = sorted((x + a, y + b, x + c, y + d) for a, b, c, d in gates)
        self.finger = w / ng
        self.bottom, self.top = y, y + self.finger
        self.left, self.right = x, x + device.dbbox().right
        # Fingers under 0.3 um that are no multiple of 10 nm come without contacts.
        if not list(device.shapes(layout.layer(6, 0)).each()):
            for a, _, c, _ in self.strips:
                box(cell, "Cont", a, y + 0.07, c, y + 0.23)
        first, last = self.gates[0], self.gates[-1]
        if gate == "bottom":
            edge = min(g[1] for g in self.gates)
            poly = (edge - 0.31, edge + 0.01)
            self.gate_y = edge - 0.15
        else:
            edge = max(g[3] for g in self.gates)
            poly = (edge - 0.01, edge + 0.31)
            self.gate_y = edge + 0.15
        box(cell, "GatPoly", first[0], poly[0], last[2], poly[1])
        cx = first[0] + 0.07
        while cx + 0.16 <= last[2] - 0.07 + 1e-6:
            box(cell, "Cont", cx, self.gate_y - 0.08, cx + 0.16, self.gate_y + 0.08)
            cx += 0.36
        self.gate_bar(first[0] - 0.05, last[2] + 0.05)

    def gate_bar(self, x1, x2):
        box(self.cell, "Metal1", x1, self.gate_y - 0.13, x2, self.gate_y + 0.13)

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def tie(self, strips, y):
        """Via1 on each strip at height y, under a Metal2 bar across them."""
        for a, _, c, _ in strips:
            middle = (a + c) / 2
            box(self.cell, "Metal1", middle - 0.105, y - 0.25, middle + 0.105, y + 0.25)
            box(self.cell, "Via1", middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)
        xs = [(a + c) / 2 for a, _, c, _ in strips]
        box(self.cell, "Metal2", min(xs) - 0.3, y - 0.145, max(xs) + 0.3, y + 0.145)

    def extend(self, strips, y):
        """Metal1 from each strip out to height y (a rail or the gate bar)."""
        for a, b, c, d in strips:
            box(self.cell, "Metal1", a, min(b, y), c, max(d, y))


# ---------------------------------------------------------------- floorplan
# Heights shared by the amplifier, replica and stage columns
Y_PTAP = 0.0          # substrate strip, vss
Y_TAIL = 1.6          # tail devices
Y_TAIL_DRAIN = 3.6
Y_VBN = 5.93          # tails' gate bar, run as one Metal1 line
Y_PAIR = 7.2          # input pairs, gate bars below
Y_PAIR_SOURCE = 8.2
Y_PAIR_DRAIN = 10.2
Y_REP_ROUTE = 11.0
Y_VBP = 12.67         # loads' gate bars and the ictl Metal2 line
Y_LOAD = 13.0         # PMOS loads, gate bars below
Y_LOAD_SOURCE = 14.2
Y_LOAD_DRAIN = 16.0
Y_NTAP = 19.8         # well strip, vdd
Y_BANK = 23.0
TRACK_Y0 = 0.9        # phase tracks, Metal4 and Metal5 in turn
TRACK_PITCH = 1.08
TRACK_WIDTH = 0.2
# Track slot of each phase, and the side on which a short wire is lengthened.
# Wires that share a slot end to end never overlap, and neighbouring slots
# carry the phases closest in angle where their wires run side by side.
TRACKS = {0: (0, "right"), 7: (0, "right"), 9: (1, "left"), 8: (1, "right"), 1: (2, "right"),
          3: (3, "left"), 5: (4, "right"), 2: (4, "right"), 4: (5, "left"), 6: (5, "right")}

STAGE_WIDTH = 25.6
HALF_WIDTH = 11.0
AMP_WIDTH = 70.5
ROW_PITCH = 5.3
BANK_WIDTH = STAGE_WIDTH / 2
DUMMY_WIDTH = 3.5


# ---------------------------------------------------------------- delay stage
def draw_stage():
    cell = layout.create_cell("ring_stage")
    middle = STAGE_WIDTH / 2
    tail = Mos(cell, "nmos", middle - 4.55, Y_TAIL, 40, 0.5, 10, gate="top")    # XM7
    tail.extend(tail.sources(), Y_PTAP + 0.8)
    tail.tie(tail.drains(), Y_TAIL_DRAIN)
    box(cell, "Metal1", 0, Y_VBN - 0.13, STAGE_WIDTH, Y_VBN + 0.13)

    left = Mos(cell, "nmos", middle - 0.6 - 1.32, Y_PAIR, 8, 0.13, 2)          # XM1
    right = Mos(cell, "nmos", middle + 0.6, Y_PAIR, 8, 0.13, 2)                # XM2
    left.tie(left.sources() + right.sources(), Y_PAIR_SOURCE)
    left.tie(left.drains(), Y_PAIR_DRAIN)
    right.tie(right.drains(), Y_PAIR_DRAIN)
    via(cell, middle, Y_TAIL_DRAIN, "Metal2", "Metal3")
    via(cell, middle, Y_PAIR_SOURCE, "Metal2", "Metal3")
    vwire(cell, "Metal3", middle, Y_TAIL_DRAIN - 0.15, Y_PAIR_SOURCE + 0.15)
    inputs = (left.left - 0.8, right.right + 0.8)
    left.gate_bar(inputs[0] - 0.15, left.right)
    right.gate_bar(right.left, inputs[1] + 0.15)
    for x in inputs:
        via(cell, x, left.gate_y, "Metal1", "Metal3")

    loads = []
    for x, diode in ((middle - 0.3 - 2 * 2.86 - 0.6, True), (middle - 0.3 - 2.86, False),
                     (middle + 0.3, False), (middle + 0.3 + 2.86 + 0.6, True)):
        load = Mos(cell, "pmos", x, Y_LOAD, 24, 0.26, 4)                       # XM3 XM4 XM6 XM5
        load.extend(load.sources(), Y_NTAP + 0.5)
        if diode:
            load.extend(load.drains(), load.gate_y)
        loads.append(load)
    box(cell, "pSD", loads[0].left - 0.18, Y_LOAD - 0.3, loads[3].right + 0.18, Y_LOAD + 6.3)
    loads[0].tie(loads[0].drains() + loads[1].drains(), Y_LOAD_DRAIN)
    loads[2].tie(loads[2].drains() + loads[3].drains(), Y_LOAD_DRAIN)
    loads[1].gate_bar(loads[1].left, loads[2].right)
    via(cell, middle, Y_VBP, "Metal1", "Metal2")
    hwire(cell, "Metal2", 0, STAGE_WIDTH, Y_VBP, 0.29)

    outputs = ((left.drains()[0][0] + left.drains()[0][2]) / 2,
               (right.drains()[0][0] + right.drains()[0][2]) / 2)
    for x in outputs:
        via(cell, x, Y_PAIR_DRAIN, "Metal2", "Metal3")
        via(cell, x, Y_LOAD_DRAIN, "Metal2", "Metal3")
    return cell, inputs, outputs


# ---------------------------------------------------------------- replica half cell
def draw_replica_half():
    cell = layout.create_cell("replica_half")
    tail = Mos(cell, "nmos", 0.95, Y_TAIL, 40, 0.5, 10, gate="top")            # XR7 quarter
    tail.extend(tail.sources(), Y_PTAP + 0.8)
    tail.tie(tail.drains(), Y_TAIL_DRAIN)
    box(cell, "Metal1", 0, Y_VBN - 0.13, HALF_WIDTH, Y_VBN + 0.13)

    pair = Mos(cell, "nmos", 4.0, Y_PAIR, 8, 0.13, 2)                          # XR1 quarter
    pair.tie(pair.sources(), Y_PAIR_SOURCE)
    pair.tie(pair.drains(), Y_PAIR_DRAIN)
    hwire(cell, "Metal2", 0, HALF_WIDTH, Y_PAIR_SOURCE, 0.29)
    hwire(cell, "Metal2", 0, HALF_WIDTH, Y_TAIL_DRAIN, 0.29)
    hwire(cell, "Metal2", 0, HALF_WIDTH, Y_PAIR_DRAIN, 0.29)
    via(cell, 6.5, Y_TAIL_DRAIN, "Metal2", "Metal3")
    via(cell, 6.5, Y_PAIR_SOURCE, "Metal2", "Metal3")
    vwire(cell, "Metal3", 6.5, Y_TAIL_DRAIN - 0.15, Y_PAIR_SOURCE + 0.15)

    # input held at vdd
    pair.gate_bar(3.2 - 0.15, pair.right)
    via(cell, 3.2, pair.gate_y, "Metal1", "Metal3")
    via(cell, 3.2, Y_NTAP + 0.5, "Metal1", "Metal3")
    vwire(cell, "Metal3", 3.2, pair.gate_y - 0.15, Y_NTAP + 0.65)

    diode = Mos(cell, "pmos", 1.5, Y_LOAD, 24, 0.26, 4)                        # XR3 quarter
    load = Mos(cell, "pmos", 4.96, Y_LOAD, 24, 0.26, 4)                        # XR4 quarter
    for device in (diode, load):
        device.extend(device.sources(), Y_NTAP + 0.5)
    diode.extend(diode.drains(), diode.gate_y)
    box(cell, "pSD", 0, Y_LOAD - 0.3, HALF_WIDTH, Y_LOAD + 6.3)
    diode.tie(diode.drains() + load.drains(), Y_LOAD_DRAIN)
    hwire(cell, "Metal2", 0, HALF_WIDTH, Y_LOAD_DRAIN, 0.29)
    via(cell, (load.left + load.right) / 2, Y_VBP, "Metal1", "Metal2")
    hwire(cell, "Metal2", 0, HALF_WIDTH, Y_VBP, 0.29)

    rep = (pair.drains()[0][0] + pair.drains()[0][2]) / 2
    via(cell, rep, Y_PAIR_DRAIN, "Metal2", "Metal3")
    via(cell, rep, Y_LOAD_DRAIN, "Metal2", "Metal3")
    vwire(cell, "Metal3", rep, Y_PAIR_DRAIN - 0.15, Y_LOAD_DRAIN + 0.15)
    return cell, rep


# ---------------------------------------------------------------- band bank of one phase
CAPS = (3.865, 3.56, 3.4, 3.19, 3.035, 2.9, 2.75)
SWITCHES = (1.12, 0.95, 0.87, 0.76, 0.69, 0.63, 0.57)
CAP_X = 0.8
STRAP = (0.84, 2.48)
B_STACK_X = 5.65
SWITCH_X = 6.25
PTAP_X = 8.05
HOLDER_X = 10.45
NTAP_X = 11.35
B_LINE = 4.25
T_LINE = 1.85
CAP_Y = 0.7           # capacitor above its row's foot
PLATE_SPACE = 0.24    # Metal5 plates wider than 0.39 um side by side over 1 um (kit layout rules 5.17, Mn.e)


def plate_rows(caps):
    """Height of each row's capacitor: CAP_Y above the row's foot, or lower
    where its Metal5 bottom plate would come within PLATE_SPACE of the plate of
    the row above, so the largest capacitor keeps Mn.e to its neighbour."""
    heights = [0.0] * len(caps)
    ceiling = None
    for k in reversed(range(len(caps))):
        plate = caps[k].dbbox_per_layer(LAYER["Metal5"])
        y = k * ROW_PITCH + CAP_Y
        if ceiling is not None:
            y = min(y, math.floor((ceiling - PLATE_SPACE - plate.top) / 0.005 + 1e-6) * 0.005)
        heights[k] = y
        ceiling = y + plate.bottom
    return heights


def draw_bank():
    cell = layout.create_cell("band_bank")
    height = len(CAPS) * ROW_PITCH
    caps = [pcell("cmim", w=f"{side}u", l=f"{side}u") for side in CAPS]
    cap_y = plate_rows(caps)
    for k, (side, width) in enumerate(zip(CAPS, SWITCHES)):
        base = k * ROW_PITCH
        place(cell, caps[k], CAP_X, cap_y[k])                                        # XCk
        box(cell, "Metal5", CAP_X + side - 0.4, base + B_LINE - 0.31, B_STACK_X + 0.35, base + B_LINE + 0.31)
        stack(cell, B_STACK_X, base + B_LINE, "Metal1", "Metal5")

        switch = Mos(cell, "nmos", SWITCH_X, snap(base + B_LINE - width / 4), width, 0.13, 2)   # XMk
        drain = switch.drains()[0]
        middle = (drain[0] + drain[2]) / 2
        box(cell, "Metal1", middle - 0.165, base + B_LINE - 0.135, middle + 0.165, base + B_LINE + 0.135)
        box(cell, "Via1", middle - 0.095, base + B_LINE - 0.095, middle + 0.095, base + B_LINE + 0.095)
        source_y = switch.top + 0.35
        switch.extend(switch.sources(), source_y)
        box(cell, "Metal1", switch.sources()[0][0], source_y - 0.13, PTAP_X + 0.5, source_y + 0.13)
        gate_x = (switch.left + switch.right) / 2
        box(cell, "Metal1", gate_x - 0.13, base + T_LINE - 0.15, gate_x + 0.13, switch.gate_y)
        via(cell, gate_x, base + T_LINE, "Metal1", "Metal2")

        # holder, turned so that its 3 um gate runs up the row
        dy = base + 0.65
        place(cell, pcell("pmosHV", w="0.15u", l="3u", ng="1"), HOLDER_X, dy, rotation=1)  # XHk
        box(cell, "Metal1", HOLDER_X - 0.3, base + B_LINE - 0.17, HOLDER_X, base + B_LINE + 0.17)
        box(cell, "Via1", HOLDER_X - 0.245, base + B_LINE - 0.095, HOLDER_X - 0.055, base + B_LINE + 0.095)
        box(cell, "Metal1", HOLDER_X - 0.28, dy + 0.02, NTAP_X + 0.5, dy + 0.28)
        box(cell, "GatPoly", HOLDER_X + 0.1, base + T_LINE - 0.23, HOLDER_X + 0.56, base + T_LINE + 0.23)
        box(cell, "Cont", HOLDER_X + 0.33, base + T_LINE - 0.08, HOLDER_X + 0.49, base + T_LINE + 0.08)
        box(cell, "Metal1", HOLDER_X + 0.26, base + T_LINE - 0.17, HOLDER_X + 0.56, base + T_LINE + 0.17)
        via(cell, HOLDER_X + 0.41, base + T_LINE, "Metal1", "Metal2")

        hwire(cell, "Metal2", B_STACK_X - 0.3, HOLDER_X, base + B_LINE, 0.29)
        hwire(cell, "Metal2", 0, BANK_WIDTH, base + T_LINE, 0.3)

    place(cell, pcell("ptap1", w="1u", l=f"{height + 0.6:.2f}u"), PTAP_X, -0.3)
    place(cell, pcell("ntap1", w="1u", l=f"{height + 0.6:.2f}u"), NTAP_X, -0.3)
    box(cell, "NWell", HOLDER_X - 0.92, -0.6, BANK_WIDTH, height + 0.6)
    box(cell, "ThickGateOx", HOLDER_X - 0.92, 0.03, HOLDER_X + 0.62, height - ROW_PITCH + 4.99)
    # The well tie's buried layer meets the ring's and the neighbour bank's.
    box(cell, "NWell", NTAP_X - 0.24, Y_NTAP - Y_BANK, BANK_WIDTH, 0)
    box(cell, "nBuLay", NTAP_X - 0.24, Y_NTAP - 0.24 - Y_BANK, BANK_WIDTH, height + 0.54)
    box(cell, "Metal1", NTAP_X + 0.08, Y_NTAP + 0.5 - Y_BANK, NTAP_X + 0.92, 0)

    # phase strap over the top plates, down to a stack at the bank's foot
    strap_x = (STRAP[0] + STRAP[1]) / 2
    box(cell, "TopMetal1", STRAP[0], -1.82, STRAP[1], (len(CAPS) - 1) * ROW_PITCH + 0.7 + CAPS[-1] - 0.04)
    stack(cell, strap_x, -1.0, "Metal3", "TopMetal1")

    # vss of the switches down to the ring's substrate strip
    box(cell, "Metal1", PTAP_X + 0.08, -1.2, PTAP_X + 0.92, 0)
    via(cell, PTAP_X + 0.5, -0.9, "Metal1", "Metal3")
    vwire(cell, "Metal3", PTAP_X + 0.5, Y_PTAP + 0.5 - Y_BANK - 0.15, -0.75)
    via(cell, PTAP_X + 0.5, Y_PTAP + 0.5 - Y_BANK, "Metal1", "Metal3")
    return cell, strap_x


# ---------------------------------------------------------------- replica amplifier and control node
def draw_amplifier(top):
    pair_a = Mos(top, "pmos", 1.0, Y_LOAD, 64, 1, 16)                          # XA1
    pair_b = Mos(top, "pmos", 24.2, Y_LOAD, 64, 1, 16)                         # XA2
    source = Mos(top, "pmos", 47.4, Y_LOAD, 16, 0.26, 4)                       # XA5
    mirror = Mos(top, "pmos", 51.1, Y_LOAD, 128, 0.26, 28)                     # XMR
    box(top, "pSD", pair_a.left - 0.18, Y_LOAD - 0.3, mirror.right + 0.18, Y_LOAD + 4.87)
    for device in (source, mirror):
        device.extend(device.sources(), Y_NTAP + 0.5)
    mirror.extend(mirror.drains(), mirror.gate_y)

    # atail
    pair_a.tie(pair_a.sources() + pair_b.sources(), Y_LOAD_SOURCE)
    hwire(top, "Metal2", pair_b.right - 0.5, 49.1, Y_LOAD_SOURCE, 0.29)
    source.tie(source.drains(), Y_LOAD_DRAIN)
    via(top, 48.8, Y_LOAD_SOURCE, "Metal2", "Metal3")
    via(top, 48.8, Y_LOAD_DRAIN, "Metal2", "Metal3")
    vwire(top, "Metal3", 48.8, Y_LOAD_SOURCE - 0.15, Y_LOAD_DRAIN + 0.15)

    # ictl gates and the Metal2 line into the replica
    pair_b.gate_bar(pair_b.left, mirror.right)
    hwire(top, "Metal2", pair_b.left, AMP_WIDTH, Y_VBP, 0.29)
    for x in (30.0, 49.0, 56.0, 66.0):
        via(top, x, Y_VBP, "Metal1", "Metal2")

    # rep to XA1's gate
    rep_x = (pair_a.left + pair_a.right) / 2
    via(top, rep_x, pair_a.gate_y, "Metal1", "Metal3")
    vwire(top, "Metal3", rep_x, Y_REP_ROUTE - 0.15, pair_a.gate_y + 0.15)
    via(top, rep_x, Y_REP_ROUTE, "Metal3", "Metal4")

    lower = Mos(top, "nmos", 2.0, Y_PAIR, 16, 2, 4)                            # XA3
    upper = Mos(top, "nmos", 12.6, Y_PAIR, 16, 2, 4)                           # XA4
    lower.gate_bar(lower.left, upper.right)
    lower.extend(lower.drains(), lower.gate_y)
    lower.tie(lower.sources() + upper.sources(), Y_PAIR_SOURCE)
    via(top, 2.5, Y_PAIR_SOURCE, "Metal2", "Metal3")
    via(top, 2.5, Y_PTAP + 0.5, "Metal1", "Metal3")
    vwire(top, "Metal3", 2.5, Y_PTAP + 0.35, Y_PAIR_SOURCE + 0.15)

    # amid
    pair_a.tie(pair_a.drains(), Y_LOAD_DRAIN)
    via(top, 5.0, Y_LOAD_DRAIN, "Metal2", "Metal3")
    via(top, 5.0, lower.gate_y, "Metal1", "Metal3")
    vwire(top, "Metal3", 5.0, lower.gate_y - 0.15, Y_LOAD_DRAIN + 0.15)

    # vbn, down to XCB
    box(top, "Metal1", 17.0, Y_VBN - 0.13, AMP_WIDTH, Y_VBN + 0.13)
    upper.tie(upper.drains(), Y_PAIR_DRAIN)
    via(top, 20.0, Y_PAIR_DRAIN, "Metal2", "Metal3")
    via(top, 20.0, Y_VBN, "Metal1", "Metal3")
    vwire(top, "Metal3", 20.0, CAP_EXIT, Y_PAIR_DRAIN + 0.15)
    pair_b.tie(pair_b.drains(), Y_LOAD_DRAIN)
    via(top, 35.0, Y_LOAD_DRAIN, "Metal2", "Metal3")
    via(top, 35.0, Y_VBN, "Metal1", "Metal3")
    vwire(top, "Metal3", 35.0, Y_VBN - 0.15, Y_LOAD_DRAIN + 0.15)
    return rep_x


CAP_PITCH = 40.0
CAP_EXIT = -0.5


def draw_control_caps(top):
    big, small = 38.0, 26.0
    slots = [(j, 0) for j in range(1, 5)] + [(j, 1) for j in range(5)]
    for j, row in slots:                                                        # XCR1 to XCR9
        x, y = 1.0 + j * CAP_PITCH, -40.0 - row * CAP_PITCH
        place(top, pcell("cmim", w=f"{big}u", l=f"{big}u"), x, y)
        box(top, "TopMetal1", x + 0.04, y + 17.0, x + big + 2.5, y + 21.0)
    box(top, "Metal5", 40.4, -41.4, 5 * CAP_PITCH, -1.4)
    box(top, "Metal5", -2.0, -80.6, 5 * CAP_PITCH, -41.4)
    for j in range(1, 5):
        x = 1.0 + j * CAP_PITCH
        box(top, "TopMetal1", x + 17.0, -42.5, x + 21.0, -37.5)
    box(top, "TopMetal1", 1.0 + 17.0, -82.0 + 40.0, 1.0 + 21.0, -40.0 - 2.0)

    place(top, pcell("cmim", w=f"{small}u", l=f"{small}u"), 1.0, -40.0)       # XCB
    box(top, "TopMetal1", 20.0 - 0.82, -40.0 + small - 1.0, 20.0 + 0.82, CAP_EXIT)
    stack(top, 20.0, CAP_EXIT, "Metal3", "TopMetal1")
    box(top, "Metal5", 10.0 - 0.35, -14.0, 10.0 + 0.35, CAP_EXIT)
    stack(top, 10.0, CAP_EXIT - 0.3, "Metal1", "Metal5")
    box(top, "Metal1", 10.0 - 0.35, CAP_EXIT - 0.3, 10.0 + 0.35, Y_PTAP + 0.5)

    # ictl up to the mirror's gate bar
    box(top, "TopMetal1", 60.0 - 0.82, -2.5, 60.0 + 0.82, CAP_EXIT)
    stack(top, 60.0, CAP_EXIT, "Metal3", "TopMetal1")
    via(top, 60.0, Y_VBP, "Metal1", "Metal3")
    vwire(top, "Metal3", 60.0, CAP_EXIT, Y_VBP + 0.15)
    label(top, "Metal3", "ictl", 60.0, 5.0)

    # vdd of the bottom plates, up the left edge to the well strip
    stack(top, -1.5, -42.0, "Metal3", "Metal5")
    vwire(top, "Metal3", -1.5, -42.0, Y_NTAP + 0.65)
    via(top, -1.5, Y_NTAP + 0.5, "Metal1", "Metal3")
    box(top, "Metal1", -1.85, Y_NTAP + 0.17, 0.5, Y_NTAP + 0.83)


# ---------------------------------------------------------------- band decoder
# cell, thermometer line, pins (band bit, x, y) and output (x, y) in the cell
DECODER = (
    ("sg13g2_nand3_1", 7, ((2, 1.95, 1.7), (1, 1.03, 1.7), (0, 0.475, 1.7)), (1.925, 2.76)),
    ("sg13g2_nand2_1", 6, ((2, 1.435, 1.685), (1, 0.475, 1.685)), (0.96, 2.7)),
    ("sg13g2_o21ai_1", 5, ((1, 0.42, 1.72), (0, 0.94, 1.72), (2, 1.44, 1.72)), (1.32, 2.8)),
    ("sg13g2_inv_1", 4, ((2, 0.47, 1.685),), (0.97, 2.7)),
    ("sg13g2_a21oi_1", 3, ((1, 1.45, 1.61), (0, 1.94, 1.69), (2, 0.46, 1.61)), (0.47, 2.7)),
    ("sg13g2_nor2_1", 2, ((2, 0.515, 1.685), (1, 1.41, 1.685)), (1.41, 2.7)),
    ("sg13g2_nor3_1", 1, ((2, 0.48, 1.68), (1, 1.44, 1.68), (0, 1.92, 1.68)), (1.6, 2.52)),
)
Y_DECODER = 21.6
X_DECODER = 53.12
BAND_LINE = {0: 21.0, 1: 20.4, 2: 19.8}


def draw_decoder(top, ring_x):
    library = pya.Layout()
    library.read(str(STDCELLS))
    x = X_DECODER
    for name, line, pins, output in DECODER:                                    # XD7 to XD1
        cell = layout.create_cell(name)
        cell.copy_tree(library.cell(name))
        place(top, cell, x, Y_DECODER)
        for bit, px, py in pins:
            via(top, x + px, Y_DECODER + py, "Metal1", "Metal3")
            vwire(top, "Metal3", x + px, BAND_LINE[bit] - 0.15, Y_DECODER + py + 0.15, 0.26)
            via(top, x + px, BAND_LINE[bit], "Metal3", "Metal4")
        t_y = Y_BANK + (line - 1) * ROW_PITCH + T_LINE
        ox, oy = x + output[0], Y_DECODER + output[1]
        via(top, ox, oy, "Metal1", "Metal3")
        vwire(top, "Metal3", ox, oy - 0.15, t_y + 0.15, 0.26)
        via(top, ox, t_y, "Metal2", "Metal3")
        hwire(top, "Metal2", ox - 0.15, ring_x, t_y, 0.3)
        x += CELL_WIDTH[name]
    for bit, y in BAND_LINE.items():
        hwire(top, "Metal4", 0.5, x, y)
        label(top, "Metal4", f"band{bit}", 1.0, y)

    # rails
    box(top, "Metal1", 51.7, Y_DECODER - 0.22, X_DECODER, Y_DECODER + 0.22)
    box(top, "Metal1", 51.7, Y_DECODER + 3.56, X_DECODER, Y_DECODER + 4.0)
    via(top, 52.0, Y_DECODER, "Metal1", "Metal3")
    vwire(top, "Metal3", 52.0, Y_PTAP + 0.35, Y_DECODER + 0.15)
    via(top, 52.0, Y_PTAP + 0.5, "Metal1", "Metal3")
    via(top, 52.6, Y_DECODER + 3.78, "Metal1", "Metal3")
    vwire(top, "Metal3", 52.6, Y_NTAP + 0.35, Y_DECODER + 3.93)
    via(top, 52.6, Y_NTAP + 0.5, "Metal1", "Metal3")


CELL_WIDTH = {"sg13g2_nand3_1": 2.4, "sg13g2_nand2_1": 1.92, "sg13g2_o21ai_1": 2.4, "sg13g2_inv_1": 1.44,
              "sg13g2_a21oi_1": 2.4, "sg13g2_nor2_1": 1.92, "sg13g2_nor3_1": 2.4}


# ---------------------------------------------------------------- dummies
def draw_dummies(top, x, loads=True):
    """Shorted two-finger copies of the tail, input and load devices at x."""
    tail = Mos(top, "nmos", x, Y_TAIL, 8, 0.5, 2)
    tail.gate_bar(tail.left, tail.right)
    tail.extend(tail.strips, Y_PTAP + 0.8)
    box(top, "Metal1", tail.left, Y_PTAP + 0.5, tail.right, tail.gate_y)
    pair = Mos(top, "nmos", x, Y_PAIR, 8, 0.13, 2)
    pair.extend(pair.strips, pair.gate_y)
    pair.gate_bar(pair.left - 0.8, pair.right)
    via(top, pair.left - 0.65, pair.gate_y, "Metal1", "Metal3")
    vwire(top, "Metal3", pair.left - 0.65, Y_PTAP + 0.35, pair.gate_y + 0.15)
    via(top, pair.left - 0.65, Y_PTAP + 0.5, "Metal1", "Metal3")
    if loads:
        load = Mos(top, "pmos", x, Y_LOAD, 12, 0.26, 2)
        load.gate_bar(load.left, load.right)
        load.extend(load.strips, load.gate_y)
        load.extend(load.strips, Y_NTAP + 0.5)


# ---------------------------------------------------------------- top cell
def main():
    top = layout.create_cell("vco")
    stage, inputs, outputs = draw_stage()
    half, rep_x = draw_replica_half()
    bank, strap_x = draw_bank()

    ring_x = AMP_WIDTH + 4 * HALF_WIDTH
    width = ring_x + 5 * STAGE_WIDTH
    edge = width + DUMMY_WIDTH
    place(top, pcell("ptap1", w=f"{edge:.2f}u", l="1u"), 0, Y_PTAP)
    place(top, pcell("ntap1", w=f"{edge:.2f}u", l="1u"), 0, Y_NTAP)
    box(top, "NWell", 0, Y_LOAD - 0.4, edge, Y_NTAP + 1.24)

    # dummies at both ends of the replica and stage row; the mirror's own
    # fingers flank the replica's loads
    draw_dummies(top, AMP_WIDTH - 2.4, loads=False)
    draw_dummies(top, width + 1.2)

    # replica beside the stages, with its amplifier and the control node's mirror
    for k in range(4):
        place(top, half, AMP_WIDTH + k * HALF_WIDTH, 0)
    rep_from = draw_amplifier(top)
    hwire(top, "Metal4", rep_from - 0.15, AMP_WIDTH + rep_x + 0.15, Y_REP_ROUTE)
    via(top, AMP_WIDTH + rep_x, Y_REP_ROUTE, "Metal3", "Metal4")
    draw_control_caps(top)
    draw_decoder(top, ring_x)
    label(top, "Metal1", "vdd", 5.0, Y_NTAP + 0.5)
    label(top, "Metal1", "vss", 5.0, Y_PTAP + 0.5)

    # Stages in folded order, so that no phase wire spans more than two stages.
    # S3 is drawn mirrored, so that the bank straps that face each other across
    # a column boundary carry phases 36 to 72 degrees apart.
    order = (0, 4, 1, 3, 2)
    flipped = {3}
    drivers, loads = {}, {}
    for position, index in enumerate(order):
        x = ring_x + position * STAGE_WIDTH
        if index in flipped:
            place(top, stage, x + STAGE_WIDTH, 0, rotation=2, mirror=True)
            at = {name: x + STAGE_WIDTH - local for name, local in
                  (("inp", inputs[0]), ("inn", inputs[1]), ("outn", outputs[0]), ("outp", outputs[1]))}
        else:
            place(top, stage, x, 0)
            at = {name: x + local for name, local in
                  (("inp", inputs[0]), ("inn", inputs[1]), ("outn", outputs[0]), ("outp", outputs[1]))}
        place(top, bank, x, Y_BANK)
        place(top, bank, x + STAGE_WIDTH, Y_BANK, mirror=True, rotation=2)

        drivers[index], drivers[index + 5] = at["outp"], at["outn"]
        previous = (index - 1) % 5
        if index == 0:
            loads[9], loads[4] = at["inp"], at["inn"]
        else:
            loads[previous], loads[previous + 5] = at["inp"], at["inn"]

        # each output up to the bank strap on its own side
        for output in (at["outp"], at["outn"]):
            strap = x + strap_x if output < x + BANK_WIDTH else x + STAGE_WIDTH - strap_x
            box(top, "Via3", output - 0.095, Y_BANK - 1.095, output + 0.095, Y_BANK - 0.905)
            hwire(top, "Metal4", min(output, strap) - 0.15, max(output, strap) + 0.15, Y_BANK - 1.0,
                  TRACK_WIDTH)

    # phase wires, all as long as the longest
    span = max(abs(drivers[p] - loads[p]) for p in range(10))
    for phase, (slot, side) in TRACKS.items():
        y = TRACK_Y0 + slot * TRACK_PITCH
        metal = "Metal4" if slot % 2 == 0 else "Metal5"
        if side == "right":
            start = min(drivers[phase], loads[phase])
        else:
            start = max(drivers[phase], loads[phase]) - span
        hwire(top, metal, start - 0.15, start + span + 0.15, y, TRACK_WIDTH)
        label(top, metal, f"p{phase}", (drivers[phase] + loads[phase]) / 2, y)
        for x in (drivers[phase], loads[phase]):
            box(top, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if metal == "Metal5":
                box(top, "Metal4", x - 0.3, y - 0.13, x + 0.3, y + 0.13)
                box(top, "Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        vwire(top, "Metal3", drivers[phase], y - 0.15, Y_BANK - 0.85)
        vwire(top, "Metal3", loads[phase], y - 0.15, Y_PAIR - 0.33 + 0.15)

    layout.write(str(OUT))


OUT.parent.mkdir(parents=True, exist_ok=True)
main()
