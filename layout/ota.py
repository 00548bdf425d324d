"""Draws ota and ota_in from the kit's PCells, with the sizes of cells/gen_ota.py."""

import sys

from draw import LANDING, LAYERS, PAD, PITCH, WIRE, Canvas, db, guard_ring, snap, um
import gen_ota
import views

# Metal3 lines, outermost first: shared and a side on the left, b side mirrored on the right
SHARED = ["vss", "vdd", "vbp", "vbn", "vcmfb"]
SIDE_A = ["ra", "outn", "inp", "sa"]
SIDE_B = ["rb", "outp", "inn", "sb"]
PORTS = ["inp", "inn", "outp", "outn", "vbp", "vbn", "vcmfb", "vdd", "vss"]

# tracks beside each row, from the row outward. "a" and "b" hold the inner
# nodes of that side's stacks and None is a track left empty. A pair written
# (p, q), (q, p) is twisted at the axis, so that p and q each lie half on
# either track and the pair is its own mirror image.
TRACKS = {
    "trim": {"below": ["a", "b"], "above": ["a", "vss", "b", ("outn", "outp"), ("outp", "outn")]},
    "fixed": {"below": ["a", "b"], "above": ["a", "vss", "b", ("outn", "outp"), ("outp", "outn")]},
    "rppd": {"below": ["ra2_1", "rb2_1", "mid", ("ra", "rb"), ("rb", "ra")]},
    "rhigh": {"below": ["rb1_1", "ra1_1", ("sa", "sb"), ("sb", "sa"), ("ra", "rb"), ("rb", "ra")]},
    "pair": {"below": [("sa", "sb"), ("sb", "sa")],
             "above": [("outn", "outp"), ("outp", "outn"), "vdd", ("inn", "inp"), ("inp", "inn")]},
    "tail": {"below": ["a", None, ("sa", "sb"), ("sb", "sa"), None, "b"], "above": ["a", "vdd", "b"]},
}


class Drawing(Canvas):
    def __init__(self, name, axis=0.0):
        super().__init__(name)
        left = SHARED + SIDE_A
        self.bus_x = {net: 3.0 + k * PITCH for k, net in enumerate(left)}
        self.bus_x.update({net: 2 * axis - self.bus_x[mirror] for net, mirror in zip(SIDE_B, SIDE_A)})
        self.bus_y = {}
        self.axis = axis

    def mirror(self, x):
        return 2 * self.axis - x

    def to_bus(self, net, x, y):
        """Metal2 from the net's line to its mirror image through x, y, with a Via2 at the line.

        The part past x is drawn only so that both sides see the same wires.
        """
        line = self.bus_x[net]
        self.box("metal2", line - WIRE / 2, y - WIRE / 2, max(x, self.mirror(line)) + WIRE / 2, y + WIRE / 2)
        self.via2(line, y)
        self.bus_y.setdefault(net, []).append(y)

    def tracks(self, terminals, edge, direction, order, name):
        """Metal2 tracks in the given order beside a row, and a Metal1 stub with a Via1 from each terminal.

        terminals are (x, y, net, side). Tracks are stacked away from edge in direction (+1 up,
        -1 down). A named net runs across the whole row, and on to its line if it has one; a net
        on a shared line runs on as far on the other side. The inner nodes of a side run only
        between their own terminals. A pair of tracks written (p, q), (q, p) is twisted: p lies on
        the first track left of the axis and on the second right of it. Returns the outer edge.
        """
        slots = [entry if isinstance(entry, tuple) else (entry, entry) for entry in order]
        for k, (first, second) in enumerate(slots):
            partners = slots[k - 1:k] + slots[k + 1:k + 2]
            if first != second and (second, first) not in partners:
                sys.exit(f"{name}: the track ({first}, {second}) has no twisted partner beside it")
        height = [edge + direction * (1.2 + k * PITCH) for k in range(len(slots))]
        named = {net for slot in slots for net in slot if net not in (None, "a", "b")}
        left = min(x for x, *_ in terminals) - LANDING / 2
        right = max(x for x, *_ in terminals) + LANDING / 2

        # each terminal to the track that holds its net on its half
        found, spans = {}, {}
        for x, y, net, side in terminals:
            half = 0 if x < self.axis else 1
            key = net if net in named else side
            tracks = [k for k, slot in enumerate(slots) if slot[half] == key]
            if len(tracks) != 1:
                sys.exit(f"{name}: no single track for {net}")
            found[(x, net)] = tracks[0]
            spans.setdefault((tracks[0], net), []).append(x)
        unused = named - {net for _, net in spans}
        if unused:
            sys.exit(f"{name}: tracks without a terminal: {sorted(unused)}")

        for k, (first, second) in enumerate(slots):
            y = height[k]
            if first in named and first == second:
                self.named_track(first, y, left, right)
            elif first in named:
                # stubs that reach the crossing would short it
                if any(abs(x - self.axis) < 1.6 and found[(x, net)] >= k for x, _, net, _ in terminals):
                    sys.exit(f"{name}: a terminal reaches past the crossing of {first} and {second}")
                self.named_track(first, y, left, self.axis - 1.0)
                self.named_track(second, y, self.axis + 1.0, right)
                if slots[k + 1:k + 2] == [(second, first)]:
                    self.cross(y, height[k + 1])
            else:
                for (track, net), places in spans.items():
                    if track == k and net not in named:
                        self.box("metal2", min(places) - WIRE / 2, y - WIRE / 2, max(places) + WIRE / 2, y + WIRE / 2)
        for x, y, net, side in terminals:
            track = height[found[(x, net)]]
            self.box("metal1", x - WIRE / 2, y, x + WIRE / 2, track + direction * WIRE / 2)
            self.via1(x, track)
        return edge + direction * (1.2 + (len(slots) - 1) * PITCH + 0.6)

    def named_track(self, net, y, low, high):
        """A track of one net from low to high, carried on to its line where the line lies on that side."""
        line = self.bus_x.get(net)
        if line is not None and (low < self.axis if line < self.axis else high > self.axis):
            ends = (line, self.mirror(line)) if net in SHARED else (line,)
            low, high = min(low, *ends), max(high, *ends)
            self.via2(line, y)
            self.bus_y.setdefault(net, []).append(y)
        self.box("metal2", low - WIRE / 2, y - WIRE / 2, high + WIRE / 2, y + WIRE / 2)

    def cross(self, near, far):
        """Joins the halves of a twisted pair: near left to far right on Metal1, far left to near right on Metal3."""
        west, east = self.axis - 1.0, self.axis + 1.0
        self.via1(west, near)
        self.box("metal1", west, near - WIRE / 2, east + WIRE / 2, near + WIRE / 2)
        self.box("metal1", east - WIRE / 2, near, east + WIRE / 2, far)
        self.via1(east, far)
        self.via2(west, far)
        self.box("metal3", west - WIRE / 2, far, west + WIRE / 2, near)
        self.box("metal3", west - WIRE / 2, near - WIRE / 2, east, near + WIRE / 2)
        self.via2(east, near)

    def lines(self):
        """The bus: one Metal3 line a net over the height where it is used, labelled if a port."""
        for net, places in self.bus_y.items():
            x = self.bus_x[net]
            self.box("metal3", x - WIRE / 2, min(places) - WIRE / 2, x + WIRE / 2, max(places) + WIRE / 2)
            if net in PORTS:
                self.top.shapes(self.layout.layer(*LAYERS["metal3_label"])).insert(
                    db.DText(net, x, max(places)))


def order(units):
    """Side of each place in a row. Mirrored, the row swaps a and b, and the sides share a centroid
    (exactly with an even count, within a seventh of a place with seven)."""
    if units % 2:
        pattern = "abba"
    elif units % 4 == 0:
        pattern = "abbabaab"
    else:
        sys.exit(f"layout/ota.py can't mirror a row of {units} units a side")
    return [pattern[k % len(pattern)] for k in range(2 * units)]


def chain(top, bottom, prefix, units):
    """Nets above and below each unit of a series stack; every second unit is turned over."""
    nodes = [top] + [f"{prefix}_{k}" for k in range(1, units)] + [bottom]
    return [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]) for k in range(units)]


def transistor_row(drawing, x0, y, model, width, length, gate, supply, stacks, well=False):
    """One row of turned units, a and b interleaved, between dummies with their gates on the supply.

    stacks holds the a and b chains as lists of (net above, net below). The b chain runs from
    the right, so each b unit is the mirror of the a unit of its place in the chain. Returns the
    terminals above and below and the row's bounds.
    """
    pcell = "pmosHV" if model == "pmos" else "nmosHV"
    params = {"w": width, "l": length, "ng": 1}
    sides = {"a": iter(stacks["a"]), "b": iter(reversed(stacks["b"]))}
    sequence = order(len(stacks["a"]))
    units = [next(sides[side]) for side in sequence]
    pitch = um(width) + 0.6
    gap = 1.8
    places = [x0] + [x0 + um(width) + gap + k * pitch for k in range(len(units))]
    places.append(places[-1] + um(width) + gap)
    above, below, active = [], [], db.DBox()
    for k, x in enumerate(places):
        shapes = drawing.pcell(pcell, params, x, y, turned=True)
        low, high = sorted(shapes["metal1"], key=lambda box: box.bottom)
        for box in shapes["activ"]:
            active += box
        if 0 < k < len(places) - 1:
            net_above, net_below = units[k - 1]
            side = sequence[k - 1]
            above.append((x + um(width) / 2, high.bottom, net_above, side))
            below.append((x + um(width) / 2, low.top, net_below, side))
    gate_low, gate_high = low.top + 0.4, high.bottom - 0.4
    middle = (gate_low + gate_high) / 2

    # dummies: gate contacted outside and tied to both strips
    for x, outside in ((places[0], places[0] - 0.9), (places[-1], places[-1] + um(width) + 0.9)):
        drawing.box("poly", outside, middle - PAD / 2, x + um(width) / 2, middle + PAD / 2)
        drawing.gate_contact(outside, middle)
        drawing.box("metal1", outside - WIRE / 2, low.bottom, outside + WIRE / 2, high.top)
        for strip in (low, high):
            drawing.box("metal1", outside - WIRE / 2, strip.bottom, x + um(width) / 2, strip.top)
        above.append((x + um(width) / 2, high.bottom, supply, None))

    # units: poly across, contacted in the gap after the first dummy
    contact_x = places[0] + um(width) + gap / 2
    drawing.box("poly", contact_x - PAD / 2, gate_low, places[-2] + um(width) + 0.18, gate_high)
    drawing.gate_contact(contact_x, middle)
    drawing.via1(contact_x, middle)
    drawing.to_bus(gate, contact_x, middle)

    left, right = places[0] - 0.9 - PAD / 2 - 0.8, active.right + 0.9 + PAD / 2 + 0.8
    top = active.top + 0.62
    if well:
        # taps above every second gap, and one at each end, for LU.a
        tap_y = active.top + 1.0
        for k in range(1, len(units) - 1, 2):
            tap_x = places[k + 1] + um(width) + 0.1
            drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, tap_y)
            above.append((tap_x + 0.5, tap_y + 0.5, supply, None))
        top = tap_y + 1.0 + 1.3
        for tap_x in (left - 1.4, right + 0.4):
            drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, middle - 0.5)
            above.append((tap_x + 0.5, middle, supply, None))
        left, right = left - 1.4 - 1.3, right + 0.4 + 1.0 + 1.3
        drawing.box("nwell", left, active.bottom - 0.62, right, top)
    bounds = (left, active.bottom - 0.62, right, top)
    drawing.box("thick_oxide", *bounds)
    return above, below, bounds


def pair_row(drawing, x0, y):
    """Six wells in a row, dummy a b b a dummy, the right three the left three mirrored.

    Each half of M1a sits in a well on sb, each half of M1b in one on sa, and the dummies are
    wholly on vdd. The gate is contacted on the outer side of each device, the well on the inner.
    """
    width, length = gen_ota.PAIR_W, gen_ota.PAIR_L
    device = um(width)
    nets = {"a": ("outn", "sa", "inp", "sb"), "b": ("outp", "sb", "inn", "sa"), None: ("vdd",) * 4}
    above, below, bounds = [], [], []
    well_right = x0 - 2.5
    for k, side in enumerate([None, "a", "b", "b", "a", None]):
        drain, source, gate, well = nets[side]
        flip = k >= 3
        x = well_right + 2.5 + (3.3 if flip else 2.1)
        shapes = drawing.pcell("pmosHV", {"w": width, "l": length, "ng": 1}, x, y, turned=True)
        low, high = sorted(shapes["metal1"], key=lambda box: box.bottom)
        middle = (low.top + high.bottom) / 2
        centre = (low.left + low.right) / 2
        gate_x = x + device + 1.2 if flip else x - 1.2
        tap_x = x - 2.0 if flip else x + device + 1.0

        drawing.box("poly", gate_x, middle - PAD / 2, x + device / 2, middle + PAD / 2)
        drawing.gate_contact(gate_x, middle)
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, middle - 0.5)
        if side:
            above.append((centre, high.bottom, drain, side))
            above.append((gate_x, middle, gate, side))
            below.append((centre, low.top, source, side))
            below.append((tap_x + 0.5, middle, well, side))
        else:
            # dummy: gate tied to both strips, and the strips and the tap to vdd above
            drawing.box("metal1", gate_x - WIRE / 2, low.bottom, gate_x + WIRE / 2, high.top)
            for strip in (low, high):
                drawing.box("metal1", gate_x, strip.bottom, centre, strip.top)
            above.append((gate_x, high.bottom, "vdd", None))
            above.append((tap_x + 0.5, middle, "vdd", None))

        left = tap_x - 1.3 if flip else x - 2.1
        right = x + device + 2.1 if flip else tap_x + 1.0 + 1.3
        box = (left, y - 0.62, right, high.top + 0.07 + 0.62)
        drawing.box("nwell", *box)
        drawing.box("thick_oxide", *box)
        bounds.append(box)
        well_right = right
    return above, below, (bounds[0][0], bounds[0][1], bounds[-1][2], bounds[0][3])


def resistor_row(drawing, x0, y, model, length, bends, sides):
    """Serpentine units side by side, both ends of each at the bottom. sides: (first net, second net) a unit."""
    below = []
    x = x0
    body = db.DBox()
    for first, second in sides:
        shapes = drawing.pcell(model, {"w": gen_ota.RES_W, "l": length, "b": str(bends)}, x, y)
        pins = sorted(shapes["metal1"], key=lambda box: box.left)
        below.append(((pins[0].left + pins[0].right) / 2, pins[0].top, first, None))
        below.append(((pins[-1].left + pins[-1].right) / 2, pins[-1].top, second, None))
        body += shapes["bounds"]
        x = shapes["bounds"].right + 1.2
    return [], below, (body.left, body.bottom, body.right, body.top)


def rows(name):
    """Each row as (kind, function, arguments after x0 and y), bottom to top."""
    size = gen_ota.SIZES[name]
    out = []
    for kind, gate, width in (("trim", "vcmfb", size["load_trim_w"]), ("fixed", "vbn", size["load_fixed_w"])):
        stacks = {side: chain(net, "vss", f"m2{side}{kind[0]}", gen_ota.LOAD_UNITS)
                  for side, net in (("a", "outn"), ("b", "outp"))}
        out.append((kind, transistor_row, ("nmos", width, gen_ota.LOAD_L, gate, "vss", stacks)))

    if gen_ota.RES_UNITS != 2:
        sys.exit("layout/ota.py interleaves exactly two resistor units a side")
    # rppd b a a b, rhigh a b b a, each unit (first end, second end) from the left
    rppd = [("rb", "rb2_1"), ("ra", "ra2_1"), ("ra2_1", "mid"), ("rb2_1", "mid")]
    rhigh = [("sa", "ra1_1"), ("sb", "rb1_1"), ("rb1_1", "rb"), ("ra1_1", "ra")]
    out.append(("rppd", resistor_row, ("rppd", size["rppd_l"], gen_ota.RPPD_B, rppd)))
    out.append(("rhigh", resistor_row, ("rhigh", size["rhigh_l"], gen_ota.RHIGH_B, rhigh)))

    out.append(("pair", pair_row, ()))
    tail = {side: chain("vdd", source, f"m3{side}", gen_ota.TAIL_UNITS) for side, source in (("a", "sa"), ("b", "sb"))}
    out.append(("tail", transistor_row, ("pmos", size["tail_w"], gen_ota.TAIL_L, "vbp", "vdd", tail, True)))
    return out


def draw(name):
    # every row centred on one axis, so that the b side mirrors the a side
    widths = []
    for kind, function, arguments in rows(name):
        *_, (left, _, right, _) = function(Drawing(name), 0.0, 0.0, *arguments)
        widths.append((left, right))
    span = max(right - left for left, right in widths)
    axis = snap(3.0 + (len(SHARED) + len(SIDE_A)) * PITCH + 1.0 + span / 2)
    drawing = Drawing(name, axis)

    taps = []

    def tie(y):
        taps.append(y)
        return y + 0.6 + 1.0

    y = tie(0.0)
    for (kind, function, arguments), (left, right) in zip(rows(name), widths):
        table = TRACKS[kind]
        reserve = 1.2 + (len(table["below"]) - 1) * PITCH + 0.6
        margin = 0.7 if function is resistor_row else 0.62
        x0 = snap(axis - (left + right) / 2)
        above, below, box = function(drawing, x0, y + reserve + margin, *arguments)
        drawing.tracks(below, box[1], -1, table["below"], f"{name} {kind} below")
        top = drawing.tracks(above, box[3], +1, table["above"], f"{name} {kind} above") if above else box[3]
        y = tie(top + 0.6)

    # guard ring
    guard_ring(drawing, taps, 2 * axis)
    drawing.lines()
    return drawing


def main():
    failed = [views.write(draw(name), name, 800, 800) for name in gen_ota.SIZES]
    return 1 if any(failed) else 0


if __name__ == "__main__":
    sys.exit(main())
