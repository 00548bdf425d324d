"""Primitives shared by the layout scripts: kit PCells, boxes, vias and gate contacts on a 5 nm grid."""

import os
import re
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path += [str(ROOT / "cells"), str(ROOT / "layout"), str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import klayout.db as db  # noqa: E402
import kit_pcells  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal1_label": (8, 25),
    "via1": (19, 0), "metal2": (10, 0), "metal2_label": (10, 25), "via2": (29, 0), "metal3": (30, 0),
    "metal3_label": (30, 25), "nwell": (31, 0), "thick_oxide": (44, 0),
    "metal5": (67, 0), "metal5_label": (67, 25), "topvia1": (125, 0),
    "topmetal1": (126, 0), "topmetal1_label": (126, 25),
}

WIRE = 0.3
PITCH = 0.8
CUT = 0.19
PAD = 0.6
# via landings of 0.39 um meet the 0.144 um2 minimum area of a lone landing
# and stay clear of the wide-line spacing
LANDING = 0.39


# terminals of each model a schematic may use, and the sizes it may give them
MODELS = {"sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rhigh": 3, "rppd": 3, "cap_cmim": 2}
SIZE = re.compile(r"(w|l)=(\d+(?:\.\d+)?u)|(ng|b)=(\d+)")

Device = namedtuple("Device", "nets model params")


def read_netlist(name, path=None):
    """Ports and devices of subcircuit NAME in cells/NAME.spice (or path), each device
    (nets, model, PCell parameters) by name in the order written; exits naming the first
    line it cannot read."""
    path = Path(path) if path else ROOT / "cells" / f"{name}.spice"
    ports, devices = None, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*") or words == [".ends", name]:
            continue
        if words[0] == ".subckt" and len(words) > 2 and words[1] == name and ports is None:
            ports = words[2:]
            continue
        model = next((word for count, word in enumerate(words) if MODELS.get(word) == count - 1), None)
        sizes = [SIZE.fullmatch(word) for word in words[MODELS.get(model, 0) + 2:]]
        if (ports is None or model is None or not words[0].startswith("x") or words[0] in devices
                or not all(sizes) or {"w", "l"} - {size[1] for size in sizes}):
            sys.exit(f"{name}: cannot read line {number}: {line.strip()}")
        params = {size[1] or size[3]: size[2] or int(size[4]) for size in sizes}
        devices[words[0]] = Device(tuple(words[1:MODELS[model] + 1]), model, params)
    if ports is None:
        sys.exit(f"{name}: {path.name} has no .subckt {name}")
    return ports, devices


def um(value):
    """A kit parameter such as "4.6u" in um."""
    return float(value.rstrip("u"))


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, snap(x), snap(y)))

    def pcell(self, name, params, x, y, turned=False):
        """Places a PCell with its lower left corner of Activ (or poly) at x, y; returns its shapes and bounds."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        rotation = db.DCplxTrans(1, 90, False, 0, 0) if turned else db.DCplxTrans()
        origin = _origin(cell, rotation)
        trans = db.DCplxTrans(1, 0, False, x - origin.x, y - origin.y) * rotation
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        shapes = {key: [shape.dbbox().transformed(trans) for shape in cell.each_shape(self.layout.layer(*number))
                        if not shape.is_text()]
                  for key, number in LAYERS.items()}
        shapes["bounds"] = cell.dbbox().transformed(trans)
        return shapes

    def via1(self, x, y):
        self.square("via1", x, y, CUT)
        self.square("metal1", x, y, LANDING)
        self.square("metal2", x, y, LANDING)

    def via2(self, x, y):
        self.square("via2", x, y, CUT)
        self.square("metal2", x, y, LANDING)
        self.square("metal3", x, y, LANDING)

    def gate_contact(self, x, y):
        """Poly pad with a contact and a 0.6 um Metal1 square, which is clean where a smaller pad is not."""
        self.square("poly", x, y, PAD)
        self.square("cont", x, y, 0.16)
        self.square("metal1", x, y, PAD)


def _origin(cell, rotation):
    layout = cell.layout()
    for layer in ("activ", "poly"):
        box = db.DBox()
        for shape in cell.each_shape(layout.layer(*LAYERS[layer])):
            box += shape.dbbox()
        if not box.empty():
            return box.transformed(rotation).p1
    return cell.dbbox().transformed(rotation).p1


def guard_ring(drawing, taps, right):
    """p+ tie strips across the cell at each height in taps, joined by two strips up
    the sides, each strip tied to the vss line of the drawing's bus."""
    for tap in taps:
        drawing.pcell("ptap1", {"w": f"{right:.3f}u", "l": "0.6u"}, 0.0, tap)
        drawing.box("metal1", 0.0, tap + 0.15, right, tap + 0.45)
        drawing.via1(drawing.bus_x["vss"], tap + 0.3)
        drawing.via2(drawing.bus_x["vss"], tap + 0.3)
        drawing.bus_y.setdefault("vss", []).append(tap + 0.3)
    for low, high in zip(taps, taps[1:]):
        for x in (0.0, right - 0.6):
            drawing.pcell("ptap1", {"w": "0.6u", "l": f"{high - low - 1.5:.3f}u"}, x, low + 1.05)
            drawing.box("metal1", x + 0.15, low + 0.15, x + 0.45, high + 0.45)
