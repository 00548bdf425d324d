"""Draws ota and ota_in from the kit's PCells, with the sizes of cells/gen_ota.py."""

import sys

from draw import LAYERS, PAD, PITCH, WIRE, Canvas, db, snap, um
import gen_ota
import views

# global lines, left to right
BUS = ["vss", "vdd", "vbp", "vbn", "vcmfb", "inp", "inn", "outp", "outn", "sa", "sb", "ra", "rb"]
PORTS = ["inp", "inn", "outp", "outn", "vbp", "vbn", "vcmfb", "vdd", "vss"]


class Drawing(Canvas):
    def __init__(self, name):
        super().__init__(name)
        self.bus_x = {net: 3.0 + k * PITCH for k, net in enumerate(BUS)}
        self.bus_y = {}
        self.row_x = 3.0 + len(BUS) * PITCH + 1.0

    def to_bus(self, net, x, y):
        """Metal2 from x, y left to the net's line, with a Via2 there."""
        line = self.bus_x[net]
        self.box("metal2", line - WIRE / 2, y - WIRE / 2, x, y + WIRE / 2)
        self.via2(line, y)
        self.bus_y.setdefault(net, []).append(y)

    def channel(self, terminals, edge, direction):
        """Straight tracks beside a row: a Metal1 stub from each terminal, Metal2 along the row.

        terminals are (x, y, net); tracks are stacked away from edge in direction (+1 up, -1 down).
        Nets on the bus run to their line, the others only between their own terminals. Returns
        the outer edge of the channel.
        """
        terminals = [(snap(x), y, net) for x, y, net in terminals]
        spans = {}
        for x, _, net in terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in self.bus_x:
                spans[net] = (self.bus_x[net], spans[net][1])
        tracks, ends = {}, []
        for net in sorted(spans, key=lambda name: spans[name]):
            low, high = spans[net]
            free = next((k for k, end in enumerate(ends) if end + 1.0 < low), None)
            if free is None:
                ends.append(high)
                free = len(ends) - 1
            ends[free] = high
            tracks[net] = free
        height = {net: edge + direction * (1.2 + track * PITCH) for net, track in tracks.items()}
        for net, (low, high) in spans.items():
            if net in self.bus_x:
                self.to_bus(net, high, height[net])
            self.box("metal2", low - WIRE / 2, height[net] - WIRE / 2, high + WIRE / 2, height[net] + WIRE / 2)
        for x, y, net in terminals:
            self.box("metal1", x - WIRE / 2, y, x + WIRE / 2, height[net] + direction * WIRE / 2)
            self.via1(x, height[net])
        return edge + direction * (1.2 + (len(ends) - 1) * PITCH + 0.6)

    def lines(self):
        """The bus: one Metal3 line a net over the height where it is used, labelled if a port."""
        for net, places in self.bus_y.items():
            x = self.bus_x[net]
            self.box("metal3", x - WIRE / 2, min(places) - WIRE / 2, x + WIRE / 2, max(places) + WIRE / 2)
            if net in PORTS:
                self.top.shapes(self.layout.layer(*LAYERS["metal3_label"])).insert(
                    db.DText(net, x, max(places)))


def order(units):
    """Side of each place in a row, a b b a repeated, so both sides share one centroid."""
    return ["abba"[k % 4] for k in range(2 * units)]


def chain(top, bottom, prefix, units):
    """Nets above and below each unit of a series stack; every second unit is turned over."""
    nodes = [top] + [f"{prefix}_{k}" for k in range(1, units)] + [bottom]
    return [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]) for k in range(units)]


def transistor_row(drawing, y, model, width, length, gate, supply, stacks, well=False):
    """One row of turned units, a and b interleaved, between dummies with their gates on the supply.

    stacks holds the a and b chains as lists of (net above, net below). Returns the terminals
    above and below and the row's bounds.
    """
    pcell = "pmosHV" if model == "pmos" else "nmosHV"
    params = {"w": width, "l": length, "ng": 1}
    sides = {"a": iter(stacks["a"]), "b": iter(stacks["b"])}
    units = [next(sides[side]) for side in order(len(stacks["a"]))]
    pitch = um(width) + 0.6
    gap = 1.8
    x0 = drawing.row_x + 1.5
    places = [x0] + [x0 + um(width) + gap + k * pitch for k in range(len(units))]
    places.append(places[-1] + um(width) + gap)
    above, below, active = [], [], db.DBox()
    for x, (net_above, net_below) in zip(places, [(supply, supply)] + units + [(supply, supply)]):
        shapes = drawing.pcell(pcell, params, x, y, turned=True)
        low, high = sorted(shapes["metal1"], key=lambda box: box.bottom)
        above.append((x + um(width) / 2, high.bottom, net_above))
        below.append((x + um(width) / 2, low.top, net_below))
        for box in shapes["activ"]:
            active += box
    gate_low, gate_high = low.top + 0.4, high.bottom - 0.4
    middle = (gate_low + gate_high) / 2

    # dummies: gate contacted outside, tied to the upper strip
    for x, outside in ((places[0], places[0] - 0.9), (places[-1], places[-1] + um(width) + 0.9)):
        drawing.box("poly", outside, middle - PAD / 2, x + um(width) / 2, middle + PAD / 2)
        drawing.gate_contact(outside, middle)
        drawing.box("metal1", outside - WIRE / 2, middle, outside + WIRE / 2, high.top)
        drawing.box("metal1", outside - WIRE / 2, high.bottom, x + um(width) / 2, high.top)

    # units: poly across, contacted in the gap after the first dummy
    contact_x = places[0] + um(width) + gap / 2
    drawing.box("poly", contact_x - PAD / 2, gate_low, places[-2] + um(width) + 0.18, gate_high)
    drawing.gate_contact(contact_x, middle)
    drawing.via1(contact_x, middle)
    drawing.to_bus(gate, contact_x, middle)

    left, right = places[0] - 0.9 - PAD / 2 - 0.8, active.right + 0.9 + PAD / 2 + 0.8
    top = active.top + 0.62
    if well:
        # taps above every second gap, and one at the end, for LU.a
        tap_y = active.top + 1.0
        for k in range(1, len(units) - 1, 2):
            tap_x = places[k + 1] + um(width) + 0.1
            drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, tap_y)
            above.append((tap_x + 0.5, tap_y + 0.5, supply))
        top = tap_y + 1.0 + 1.3
        tap_x = right + 0.4
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, middle - 0.5)
        above.append((tap_x + 0.5, middle, supply))
        right = tap_x + 1.0 + 1.3
        drawing.box("nwell", left, active.bottom - 0.62, right, top)
    bounds = (left, active.bottom - 0.62, right, top)
    drawing.box("thick_oxide", *bounds)
    return above, below, bounds


def pair_row(drawing, y):
    """Four wells in a row, a b b a: each half of M1a in a well on sb, each half of M1b on sa."""
    width, length = gen_ota.PAIR_W, gen_ota.PAIR_L
    nets = {"a": ("outn", "sa", "inp", "sb"), "b": ("outp", "sb", "inn", "sa")}
    above, below, bounds = [], [], []
    x = drawing.row_x + 3.0
    for side in "abba":
        drain, source, gate, well = nets[side]
        shapes = drawing.pcell("pmosHV", {"w": width, "l": length, "ng": 1}, x, y, turned=True)
        low, high = sorted(shapes["metal1"], key=lambda box: box.bottom)
        middle = (low.top + high.bottom) / 2
        above.append(((low.left + low.right) / 2, high.bottom, drain))
        below.append(((low.left + low.right) / 2, low.top, source))

        # gate contacted on the left, well tap on the right
        drawing.box("poly", x - 1.2, middle - PAD / 2, x, middle + PAD / 2)
        drawing.gate_contact(x - 1.2, middle)
        above.append((x - 1.2, middle, gate))
        tap_x = x + um(width) + 1.0
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, middle - 0.5)
        below.append((tap_x + 0.5, middle, well))
        box = (x - 2.1, y - 0.62, tap_x + 1.0 + 1.3, high.top + 0.07 + 0.62)
        drawing.box("nwell", *box)
        drawing.box("thick_oxide", *box)
        bounds.append(box)
        x = box[2] + 2.5 + 2.1
    return above, below, (bounds[0][0], bounds[0][1], bounds[-1][2], bounds[0][3])


def resistor_row(drawing, y, model, length, bends, sides):
    """Serpentine units side by side, both ends of each at the bottom. sides: (first net, second net) a unit."""
    below = []
    x = drawing.row_x + 1.5
    body = db.DBox()
    for first, second in sides:
        shapes = drawing.pcell(model, {"w": gen_ota.RES_W, "l": length, "b": str(bends)}, x, y)
        pins = sorted(shapes["metal1"], key=lambda box: box.left)
        below.append(((pins[0].left + pins[0].right) / 2, pins[0].top, first))
        below.append(((pins[-1].left + pins[-1].right) / 2, pins[-1].top, second))
        body += shapes["bounds"]
        x = shapes["bounds"].right + 1.2
    return below, (body.left, body.bottom, body.right, body.top)


def draw(name):
    size = gen_ota.SIZES[name]
    drawing = Drawing(name)
    # room for six tracks under each row
    reserve = 1.2 + 6 * PITCH + 0.8
    taps, rows = [], []

    def tie(y):
        taps.append(y)
        return y + 0.6 + 1.0

    def route(above, below, box, floor):
        if drawing.channel(below, box[1], -1) <= floor:
            sys.exit(f"{name}: the tracks under a row reach the tie strip below it")
        return drawing.channel(above, box[3], +1) if above else box[3]

    y = tie(0.0)
    for kind, gate, width in (("t", "vcmfb", size["load_trim_w"]), ("f", "vbn", size["load_fixed_w"])):
        stacks = {side: chain(out, "vss", f"m2{side}{kind}", gen_ota.LOAD_UNITS)
                  for side, out in (("a", "outn"), ("b", "outp"))}
        above, below, box = transistor_row(drawing, y + reserve + 0.62, "nmos", width, gen_ota.LOAD_L,
                                           gate, "vss", stacks)
        y = tie(route(above, below, box, y) + 0.6)
        rows.append(box)

    if gen_ota.RES_UNITS != 2:
        sys.exit("layout/ota.py interleaves exactly two resistor units a side")
    # rppd b a a b, rhigh a b b a, each unit (first end, second end) from the left
    rppd = [("rb", "rb2_1"), ("ra", "ra2_1"), ("ra2_1", "mid"), ("rb2_1", "mid")]
    rhigh = [("sa", "ra1_1"), ("sb", "rb1_1"), ("rb1_1", "rb"), ("ra1_1", "ra")]
    for model, length, bends, sides in (("rppd", size["rppd_l"], gen_ota.RPPD_B, rppd),
                                        ("rhigh", size["rhigh_l"], gen_ota.RHIGH_B, rhigh)):
        below, box = resistor_row(drawing, y + reserve + 0.7, model, length, bends, sides)
        y = tie(route([], below, box, y) + 0.6)
        rows.append(box)

    above, below, box = pair_row(drawing, y + reserve + 0.62)
    y = tie(route(above, below, box, y) + 0.6)
    rows.append(box)

    tail = {side: chain("vdd", source, f"m3{side}", gen_ota.TAIL_UNITS) for side, source in (("a", "sa"), ("b", "sb"))}
    above, below, box = transistor_row(drawing, y + reserve + 0.62, "pmos", size["tail_w"], gen_ota.TAIL_L,
                                       "vbp", "vdd", tail, well=True)
    y = tie(route(above, below, box, y) + 0.6)
    rows.append(box)

    # guard ring: the tie strips across, two strips up the sides
    right = max(box[2] for box in rows) + 2.0
    height = taps[-1] + 0.6
    for tap in taps:
        drawing.pcell("ptap1", {"w": f"{right:.3f}u", "l": "0.6u"}, 0.0, tap)
        drawing.box("metal1", 0.0, tap + 0.15, right, tap + 0.45)
        drawing.via1(drawing.bus_x["vss"], tap + 0.3)
        drawing.via2(drawing.bus_x["vss"], tap + 0.3)
        drawing.bus_y["vss"].append(tap + 0.3)
    for low, high in zip(taps, taps[1:]):
        for x in (0.0, right - 0.6):
            drawing.pcell("ptap1", {"w": "0.6u", "l": f"{high - low - 1.5:.3f}u"}, x, low + 1.05)
            drawing.box("metal1", x + 0.15, low + 0.15, x + 0.45, high + 0.45)
    drawing.lines()
    return drawing


def main():
    failed = [views.write(draw(name), name, 800, 800) for name in gen_ota.SIZES]
    return 1 if any(failed) else 0


if __name__ == "__main__":
    sys.exit(main())
