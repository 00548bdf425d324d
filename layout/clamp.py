"""Draws clamp from the kit's ESD PCells, the devices read from cells/clamp.spice."""

import re
import sys

from draw import LANDING, ROOT, Canvas, db
import views

# the PCell's own frame (um): body, and the Metal2 strips that stick out of it
BODY_W, BODY_H = 9.72, 37.05
PAD_OUT = 2.12
STRIP_OUT = 1.26
STRIP_LOW, STRIP_HIGH = 3.74, 33.32

# bodies this far apart have their outside strips overlap, which joins them:
# the pad strips stick out 2.12 um, the vadc strips of the middle pair 1.22 um
PAD_GAP = 3.0
MIDDLE_GAP = 2.0
BAR = 0.9
BAR_CLEAR = 2.0

DEVICE = re.compile(r"(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(diodevdd_2kv|diodevss_2kv)(?:\s*;.*)?")
PORTS = ["outp", "outn", "vadc", "vss"]


def devices():
    """{(model, pad net): instance} from the schematic, which must hold the four clamp diodes."""
    found = {}
    for line in (ROOT / "cells" / "clamp.spice").read_text().splitlines():
        line = line.strip()
        if not line.lower().startswith("x"):
            continue
        match = DEVICE.fullmatch(line)
        if not match or match[2] != "vadc" or match[4] != "vss" or match[3] not in ("outp", "outn"):
            sys.exit(f"clamp: unread device line: {line}")
        found[(match[5], match[3])] = match[1]
    if len(found) != 4:
        sys.exit("clamp: the schematic needs one diodevdd_2kv and one diodevss_2kv on each output")
    return found


class Drawing(Canvas):
    def esd(self, model, left, mirrored):
        """Places one ESD PCell with its body from left to left + BODY_W, turned over left to right if mirrored."""
        cell = self.layout.create_cell("esd", "SG13_dev", {"model": model})
        if mirrored:
            trans = db.DCplxTrans(1, 180, True, left + BODY_W, 0)
        else:
            trans = db.DCplxTrans(1, 0, False, left, 0)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via1_row(self, x1, x2, y):
        """Via1 cuts with their landings along a bar from x1 to x2."""
        count = int((x2 - x1 - LANDING) / 1.0) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.5
        for k in range(count):
            self.via1(start + k, y)


def draw():
    devices()
    drawing = Drawing("clamp")

    # left to right: vss diode, vadc diode | vadc diode, vss diode, the minus half mirrored
    row = [("diodevss_2kv", True), ("diodevdd_2kv", False), ("diodevdd_2kv", True), ("diodevss_2kv", False)]
    lefts = [0.0, BODY_W + PAD_GAP, 2 * BODY_W + PAD_GAP + MIDDLE_GAP, 3 * BODY_W + 2 * PAD_GAP + MIDDLE_GAP]
    for (model, mirrored), left in zip(row, lefts):
        drawing.esd(model, left, mirrored)
    right = lefts[3] + BODY_W

    # outputs: the overlapping pad strips of each pair
    pads = {"outp": (lefts[0] + BODY_W + PAD_OUT + lefts[1] - PAD_OUT) / 2,
            "outn": (lefts[2] + BODY_W + PAD_OUT + lefts[3] - PAD_OUT) / 2}

    # vss bar under the row: the p+ rings of the vadc diodes and the outer strips of the vss diodes
    low = -BAR_CLEAR - BAR
    drawing.box("metal2", -STRIP_OUT, low, right + STRIP_OUT, low + BAR)
    for left in lefts[1:3]:
        drawing.box("metal1", left + 1.0, low, left + BODY_W - 1.0, 1.35)
        drawing.via1_row(left + 1.0, left + BODY_W - 1.0, low + BAR / 2)
    drawing.box("metal2", -STRIP_OUT, low, 1.0, STRIP_LOW + 1.0)
    drawing.box("metal2", right - 1.0, low, right + STRIP_OUT, STRIP_LOW + 1.0)

    # vadc bar over the row: the well rings of the vss diodes and the joined middle strips
    high = BODY_H + BAR_CLEAR
    drawing.box("metal2", 0.0, high, right, high + BAR)
    for left in (lefts[0], lefts[3]):
        drawing.box("metal1", left + 1.0, BODY_H - 1.35, left + BODY_W - 1.0, high + BAR)
        drawing.via1_row(left + 1.0, left + BODY_W - 1.0, high + BAR / 2)
    middle = (lefts[1] + BODY_W + lefts[2]) / 2
    drawing.box("metal2", middle - 1.0, STRIP_HIGH - 1.0, middle + 1.0, high + BAR)

    # port labels on Metal2
    for net, x in pads.items():
        drawing.label("metal2_label", net, x, BODY_H / 2)
    drawing.label("metal2_label", "vadc", right / 2, high + BAR / 2)
    drawing.label("metal2_label", "vss", right / 2, low + BAR / 2)
    return drawing


def main():
    return 1 if views.write(draw(), "clamp", 800) else 0


if __name__ == "__main__":
    sys.exit(main())
