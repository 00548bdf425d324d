"""Draws cmfb from the kit's PCells with the sizes and units of cells/cmfb.spice.

Bottom to top: a ptap strip; the nmos diode stacks and power-down switches;
the low channel; the pmos tail and error pair between the two bypass cmims;
the high channel; one row of rhigh serpentines; a ptap strip.

The sense resistors' units alternate across the serpentine row, xrsp from outp
at the left end and xrsn from outn at the right end, with xrda xrdb xrdb xrda
in the middle, so the row is its own mirror image with plus and minus
exchanged. The cmims, the switches of outp and outn and the Metal3 lines of
outp and outn mirror each other at the two edges, and the error pair and the
two diode stacks mirror about the middle. Every net has a written place in its
channel (LOW and HIGH below): Metal1 stubs from the terminals and one Metal2
track a net; the hops of xrsp and xrsn run on neighbouring tracks.
"""

import re
import sys

from draw import LANDING, PAD, PITCH, WIRE, Canvas, db, read_netlist, snap, um
import views

NAME = "cmfb"
PORTS = ["outp", "outn", "vcm", "vcmfb", "vbp", "enb", "vdd", "vss"]

# tracks of the two channels, counted up from the row below; inner nets of a
# chain (rsp_3) take the place of their prefix; outp and outn share a place
# at the two ends
LOW = {"enb": 0, "outp": 1, "outn": 1, "vcmfb": 2, "dump": 3, "vcm": 4, "vbp": 5, "vdd": 6}
HIGH = {"sense": 0, "sb": 1, "sa": 2, "tail": 3, "rdb": 4, "rda": 5, "rsn": 6, "outn": 6, "rsp": 7, "outp": 7}
# ports led to the left edge of the low channel, in the order of their labels
LEFT_PORTS = ("enb", "vcmfb", "vcm", "vbp", "vdd")

RAIL = 0.6           # height of a ptap strip
ROW_N = 2.6          # bottom of the nmos actives, clear of the ptap strip
GAP = 1.8            # from a dummy to the first unit of a stack, room for the gate contact
UNIT_GAP = 0.6       # between units of a stack
RES_GAP = 1.2        # between serpentines
EDGE_LINE = 1.8      # from the serpentines to the outp and outn lines
WELL_GAP = 2.5       # between the wells of the error pair
CAP_STACK = 2.0      # from a cmim's Metal5 to the via stack of its top plate
SPACE = {"metal1": 0.22, "metal2": 0.25, "metal3": 0.25}
# the cmims' layers, beyond draw.py's table
PLATES = {"metal5": (67, 0), "topmetal1": (126, 0)}


class Drawing(Canvas):
    """A canvas that records each wire with its net, so that two nets never touch."""

    def __init__(self, name):
        super().__init__(name)
        self.wires = []

    def wire(self, layer, net, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.wires.append((layer, db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                          snap(max(x1, x2)), snap(max(y1, y2))), net))

    def plate(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layout.layer(*PLATES[layer])).insert(box)

    def landing(self, layers, net, x, y):
        for layer in layers:
            self.wires.append((layer, db.DBox(snap(x) - LANDING / 2, snap(y) - LANDING / 2,
                                              snap(x) + LANDING / 2, snap(y) + LANDING / 2), net))

    def via(self, net, x, y):
        self.via1(x, y)
        self.landing(("metal1", "metal2"), net, x, y)

    def via_up(self, net, x, y):
        self.via2(x, y)
        self.landing(("metal2", "metal3"), net, x, y)

    def contact(self, net, x, y):
        self.gate_contact(x, y)
        self.wires.append(("metal1", db.DBox(snap(x) - PAD / 2, snap(y) - PAD / 2,
                                             snap(x) + PAD / 2, snap(y) + PAD / 2), net))

    def pin(self, net, box):
        self.wires.append(("metal1", box, net))

    def channel(self, tracks, terminals, lines=None, reach=None):
        """One Metal2 track a net at its written place, and a Metal1 stub up or down from each
        terminal (x, y, net) to it. lines: the x of a net's Metal3 line, which its track reaches;
        reach: an x that a net's track is led to besides its terminals."""
        lines, reach = lines or {}, reach or {}
        nets = {}
        for x, y, net in terminals:
            nets.setdefault(net, []).append((snap(x), snap(y)))
        for net, points in nets.items():
            key = net if net in tracks else net.split("_")[0]
            if key not in tracks:
                sys.exit(f"{NAME}: net {net} has no place in its channel")
            height = tracks[key]
            xs = [x for x, _ in points] + [place[net] for place in (lines, reach) if net in place]
            self.wire("metal2", net, min(xs) - WIRE / 2, height - WIRE / 2, max(xs) + WIRE / 2, height + WIRE / 2)
            for x, y in points:
                self.wire("metal1", net, x - WIRE / 2, y, x + WIRE / 2, height)
                self.via(net, x, height)
            if net in lines:
                self.via_up(net, lines[net], height)

    def check(self):
        """Exits if wires of two nets on one layer come closer than its spacing."""
        for k, (layer, box, net) in enumerate(self.wires):
            grown = box.enlarged(SPACE[layer] - 0.001, SPACE[layer] - 0.001)
            for other_layer, other, other_net in self.wires[k + 1:]:
                if other_layer == layer and other_net != net and grown.overlaps(other):
                    sys.exit(f"{NAME}: {net} and {other_net} touch on {layer} at {box} and {other}")


# the schematic

def numbered(devices, prefix):
    """Devices named prefix and a number, in the order of their numbers."""
    found = sorted((int(match[1]), name) for name in devices
                   if (match := re.fullmatch(re.escape(prefix) + r"(\d+)", name)))
    return [name for _, name in found]


def chain(devices, names, start, end, terminals):
    """The nets along a series chain from start to end, checked; terminals picks a device's two ends."""
    nodes = [start]
    for name in names:
        first, second = terminals(devices[name].nets)
        if first != nodes[-1]:
            sys.exit(f"{NAME}: {name} does not continue the chain from {start} ({first} after {nodes[-1]})")
        nodes.append(second)
    if nodes[-1] != end or len(names) < 1:
        sys.exit(f"{NAME}: the chain of {' '.join(names)} does not end at {end}")
    return nodes


def same(devices, names, what):
    sizes = {(devices[name].model, tuple(sorted(devices[name].params.items()))) for name in names}
    if len(sizes) != 1:
        sys.exit(f"{NAME}: the units of {what} differ in model or size")
    return {key: str(value) for key, value in devices[names[0]].params.items()}


def schematic():
    """Sizes and chains of every group of cells/cmfb.spice, checked against the drawing's plan."""
    ports, devices = read_netlist(NAME)
    if ports != PORTS:
        sys.exit(f"{NAME}: ports {' '.join(ports)}, the drawing has {' '.join(PORTS)}")
    used = set()

    def group(prefix, model, start, end, gate=None, what=""):
        names = numbered(devices, prefix)
        if not names:
            sys.exit(f"{NAME}: no {prefix} units")
        used.update(names)
        for name in names:
            if devices[name].model != model:
                sys.exit(f"{NAME}: {name} is a {devices[name].model}, the drawing has a {model}")
        if model == "rhigh":
            nodes = chain(devices, names, start, end, lambda nets: nets[:2])
            if int(devices[names[0]].params.get("b", 0)) % 2 != 1:
                sys.exit(f"{NAME}: {prefix} units need an odd b, so both ends lie at the bottom")
        else:
            nodes = chain(devices, names, start, end, lambda nets: (nets[0], nets[2]))
            bulk = "vdd" if model == "sg13_hv_pmos" else "vss"
            for name in names:
                if devices[name].nets[1] != gate or devices[name].nets[3] != bulk:
                    sys.exit(f"{NAME}: {name} needs its gate on {gate} and its bulk on {bulk}")
        return {"names": names, "nodes": nodes, "params": same(devices, names, what or prefix)}

    def single(name, nets, model):
        if name not in devices or devices[name].nets != nets or devices[name].model != model:
            sys.exit(f"{NAME}: the drawing needs {name} {' '.join(nets)} {model}")
        used.add(name)
        return {key: str(value) for key, value in devices[name].params.items()}

    parts = {
        "rsp": group("xrsp", "rhigh", "outp", "sense"),
        "rsn": group("xrsn", "rhigh", "outn", "sense"),
        "rda": group("xrda", "rhigh", "tail", "sa"),
        "rdb": group("xrdb", "rhigh", "tail", "sb"),
        "tail": group("xmt", "sg13_hv_pmos", "vdd", "tail", gate="vbp"),
        "md": group("xmd", "sg13_hv_nmos", "vcmfb", "vss", gate="vcmfb"),
        "mm": group("xmm", "sg13_hv_nmos", "dump", "vss", gate="dump"),
        "csp": single("xcsp", ("sense", "outp"), "cap_cmim"),
        "csn": single("xcsn", ("sense", "outn"), "cap_cmim"),
    }
    for side, nets in (("a", ("dump", "sense", "sa", "sa")), ("b", ("vcmfb", "vcm", "sb", "sb"))):
        names = numbered(devices, f"xmp{side}")
        if len(names) != 2 or any(devices[name].nets != nets for name in names):
            sys.exit(f"{NAME}: the error pair needs two halves xmp{side}1 and xmp{side}2 on {' '.join(nets)}")
        used.update(names)
        parts[f"mp{side}"] = same(devices, names, f"xmp{side}")
    if parts["mpa"] != parts["mpb"]:
        sys.exit(f"{NAME}: the halves of xmpa and xmpb differ")
    for name, net in (("xmsp", "outp"), ("xmsf", "vcmfb"), ("xmsn", "outn")):
        parts[name] = single(name, (net, "enb", "vss", "vss"), "sg13_hv_nmos")
    if len(parts["rsp"]["names"]) != len(parts["rsn"]["names"]) or parts["rsp"]["params"] != parts["rsn"]["params"]:
        sys.exit(f"{NAME}: xrsp and xrsn must have equal units to interleave")
    if len(parts["rda"]["names"]) != 2 or parts["rda"]["params"] != parts["rdb"]["params"] \
            or len(parts["rdb"]["names"]) != 2:
        sys.exit(f"{NAME}: xrda and xrdb must be two equal units each for their a b b a block")
    if parts["md"]["params"] != parts["mm"]["params"] or len(parts["md"]["names"]) != len(parts["mm"]["names"]):
        sys.exit(f"{NAME}: the matching diode must equal the load-gate diode")
    if set(devices) - used:
        sys.exit(f"{NAME}: the drawing has no place for {' '.join(sorted(set(devices) - used))}")
    return parts


# rows

def dummy_tie(drawing, net, x, width, low, high, middle, outside):
    """A dummy's gate, drain and source on one Metal1 line beside it, at outside."""
    drawing.box("poly", outside, middle - PAD / 2, x + width / 2, middle + PAD / 2)
    drawing.contact(net, outside, middle)
    drawing.wire("metal1", net, outside - WIRE / 2, low.bottom, outside + WIRE / 2, high.top)
    for strip in (low, high):
        drawing.wire("metal1", net, outside, strip.bottom, x + width / 2, strip.top)


def stack_margin(taps):
    """From a stack row's bound to its left dummy: the dummy tie and its pad, and with taps the ntap in its well."""
    return 0.9 + (1.7 + 1.3 if taps else PAD / 2 + 0.8)


def stack_span(params, units, taps=False):
    width = um(params["w"])
    return 2 * stack_margin(taps) + (units + 2) * width + 2 * GAP + (units - 1) * UNIT_GAP


def stack_row(drawing, left, y, pcell, params, nodes, gate, supply, taps=False):
    """One series stack of turned units between two dummies on supply.

    nodes are the stack's nets from the top of the left unit along the chain;
    every second unit is turned over, and neighbours share their common end on
    a Metal1 bar. Returns the terminals (x, y, net) above and below, the x of
    the dummy ties and the row's bounds.
    """
    width = um(params["w"])
    units = len(nodes) - 1
    x0 = snap(left + stack_margin(taps))
    places = [x0] + [x0 + width + GAP + k * (width + UNIT_GAP) for k in range(units)]
    places.append(places[-1] + width + GAP)
    strips, active = [], db.DBox()
    for x in places:
        shapes = drawing.pcell(pcell, params, x, y, turned=True)
        strips.append(sorted(shapes["metal1"], key=lambda box: box.bottom))
        for box in shapes["activ"]:
            active += box
    low, high = strips[0]
    middle = (low.top + high.bottom) / 2
    sides = [(nodes[k], nodes[k + 1]) if k % 2 == 0 else (nodes[k + 1], nodes[k]) for k in range(units)]
    for k, (above, below) in enumerate(sides):
        drawing.pin(above, strips[k + 1][1])
        drawing.pin(below, strips[k + 1][0])

    # neighbours joined at their shared end
    for k in range(units - 1):
        level = 0 if k % 2 == 0 else 1
        left, right = strips[k + 1][level], strips[k + 2][level]
        drawing.wire("metal1", nodes[k + 1], left.left, left.bottom, right.right, right.top)

    # dummies, and the stack's far end onto the right dummy where it is the supply
    outsides = (places[0] - 0.9, places[-1] + width + 0.9)
    for x, outside, (d_low, d_high) in zip((places[0], places[-1]), outsides, (strips[0], strips[-1])):
        dummy_tie(drawing, supply, x, width, d_low, d_high, middle, outside)
    above, below = [(places[1] + width / 2, strips[1][1].bottom, nodes[0])], []
    level = 0 if (units - 1) % 2 == 0 else 1
    end = strips[units][level]
    if nodes[-1] == supply:
        drawing.wire("metal1", supply, end.left, end.bottom, places[-1] + width / 2, end.top)
    elif level == 1:
        above.append((places[units] + width / 2, end.bottom, nodes[-1]))
    else:
        below.append((places[units] + width / 2, end.top, nodes[-1]))

    # one poly gate across the units, contacted after the left dummy
    contact_x = places[0] + width + GAP / 2
    drawing.box("poly", contact_x - PAD / 2, low.top + 0.4, places[-2] + width + 0.18, high.bottom - 0.4)
    drawing.contact(gate, contact_x, middle)
    gate_terminal = (contact_x, middle, gate)

    bounds = [x0 - stack_margin(taps), active.bottom - 0.62, places[-1] + width + stack_margin(taps), active.top + 0.62]
    if taps:
        # an ntap beside each dummy tie, inside one well over the row
        for outside, tap_x in ((outsides[0], outsides[0] - 1.7), (outsides[1], outsides[1] + 0.7)):
            drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, middle - 0.5)
            drawing.wire("metal1", supply, tap_x + 0.5, middle - WIRE / 2, outside, middle + WIRE / 2)
        drawing.box("nwell", *bounds)
    drawing.box("thick_oxide", *bounds)
    return above, below, gate_terminal, outsides, (low, high, middle), bounds


def switch(drawing, x, y, params, drain):
    """A turned power-down switch: source down to the ptap strip, drain and gate terminals above."""
    shapes = drawing.pcell("nmosHV", params, x, y, turned=True)
    low, high = sorted(shapes["metal1"], key=lambda box: box.bottom)
    width = um(params["w"])
    middle = (low.top + high.bottom) / 2
    drawing.pin("vss", low)
    drawing.pin(drain, high)
    drawing.wire("metal1", "vss", x + width / 2 - WIRE / 2, 0.15, x + width / 2 + WIRE / 2, low.top)
    drawing.box("poly", x - 1.2, middle - PAD / 2, x, middle + PAD / 2)
    drawing.contact("enb", x - 1.2, middle)
    bounds = shapes["bounds"]
    drawing.box("thick_oxide", x - 1.2 - PAD / 2 - 0.62, bounds.bottom, bounds.right, bounds.top)
    return [(x + width / 2, high.bottom, drain), (x - 1.2, middle, "enb")]


def pair_places(left, width):
    """x of the taps, dummies and halves of the error pair, and its three wells, from its left bound."""
    at = {"tap_l": left + 1.3}
    at["dummy_l"] = at["tap_l"] + 1.0 + 1.6
    at["a1"] = at["dummy_l"] + width + 2.4
    at["well_l"] = (at["tap_l"] - 1.3, at["a1"] + width + 0.62)
    at["b1"] = at["well_l"][1] + WELL_GAP + 2.1
    at["tap_m"] = at["b1"] + width + 1.0
    at["b2"] = at["tap_m"] + 2.0
    at["well_m"] = (at["b1"] - 2.1, at["b2"] + width + 2.1)
    at["a2"] = at["well_m"][1] + WELL_GAP + 0.62
    at["dummy_r"] = at["a2"] + width + 2.4
    at["tap_r"] = at["dummy_r"] + width + 1.6
    at["well_r"] = (at["a2"] - 0.62, at["tap_r"] + 1.0 + 1.3)
    return {key: tuple(map(snap, value)) if isinstance(value, tuple) else snap(value) for key, value in at.items()}


def pair_row(drawing, left, y, params):
    """The error pair as a1 b1 b2 a2 between two dummies, in three wells: a dummy and a1 on sa,
    b1 and b2 on sb, a2 and a dummy on sa, each well with its tap. The row is its own mirror
    image. Returns the terminals above and below and its bounds."""
    width = um(params["w"])
    at = pair_places(left, width)
    tap_l, dummy_l, a1, well_l = at["tap_l"], at["dummy_l"], at["a1"], at["well_l"]
    b1, tap_m, b2, well_m = at["b1"], at["tap_m"], at["b2"], at["well_m"]
    a2, dummy_r, tap_r, well_r = at["a2"], at["dummy_r"], at["tap_r"], at["well_r"]

    strips, active = {}, db.DBox()
    for key, x in (("dl", dummy_l), ("a1", a1), ("b1", b1), ("b2", b2), ("a2", a2), ("dr", dummy_r)):
        shapes = drawing.pcell("pmosHV", params, x, y, turned=True)
        strips[key] = sorted(shapes["metal1"], key=lambda box: box.bottom)
        for box in shapes["activ"]:
            active += box
    low, high = strips["a1"]
    middle = (low.top + high.bottom) / 2
    above, below = [], []

    # units: drain below, source above, gate contacted on the outer side of the pair's halves
    for key, x, source, drain, gate, pad in (("a1", a1, "sa", "dump", "sense", a1 - 1.2),
                                             ("b1", b1, "sb", "vcmfb", "vcm", b1 - 1.2),
                                             ("b2", b2, "sb", "vcmfb", "vcm", b2 + width + 1.2),
                                             ("a2", a2, "sa", "dump", "sense", a2 + width + 1.2)):
        u_low, u_high = strips[key]
        drawing.pin(drain, u_low)
        drawing.pin(source, u_high)
        below.append((x + width / 2, u_low.top, drain))
        above.append((x + width / 2, u_high.bottom, source))
        drawing.box("poly", pad, middle - PAD / 2, x if pad < x else x + width, middle + PAD / 2)
        drawing.contact(gate, pad, middle)
        (above if gate == "sense" else below).append((pad, middle, gate))

    # dummies on sa, each tied beside its outer edge with the well's tap beyond
    for key, x, outside, tap_x in (("dl", dummy_l, dummy_l - 0.9, tap_l), ("dr", dummy_r, dummy_r + width + 0.9, tap_r)):
        dummy_tie(drawing, "sa", x, width, *strips[key], middle, outside)
        drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, middle - 0.5)
        drawing.wire("metal1", "sa", tap_x + 0.5, middle - WIRE / 2, outside, middle + WIRE / 2)
        above.append((outside, strips[key][1].bottom, "sa"))

    # the middle well's tap, between b1 and b2
    drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_m, middle - 0.5)
    above.append((tap_m + 0.5, middle, "sb"))

    bottom, top = active.bottom - 0.62, active.top + 0.62
    for left, right in (well_l, well_m, well_r):
        drawing.box("nwell", left, bottom, right, top)
        drawing.box("thick_oxide", left, bottom, right, top)
    return above, below, (well_l[0], bottom, well_r[1], top)


def stack(drawing, bottom, top, x, y):
    """The kit's via stack from bottom to top, centred on x, y."""
    cell = drawing.layout.create_cell("via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top,
                                                                "vn_columns": 2, "vn_rows": 2})
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, snap(x), snap(y))))


def resistor_row(drawing, x0, y, units):
    """Serpentines side by side, both ends at the bottom; units are (PCell parameters, left net,
    right net). Returns the terminals below and the row's bounds."""
    below, body, x = [], db.DBox(), x0
    for params, first, second in units:
        shapes = drawing.pcell("rhigh", params, x, y)
        pins = sorted(shapes["metal1"], key=lambda box: box.left)
        for pin, net in ((pins[0], first), (pins[-1], second)):
            drawing.pin(net, pin)
            below.append(((pin.left + pin.right) / 2, pin.top, net))
        body += shapes["bounds"]
        x = shapes["bounds"].right + RES_GAP + (x - shapes["bounds"].left)
    return below, body


def resistor_order(parts):
    """Left to right: the sense resistors a unit each in turn, xrsp from outp on the left and
    xrsn from outn on the right, with xrda xrdb xrdb xrda in the middle. Each unit is
    (parameters, left net, right net): xrsp units run left to right, xrsn units right to left."""
    rsp, rsn = parts["rsp"], parts["rsn"]
    count = len(rsp["names"])
    slots = []
    for k in range(2 * count):
        if k % 2 == 0:
            j = k // 2
            slots.append((rsp["params"], rsp["nodes"][j], rsp["nodes"][j + 1]))
        else:
            j = count - 1 - k // 2
            slots.append((rsn["params"], rsn["nodes"][j + 1], rsn["nodes"][j]))
    rda, rdb = parts["rda"], parts["rdb"]
    middle = [(rda["params"], rda["nodes"][0], rda["nodes"][1]), (rdb["params"], rdb["nodes"][0], rdb["nodes"][1]),
              (rdb["params"], rdb["nodes"][1], rdb["nodes"][2]), (rda["params"], rda["nodes"][1], rda["nodes"][2])]
    return slots[:count] + middle + slots[count:]


def draw():
    parts = schematic()
    drawing = Drawing(NAME)

    # heights
    n_height = max(um(parts[key]["params"]["l"]) for key in ("md", "mm")) + 0.68
    n_top = ROW_N + n_height
    low = {net: snap(n_top + 0.62 + 1.0 + k * PITCH) for net, k in LOW.items()}
    row_t = snap(max(low.values()) + 1.5)
    t_height = max(um(parts["tail"]["params"]["l"]), um(parts["mpa"]["l"])) + 0.68
    high_base = row_t + t_height + 0.62 + 1.0
    cap_w = um(parts["csp"]["w"]) + 1.2
    cap_y = snap(n_top + 0.5)
    high = {net: snap(high_base + k * PITCH) for net, k in HIGH.items()}
    row_r = snap(max(max(high.values()) + 1.2, cap_y + cap_w + 0.5))
    if not cap_y + 0.9 + 1.0 < high["sense"] < cap_y + cap_w - 0.9 - 1.0:
        sys.exit(f"{NAME}: the sense track misses the top plates of the cmims")

    # the resistor row fixes the width and the middle
    x_line_p = 2.0
    below_r, body = resistor_row(drawing, x_line_p + EDGE_LINE + 0.2, row_r, resistor_order(parts))
    axis = (body.left + body.right) / 2
    x_line_n = snap(body.right + EDGE_LINE)
    right = snap(x_line_n + 2.0)

    # the error pair on the axis, the tail row between it and the left cmim
    span = pair_places(0.0, um(parts["mpa"]["w"]))["well_r"][1]
    above_p, below_p, pair_box = pair_row(drawing, snap(axis - span / 2), row_t, parts["mpa"])
    if abs((pair_box[0] + pair_box[2]) / 2 - axis) > 0.01:
        sys.exit(f"{NAME}: the pair row is off the axis by {(pair_box[0] + pair_box[2]) / 2 - axis:.3f} um")

    tail_nodes = list(reversed(parts["tail"]["nodes"]))
    tail_left = snap(pair_box[0] - 4.0 - stack_span(parts["tail"]["params"], len(tail_nodes) - 1, taps=True))
    above_t, below_t, gate_t, ties_t, (t_low, _, _), tail_box = stack_row(
        drawing, tail_left, row_t, "pmosHV", parts["tail"]["params"], tail_nodes, "vbp", "vdd", taps=True)
    below_t += [gate_t] + [(x, t_low.bottom, "vdd") for x in ties_t]

    # cmims under the two ends of the resistor row; bottom plates to the edge lines,
    # top plates on TopMetal1 to a via stack on the sense track
    cap_left = snap(body.left)
    cap_right = snap(body.right - cap_w)
    if tail_box[0] < cap_left + cap_w + CAP_STACK + 1.5:
        sys.exit(f"{NAME}: the tail row reaches the left cmim")
    cap_middle = cap_y + cap_w / 2
    for x, line, stack_x in ((cap_left, x_line_p, cap_left + cap_w + CAP_STACK),
                             (cap_right, x_line_n, cap_right - CAP_STACK)):
        drawing.pcell("cmim", {"w": parts["csp"]["w"], "l": parts["csp"]["l"]}, x, cap_y)
        stack(drawing, "Metal3", "Metal5", line, cap_middle)
        drawing.plate("metal5", line, cap_middle - 1.0, x + 1.0 if x < axis else x + cap_w - 1.0, cap_middle + 1.0)
        stack(drawing, "Metal2", "TopMetal1", stack_x, high["sense"])
        drawing.wires.append(("metal2", db.DBox(snap(stack_x) - 0.35, high["sense"] - 0.305,
                                                snap(stack_x) + 0.35, high["sense"] + 0.305), "sense"))
        plate = x + 0.9 + 1.0 if x > axis else x + cap_w - 0.9 - 1.0
        drawing.plate("topmetal1", plate, high["sense"] - 0.82, stack_x, high["sense"] + 0.82)

    # nmos: the switches at the ends and beside the load-gate diode, the two diode stacks
    # mirrored about the axis outside the pair
    switch_p = snap(x_line_p + 3.0)
    switch_n = snap(x_line_n - 3.0 - um(parts["xmsn"]["w"]))
    above_n = switch(drawing, switch_p, ROW_N, parts["xmsp"], "outp")
    above_n += switch(drawing, switch_n, ROW_N, parts["xmsn"], "outn")
    d_span = stack_span(parts["md"]["params"], len(parts["md"]["names"]))
    for key, x in (("mm", snap(pair_box[0] - 2.0 - d_span)), ("md", snap(pair_box[2] + 2.0))):
        nodes = parts[key]["nodes"]
        above, below, gate, ties, (d_low, _, _), box = stack_row(
            drawing, x, ROW_N, "nmosHV", parts[key]["params"], nodes, nodes[0], "vss")
        for tie in ties:
            drawing.wire("metal1", "vss", tie - WIRE / 2, 0.15, tie + WIRE / 2, d_low.bottom)
        if below:
            sys.exit(f"{NAME}: the {key} stack ends below its row, where no track reaches it")
        above_n += above + [gate]
        if key == "md":
            above_n += switch(drawing, snap(box[2] + 2.0), ROW_N, parts["xmsf"], "vcmfb")

    # channels
    ports = {net: x_line_p + 1.2 for net in LEFT_PORTS}
    drawing.channel(low, above_n + below_p + below_t, lines={"outp": x_line_p, "outn": x_line_n}, reach=ports)
    drawing.channel(high, below_r + above_p + above_t, lines={"outp": x_line_p, "outn": x_line_n})
    for net, x in (("outp", x_line_p), ("outn", x_line_n)):
        top = high[net]
        drawing.wire("metal3", net, x - WIRE / 2, low[net], x + WIRE / 2, top)
        drawing.label("metal3_label", net, x, (low[net] + top) / 2)
    for net in LEFT_PORTS:
        drawing.label("metal2_label", net, ports[net], low[net])
    drawing.check()

    # ptap strips below and above, and up both sides
    top_tap = snap(body.top + 1.0)
    for y in (0.0, top_tap):
        drawing.pcell("ptap1", {"w": f"{right:.3f}u", "l": f"{RAIL}u"}, 0.0, y)
        drawing.box("metal1", 0.0, y + 0.15, right, y + 0.45)
    for x in (0.0, right - RAIL):
        drawing.pcell("ptap1", {"w": f"{RAIL}u", "l": f"{top_tap - RAIL - 0.9:.3f}u"}, x, RAIL + 0.45)
        drawing.box("metal1", x + 0.15, 0.15, x + 0.45, top_tap + 0.45)
    drawing.label("metal1_label", "vss", right / 2, 0.3)
    return drawing


def main():
    return 1 if views.write(draw(), NAME, 1600) else 0


if __name__ == "__main__":
    sys.exit(main())
