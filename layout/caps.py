"""Draws the integrator arrays cap_array1 and cap_array2 from the kit's cmim PCell, with the units of their schematics."""

import re
import sys
from pathlib import Path

from draw import Canvas, db, snap
import views

ROOT = Path(__file__).resolve().parent.parent

CELLS = ["cap_array1", "cap_array2"]
PORTS = ("plus", "minus", "vss")

GAP = 3.0
CLEAR = 3.0
STRAP = 6.0
TAB = 10.0
RING = 4.0
CUT = 0.42
CUT_PITCH = 0.84
# TopMetal1 must enclose a TopVia1 by 0.42 um, Metal5 by 0.1 um
CUT_MARGIN = 0.6

UNIT = re.compile(r"x\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+w=(\d+(?:\.\d+)?)u\s+l=(\d+(?:\.\d+)?)u")


def units(name):
    """(top net, bottom net, w, l) of each cap_cmim in the cell's schematic."""
    found = []
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        if "cap_cmim" not in line or line.startswith("*"):
            continue
        match = UNIT.fullmatch(line.strip())
        if not match or match[1] not in PORTS or match[2] not in PORTS:
            sys.exit(f"{name}: unread unit line: {line}")
        found.append((match[1], match[2], match[3] + "u", match[4] + "u"))
    return found


def arrange(name, found):
    """Left to right: the grounded unit on plus, the floating units alternating, the grounded unit on minus.

    The row is then the same after a half turn with plus and minus exchanged, so both sides see
    exactly the same wiring and bottom-plate parasitics.
    """
    forward = [unit for unit in found if unit[:2] == ("plus", "minus")]
    backward = [unit for unit in found if unit[:2] == ("minus", "plus")]
    grounded_plus = [unit for unit in found if unit[:2] == ("plus", "vss")]
    grounded_minus = [unit for unit in found if unit[:2] == ("minus", "vss")]
    sizes = {unit[2:] for unit in forward + backward}
    if (len(forward) != len(backward) or len(sizes) != 1 or len(grounded_plus) != 1 or len(grounded_minus) != 1
            or grounded_plus[0][2:] != grounded_minus[0][2:]
            or len(found) != len(forward) + len(backward) + 2):
        sys.exit(f"{name}: the array needs equal floating units half each way round and one grounded unit a side")
    floating = [unit for pair in zip(forward, backward) for unit in pair]
    return grounded_plus + floating + grounded_minus


class Drawing(Canvas):
    def unit(self, w, l, left):
        """Places a cmim with its Metal5 plate's left edge at left, centred on y = 0; returns its plate."""
        cell = self.layout.create_cell("cmim", "SG13_dev", {"w": w, "l": l})
        plate = cell.dbbox()
        trans = db.DCplxTrans(1, 0, False, snap(left - plate.left), snap(-plate.center().y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return plate.transformed(trans)

    def cuts(self, x1, y1, x2, y2):
        """TopVia1 array centred in a box of Metal5 under TopMetal1."""
        columns = int((x2 - x1 - 2 * CUT_MARGIN - CUT) / CUT_PITCH) + 1
        rows = int((y2 - y1 - 2 * CUT_MARGIN - CUT) / CUT_PITCH) + 1
        x0 = snap((x1 + x2) / 2 - (columns - 1) * CUT_PITCH / 2)
        y0 = snap((y1 + y2) / 2 - (rows - 1) * CUT_PITCH / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * CUT_PITCH, y0 + row * CUT_PITCH
                self.box("topvia1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def draw(name):
    row = arrange(name, units(name))
    drawing = Drawing(name)

    # units
    plates, left = [], 0.0
    for _, _, w, l in row:
        plate = drawing.unit(w, l, left)
        plates.append(plate)
        left = plate.right + GAP
    right = plates[-1].right
    half = max(plate.height() for plate in plates) / 2

    # straps: plus above the row, minus below, both on TopMetal1
    inner, outer = half + CLEAR, half + CLEAR + STRAP
    strap = {"plus": (inner, outer), "minus": (-inner, -outer)}
    for near, far in strap.values():
        drawing.box("topmetal1", 0.0, near, right, far)

    # vss ring on Metal5
    ring = (-CLEAR - RING, -outer - CLEAR - RING, right + CLEAR + RING, outer + CLEAR + RING)
    drawing.box("metal5", ring[0], ring[1], ring[2], ring[1] + RING)
    drawing.box("metal5", ring[0], ring[3] - RING, ring[2], ring[3])
    drawing.box("metal5", ring[0], ring[1], ring[0] + RING, ring[3])
    drawing.box("metal5", ring[2] - RING, ring[1], ring[2], ring[3])

    # tabs to the straps, the top plate's on TopMetal1 and the bottom plate's on Metal5
    for k, ((top, bottom, _, _), plate) in enumerate(zip(row, plates)):
        x = plate.center().x
        drawing.box("topmetal1", x - TAB / 2, 0.0, x + TAB / 2, strap[top][0])
        if bottom == "vss":
            edge = ring[0] + RING / 2 if k == 0 else ring[2] - RING / 2
            drawing.box("metal5", edge, -TAB / 2, x, TAB / 2)
        else:
            near, far = strap[bottom]
            drawing.box("metal5", x - TAB / 2, 0.0, x + TAB / 2, far)
            drawing.cuts(x - TAB / 2, min(near, far), x + TAB / 2, max(near, far))

    # port labels
    for net, (near, far) in strap.items():
        drawing.label("topmetal1_label", net, right / 2, (near + far) / 2)
    drawing.label("metal5_label", "vss", right / 2, ring[3] - RING / 2)
    return drawing


def main():
    failed = [views.write(draw(name), name, 1600) for name in CELLS]
    return 1 if any(failed) else 0


if __name__ == "__main__":
    sys.exit(main())
