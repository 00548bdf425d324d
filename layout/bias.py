"""Draws bias from the kit's PCells, with the devices and sizes of cells/bias.spice."""

import re
import sys

from draw import PAD, PITCH, ROOT, WIRE, Canvas, db, guard_ring, um
import views

MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd"}
PARAMETER = re.compile(r"(w|l|ng|b)=(\d+(?:\.\d+)?u?)")

# global lines, left to right
BUS = ["vss", "vdd", "vbn", "vbp", "pg", "dm", "sr", "en", "enb", "y"]
PORTS = ["en", "enb", "vbp", "vbn", "vdd", "vss"]

UNIT_GAP = 0.6
GROUP_GAP = 2.0
WELL_GAP = 2.5
WELL_MARGIN = 0.62

# rows from the bottom: groups of units under one gate, each unit an instance
# or a dummy (width, length, net) with its gate on its own net; "|" starts a new well
NMOS_ROW = [
    ("vss", [("2u", "10u", "vss")]),
    ("vbn", [f"xmnb{k}" for k in range(1, 13)]),
    ("vss", [("2u", "10u", "vss")]),
    ("vbn", [f"xmna{k}" for k in range(1, 13)]),
    ("vss", [("2u", "10u", "vss")]),
    ("vbn", [f"xmq{k}" for k in range(1, 13)]),
    ("vss", [("2.45u", "10u", "vss")]),
    ("enb", ["xgn"]),
    ("enb", ["xmyr"]),
    ("y", ["xmyc"]),
]
PAIR_ROW = [
    ("sr", [("10u", "2u", "sr")]),
    ("pg", ["xm2a", "xm2b", "xm2c", "xm2d", "|", "xm1", "|", "xm2e", "xm2f", "xm2g", "xm2h"]),
    ("sr", [("10u", "2u", "sr")]),
]
PMOS_ROW = [
    ("vdd", [("4u", "10u", "vdd")]),
    ("vbp", [f"xmp{k}" for k in range(1, 8)]),
    ("vdd", [("4u", "10u", "vdd")]),
    ("en", ["xgp1", "xgp2"]),
    ("enb", ["xgs"]),
    ("enb", ["xms1"]),
    ("y", ["xms2a", "xms2b", "xms2c", "xms2d"]),
    ("pg", ["xmy"]),
]

# tracks of each row's channels, counted away from the row
TRACKS = {
    "nmos": ({"vss": 0, "enb": 1, "y": 2, "vbn": 3},
             {"vss": 0, "vbn": 1, "pg": 2, "vbp": 3, "y": 4}),
    "pair": ({"sr": 0, "vdd": 1, "pg": 2}, {"sr": 0, "vdd": 1, "dm": 2, "pg": 3}),
    "pmos": ({"vdd": 0, "vbp": 1, "en": 2, "enb": 3, "vbn": 4, "y": 5, "pg": 6, "rm": 7, "sr": 8},
             {"vdd": 0, "pg": 1, "vbp": 2, "dm": 3, "vbn": 4, "si": 5, "y": 6}),
}


def netlist():
    """{instance: (nets, model, parameters)} of cells/bias.spice."""
    devices = {}
    for line in (ROOT / "cells" / "bias.spice").read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*") or line.startswith((".subckt bias ", ".ends")):
            continue
        fields = line.split()
        model = next((k for k, field in enumerate(fields) if field in MODELS), None)
        parameters = [PARAMETER.fullmatch(field) for field in fields[model + 1:]] if model else [None]
        if not fields[0].startswith("x") or model is None or not all(parameters):
            sys.exit(f"bias: unread line of cells/bias.spice: {line}")
        devices[fields[0]] = (fields[1:model], fields[model], {match[1]: match[2] for match in parameters})
    return devices


class Drawing(Canvas):
    def __init__(self, name):
        super().__init__(name)
        self.bus_x = {net: 3.0 + k * PITCH for k, net in enumerate(BUS)}
        self.bus_y = {}
        self.row_x = 3.0 + len(BUS) * PITCH + 1.5

    def to_bus(self, net, x, y):
        """Metal2 from x, y left to the net's line, with a Via2 there."""
        line = self.bus_x[net]
        self.box("metal2", line - WIRE / 2, y - WIRE / 2, x, y + WIRE / 2)
        self.via2(line, y)
        self.bus_y.setdefault(net, []).append(y)

    def channel(self, terminals, tracks, edge, direction):
        """Metal2 tracks beside a row at the written-out places, a Metal1 stub from each terminal.

        terminals are (x, y, net). A net on the bus runs on to its line. Returns the channel's outer edge.
        """
        spans = {}
        for x, _, net in terminals:
            if net not in tracks:
                sys.exit(f"bias: {net} has no track beside its row")
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        height = {net: edge + direction * (1.2 + track * PITCH) for net, track in tracks.items()}
        for net, (low, high) in spans.items():
            if net in self.bus_x:
                self.to_bus(net, high, height[net])
            self.box("metal2", low - WIRE / 2, height[net] - WIRE / 2, high + WIRE / 2, height[net] + WIRE / 2)
        for x, y, net in terminals:
            self.box("metal1", x - WIRE / 2, y, x + WIRE / 2, height[net] + direction * WIRE / 2)
            self.via1(x, height[net])
        return edge + direction * (1.2 + max(tracks.values(), default=0) * PITCH + 0.6)

    def lines(self):
        """The bus: one Metal3 line a net over the height where it is used, labelled if a port."""
        for net, places in self.bus_y.items():
            x = self.bus_x[net]
            self.box("metal3", x - WIRE / 2, min(places) - WIRE / 2, x + WIRE / 2, max(places) + WIRE / 2)
            if net in PORTS:
                self.label("metal3_label", net, x, max(places))


def units(devices, groups, tracks):
    """Each place of a row: its model, size, nets above and below, and group.

    The first unit of a group has its drain above; each later one is turned
    so that a net shared with its left neighbour and not routed on a track
    lies on the same side, where a Metal1 jumper joins them.
    """
    places = []
    kinds = set()
    for _, members in groups:
        for member in members:
            if isinstance(member, str) and member != "|" and member not in devices:
                sys.exit(f"bias: {member} is not in cells/bias.spice")
    kind = next(devices[member][1] for _, members in groups for member in members
                if isinstance(member, str) and member != "|")
    for index, (gate, members) in enumerate(groups):
        previous = None
        for member in members:
            if member == "|":
                places.append("|")
                continue
            if isinstance(member, tuple):
                width, length, net = member
                if net != gate:
                    sys.exit(f"bias: a dummy on {net} needs its gate there too")
                place = {"name": None, "model": kind, "w": width, "l": length, "above": net, "below": net}
            else:
                nets, model, parameters = devices.pop(member)
                drain, gate_net, source, _ = nets
                if gate_net != gate:
                    sys.exit(f"bias: {member} has its gate on {gate_net}, not {gate}")
                above, below = drain, source
                if previous and drain not in tracks and drain in (previous["above"], previous["below"]):
                    above, below = (drain, source) if drain == previous["above"] else (source, drain)
                elif previous and source not in tracks and source in (previous["above"], previous["below"]):
                    above, below = (source, drain) if source == previous["above"] else (drain, source)
                place = {"name": member, "model": model, "w": parameters["w"], "l": parameters["l"],
                         "above": above, "below": below}
            place["group"] = index
            kinds.add(place["model"])
            places.append(place)
            previous = place
    if len(kinds) != 1:
        sys.exit("bias: a row mixes nmos and pmos")
    return places


def transistor_row(drawing, devices, groups, tracks, y, wells=None):
    """Turned units, bottoms aligned at y, a poly strip across each group contacted at its left.

    wells: the net of each well, left to right, for a pmos row. Returns the terminals below
    and above and the row's bounds.
    """
    places = units(devices, groups, tracks[0] | tracks[1])
    pcell = MODELS[places[0]["model"]]
    above, below = [], []
    x = drawing.row_x + GROUP_GAP
    well_spans, well_start = [], x - GROUP_GAP
    placed, previous = [], None
    for place in places:
        if place == "|":
            well_spans.append((well_start, x - UNIT_GAP + WELL_MARGIN))
            x += WELL_GAP + 2 * WELL_MARGIN - UNIT_GAP
            well_start = x - WELL_MARGIN
            continue
        if previous is not None and previous["group"] != place["group"]:
            x += GROUP_GAP - UNIT_GAP
        width = um(place["w"])
        shapes = drawing.pcell(pcell, {"w": place["w"], "l": place["l"], "ng": 1}, x, y, turned=True)
        low, high = sorted(shapes["metal1"], key=lambda box: box.bottom)
        place.update(x=x, low=low, high=high)
        placed.append(place)
        previous = place
        x += width + UNIT_GAP
    well_spans.append((well_start, x - UNIT_GAP + WELL_MARGIN))
    right = x - UNIT_GAP

    # terminals, and jumpers where neighbours share a net that has no track
    routed = tracks[0] | tracks[1]
    for k, place in enumerate(placed):
        middle = place["x"] + um(place["w"]) / 2
        for side, strip, listing in (("above", place["high"], above), ("below", place["low"], below)):
            net = place[side]
            if net in routed:
                listing.append((middle, strip.bottom if side == "above" else strip.top, net))
                continue
            partner = placed[k + 1] if k + 1 < len(placed) and placed[k + 1][side] == net else None
            before = placed[k - 1] if k > 0 and placed[k - 1][side] == net else None
            if partner is None and before is None:
                sys.exit(f"bias: {net} of {place['name']} has neither a track nor a neighbour")
            if partner is not None:
                other = partner["high"] if side == "above" else partner["low"]
                drawing.box("metal1", strip.left, strip.bottom, other.right, strip.top)

    # gates: a poly strip across each group from a contact in the gap at its left
    top = max(place["high"].top for place in placed)
    for index, (gate, _) in enumerate(groups):
        members = [place for place in placed if place["group"] == index]
        lengths = {place["l"] for place in members}
        if len(lengths) != 1:
            sys.exit(f"bias: the group on {gate} mixes lengths")
        gate_low = members[0]["low"].top + 0.4
        gate_high = members[0]["high"].bottom - 0.4
        middle = (gate_low + gate_high) / 2
        contact_x = members[0]["x"] - GROUP_GAP / 2
        drawing.box("poly", contact_x - PAD / 2, gate_low, members[-1]["x"] + um(members[-1]["w"]) + 0.18, gate_high)
        drawing.gate_contact(contact_x, middle)
        below.append((contact_x, middle, gate))

    left = drawing.row_x
    bottom = y - WELL_MARGIN
    if wells:
        if len(wells) != len(well_spans):
            sys.exit("bias: the row has another number of wells than nets for them")
        # taps above the left part of every second wide unit of a well, and above the gaps between groups
        tap_y = top + 1.0
        taps = []
        for start, end in well_spans:
            inside = [place for place in placed if start <= place["x"] <= end]
            taps += [place["x"] + 0.1 for k, place in enumerate(inside) if k % 2 == 0 and um(place["w"]) >= 3.0]
        for k in range(1, len(placed)):
            if placed[k]["group"] != placed[k - 1]["group"]:
                taps.append(placed[k]["x"] - GROUP_GAP / 2 - 0.5)
        for tap_x in taps:
            net = next(net for (start, end), net in zip(well_spans, wells) if start <= tap_x <= end)
            drawing.pcell("ntap1", {"w": "1u", "l": "1u"}, tap_x, tap_y)
            above.append((tap_x + 0.5, tap_y + 0.5, net))
        top = tap_y + 1.0 + 1.3
        for start, end in well_spans:
            drawing.box("nwell", start, bottom, end, top)
    else:
        top += WELL_MARGIN
    bounds = (left, bottom, right + WELL_MARGIN, top)
    drawing.box("thick_oxide", *bounds)
    return below, above, bounds


def resistors(drawing, devices, names, x, y):
    """Serpentines side by side from x, both ends of each at the bottom."""
    below = []
    body = db.DBox()
    for name in names:
        nets, model, parameters = devices.pop(name)
        if model != "rppd" or int(parameters.get("b", "0")) % 2 == 0:
            sys.exit(f"bias: {name} must be an rppd with an odd number of bends")
        shapes = drawing.pcell("rppd", {"w": parameters["w"], "l": parameters["l"], "b": parameters["b"]}, x, y)
        pins = sorted(shapes["metal1"], key=lambda box: box.left)
        below.append(((pins[0].left + pins[0].right) / 2, pins[0].top, nets[0]))
        below.append(((pins[-1].left + pins[-1].right) / 2, pins[-1].top, nets[1]))
        body += shapes["bounds"]
        x = shapes["bounds"].right + 1.5
    return below, (body.left, body.bottom, body.right, body.top)


def draw():
    devices = netlist()
    drawing = Drawing("bias")
    taps, rows = [], []

    def tie(y):
        taps.append(y)
        return y + 0.6 + 1.0

    def reserve(tracks):
        return 1.2 + max(tracks.values(), default=0) * PITCH + 0.8

    def route(below, above, tracks, box, floor):
        if drawing.channel(below, tracks[0], box[1], -1) <= floor:
            sys.exit("bias: the tracks under a row reach the tie strip below it")
        return drawing.channel(above, tracks[1], box[3], +1) if above else box[3]

    y = tie(0.0)
    for key, groups, wells in (("nmos", NMOS_ROW, None), ("pair", PAIR_ROW, ["sr", "vdd", "sr"]),
                               ("pmos", PMOS_ROW, ["vdd"])):
        tracks = TRACKS[key]
        base = y + reserve(tracks[0]) + WELL_MARGIN
        below, above, box = transistor_row(drawing, devices, groups, tracks, base, wells)
        top = route(below, above, tracks, box, y) if key != "pmos" else None
        if key == "pmos":
            # the core resistor beside the top row, on the row's lower tracks
            ends, body = resistors(drawing, devices, ["xr1", "xr2"], box[2] + 3.0, base)
            top = max(route(below + ends, above, tracks, box, y), body[3])
            box = (box[0], box[1], body[2], top)
        y = tie(top + 0.6)
        rows.append(box)
    if devices:
        sys.exit(f"bias: not drawn: {', '.join(sorted(devices))}")

    # guard ring
    guard_ring(drawing, taps, max(box[2] for box in rows) + 2.0)
    drawing.lines()
    return drawing


def main():
    return 1 if views.write(draw(), "bias", 1000) else 0


if __name__ == "__main__":
    sys.exit(main())
