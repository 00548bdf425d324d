"""Draws the banked integrator arrays cap_array1 and cap_array2 from the kit's cmim, nmosHV
and ptap1 PCells, with the units and switches of their schematics."""

import math
import re
import sys
from collections import defaultdict, namedtuple

from draw import LAYERS, Canvas, db, read_netlist, snap, um
import views

CELLS = ["cap_array1", "cap_array2"]
BITS = 6
PORTS = ["plus", "minus"] + [f"s{k}" for k in range(BITS)] + [f"sb{k}" for k in range(BITS)] + ["vss"]
ROWS = 3

LAYERS.update({"metal4": (50, 0), "metal4_label": (50, 25), "via3": (49, 0), "via4": (66, 0), "mim": (36, 0)})
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
CUTS = {"metal1": ("via1", 0.19), "metal2": ("via2", 0.19), "metal3": ("via3", 0.19),
        "metal4": ("via4", 0.19), "metal5": ("topvia1", 0.42)}
# TopMetal1 must be 1.64 um wide and enclose a TopVia1 by 0.42 um, Metal5 by 0.1 um
LANDING = {"metal1": 0.39, "metal2": 0.39, "metal3": 0.39, "metal4": 0.39, "metal5": 0.39, "topmetal1": 1.64}
TOP_LANDING = 0.8
# own spacing check, at or above the kit's rules
SPACE = {"metal1": 0.22, "metal2": 0.24, "metal3": 0.24, "metal4": 0.24, "metal5": 0.6, "topmetal1": 1.64}

# units and channels
PLATE = 0.6          # Metal5 of a cmim beyond its MIM
INSET = 0.18         # TopMetal1 of a cmim inside its MIM
GAP = 2.0            # between the Metal5 plates of neighbouring units
CENTRE = 12.0        # from the axis to the Metal5 of the first column
SLOT = 1.2           # pitch of the Metal4 tracks in a channel and a field
TRACK = 0.6
CLEAR = 1.6          # from a row's Metal5 to its first track
ROW_CLEAR = 2.0      # from a channel's last track to the next row's Metal5
TAB = 1.64
BOTTOM_TAB = 0.8

# centre band
FIELD_CLEAR = 2.0    # from the band's units to the first field line
FIELD_GAP = 3.4      # from the outer field line to the first channel, two TopMetal1 pads apart
SPINE = 0.5
SPINE_PITCH = 1.0
SPINE0 = 5.5
TWIST = 1.0          # the verticals of a twisted pair at +-TWIST, the jog to TWIST + JOG
JOG = 1.2
LINKS = (3.2, 4.2)   # plus and minus between the two fields
STUB = 0.4
BAR = 3.0
EDGE = 2.0

# switches
DEVICE_GAP = 1.0     # between the on and off switch of a half-bank
PAIR_PITCH = 5.3
SWITCH0 = 13.0
VIA_RISE = 0.8       # from a switch's active to its via stack
GATE_DROP = 1.0      # from a switch's active to its gate contact
GATE_LINE0 = 2.0
GATE_PITCH = 0.8
GATE_WIDTH = 0.4
TAP_GAP = 0.8
# inner to outer; banks with quads first, so their lines from the axis pass no pair unit
SWITCH_ORDER = [2, 3, 4, 5, 1, 0]

Group = namedtuple("Group", "name top bottom w count")
Place = namedtuple("Place", "group side column row")

BANK = re.compile(r"t(\d)([pn])")


def swap(net):
    """The net that the mirror image about the axis carries: plus and minus, and the two
    halves of a bank, exchange."""
    if net in ("plus", "minus"):
        return "minus" if net == "plus" else "plus"
    match = BANK.fullmatch(net)
    if match:
        return f"t{match[1]}{'n' if match[2] == 'p' else 'p'}"
    return net


# the schematic

def schematic(name):
    """Unit groups (side a's nets, size and count a side) and each bank's switch pair."""
    ports, devices = read_netlist(name)
    if ports != PORTS:
        sys.exit(f"{name}: ports {' '.join(ports)}, the drawing has {' '.join(PORTS)}")
    units = defaultdict(int)
    switches = {}
    for device_name, device in devices.items():
        if device.model == "cap_cmim":
            if device.params["w"] != device.params["l"]:
                sys.exit(f"{name}: {device_name} is not square")
            units[(*device.nets, device.params["w"])] += 1
        elif device.model == "sg13_hv_nmos":
            drain, gate, source, bulk = device.nets
            match = BANK.fullmatch(drain)
            if not match or bulk != "vss" or gate not in (f"s{match[1]}", f"sb{match[1]}"):
                sys.exit(f"{name}: {device_name} is no bank switch")
            key = (drain, "on" if gate.startswith("s") and not gate.startswith("sb") else "off")
            if key in switches:
                sys.exit(f"{name}: two {key[1]} switches on {drain}")
            switches[key] = (source, {k: str(v) for k, v in device.params.items()})
        else:
            sys.exit(f"{name}: {device_name} is a {device.model}, the drawing has cmim and nmos only")
    return groups(name, units), bank_switches(name, switches)


def groups(name, units):
    """Groups of units, each given by its side a (top plate on plus or on t{k}p); side b is the
    mirror image and must have as many units of the same size."""
    found, seen = [], set()
    for (top, bottom, w), count in sorted(units.items()):
        if top == "plus" and bottom == "minus":
            label = "fixed"
        elif top == "plus" and bottom == "vss":
            label = "grounded"
        elif BANK.fullmatch(top) and top.endswith("p") and bottom == "plus":
            label = f"bank {top[1]}"
        else:
            continue
        other = (swap(top), swap(bottom), w)
        if units.get(other) != count:
            sys.exit(f"{name}: {count} units {top} {bottom} {w} but {units.get(other, 0)} {other[0]} {other[1]}")
        found.append(Group(label, top, bottom, w, count))
        seen |= {(top, bottom, w), other}
    if set(units) - seen:
        sys.exit(f"{name}: no place for units {sorted(set(units) - seen)}")
    return found


def bank_switches(name, switches):
    """Per bank the switch parameters and the source of its on and off switch on side a."""
    banks = {}
    for k in range(BITS):
        found = [switches.get((f"t{k}{face}", state)) for face in "pn" for state in ("on", "off")]
        if None in found or len({str(params) for _, params in found}) != 1:
            sys.exit(f"{name}: bank {k} needs an on and an off switch of one size a side")
        (on_p, params), (off_p, _), (on_n, _), (off_n, _) = found
        if (on_p, off_p, on_n, off_n) != ("minus", "plus", "plus", "minus"):
            sys.exit(f"{name}: bank {k}'s switches must short t{k}p to minus when on and to plus when off")
        banks[k] = {"params": params, "on": on_p, "off": off_p}
    if len(switches) != 4 * BITS:
        sys.exit(f"{name}: {len(switches)} switches, the drawing has {4 * BITS}")
    return banks


# the arrangement

def order(group):
    if group.name.startswith("bank"):
        return (0, int(group.name.split()[1]), -um(group.w))
    return (1 if group.name == "fixed" else 2, 0, -um(group.w))


def arrange(found, rows=ROWS):
    """Grid places (group, side, column, row) of every unit.

    The quads fill columns 1 to C of rows 1 to `rows` on each side of the centre band, inner
    columns and rows first, small banks first, then the fixed part. A quad puts side a at
    (-column, +row) and (+column, -row) and side b at (+column, +row) and (-column, -row), so
    every side of every group has its centroid on the centre, and the drawing is its own mirror
    image about the vertical axis with plus and minus exchanged. A group with an odd count a
    side (bank 0, bank 1, the odd fixed unit and the fixed half units) puts its last unit a side
    in the centre band (row 0), a at -slot and b at +slot: that bank's centroid is the centre,
    each side's lies one slot off it. The grounded part, two halves a side, is one quad in the
    outer column of the outer rows, plus at top left and bottom right.
    """
    quads, pairs, grounded = [], [], None
    for index, group in sorted(enumerate(found), key=lambda item: order(item[1])):
        if group.name == "grounded":
            if group.count != 2:
                sys.exit(f"the grounded part needs two halves a side, not {group.count}")
            grounded = index
            continue
        quads += [index] * (group.count // 2)
        if group.count % 2:
            pairs.append(index)
    columns = math.ceil(len(quads) / rows)
    places = []
    for number, index in enumerate(quads):
        places += quad(index, number % columns + 1, number // columns + 1)
    for slot, index in enumerate(pairs, 1):
        places += [Place(index, "a", -slot, 0), Place(index, "b", slot, 0)]
    if grounded is not None:
        unit = max(um(found[index].w) for index in quads)
        free = len(quads) < columns * rows and um(found[grounded].w) < 1.2 * unit
        places += quad(grounded, columns if free else columns + 1, rows)
    return places


def quad(group, column, row):
    return [Place(group, "a", -column, row), Place(group, "a", column, -row),
            Place(group, "b", column, row), Place(group, "b", -column, -row)]


def arrangement_faults(places):
    """What breaks the mirror order: a place used twice, a unit without its mirror image of the
    other side, a group whose centroid is off the centre, or a side whose units outside the
    band have theirs off it."""
    faults = []
    spots = [(place.column, place.row) for place in places]
    if len(spots) != len(set(spots)):
        faults.append("two units share a place")
    members = set(places)
    for place in places:
        other = "b" if place.side == "a" else "a"
        if Place(place.group, other, -place.column, place.row) not in members:
            faults.append(f"group {place.group} side {place.side} at {place.column}, {place.row} has no mirror image")
    for group in {place.group for place in places}:
        spots = {(place.column, place.row) for place in places if place.group == group}
        if spots != {(-column, -row) for column, row in spots}:
            faults.append(f"group {group} is off the centre")
        for side in "ab":
            spots = {(place.column, place.row) for place in places
                     if place.group == group and place.side == side and place.row}
            if spots != {(-column, -row) for column, row in spots}:
                faults.append(f"group {group} side {side} is off the centre")
    return faults


# drawing primitives

class Drawing(Canvas):
    """A canvas that records each metal shape with its net, for the short and mirror checks."""

    def __init__(self, name):
        super().__init__(name)
        self.wires = []

    def wire(self, layer, net, x1, y1, x2, y2):
        box = (snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.box(layer, *box)
        self.wires.append((layer, box, net))

    def stack(self, net, x, y, low, high):
        """Vias from metal low up to metal high at x, y, with a landing on each metal."""
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            metal = METALS[index]
            size = TOP_LANDING if metal == "metal5" and high == "topmetal1" else LANDING[metal]
            self.wire(metal, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for index in range(first, last):
            cut, size = CUTS[METALS[index]]
            self.square(cut, x, y, size)

    def place(self, name, params, reference, x, y, sx=1, sy=1):
        """Places a PCell mirrored by sx and sy with the centre of its reference layer at x, y."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        box = db.DBox()
        for shape in cell.each_shape(self.layout.layer(*LAYERS[reference])):
            box += shape.dbbox()
        mirror = {(1, 1): db.DCplxTrans(), (-1, 1): db.DCplxTrans(1, 180, True, 0, 0),
                  (1, -1): db.DCplxTrans(1, 0, True, 0, 0), (-1, -1): db.DCplxTrans(1, 180, False, 0, 0)}[(sx, sy)]
        centre = mirror * box.center()
        trans = db.DCplxTrans(1, 0, False, snap(x - centre.x), snap(y - centre.y)) * mirror
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shorts(self):
        """Pairs of shapes of two nets on one metal closer than its spacing."""
        found = []
        by_layer = defaultdict(list)
        for layer, box, net in self.wires:
            by_layer[layer].append((box, net))
        for layer, shapes in by_layer.items():
            space = SPACE[layer] - 0.001
            shapes.sort()
            for index, (box, net) in enumerate(shapes):
                for other, other_net in shapes[index + 1:]:
                    if other[0] >= box[2] + space:
                        break
                    if other_net != net and other[1] < box[3] + space and box[1] < other[3] + space:
                        found.append((layer, net, box, other_net, other))
        return found


def mirror_faults(wires, zone):
    """Metal that has no mirror image about the vertical axis with plus and minus exchanged,
    outside |x| < zone where the twisted pairs cross."""
    regions = defaultdict(db.Region)
    for layer, box, net in wires:
        regions[(layer, net)].insert(db.Box(*(round(value * 1000) for value in box)))
    flip = db.Trans(db.Trans.M90)
    clip = db.Region(db.Box(-round(zone * 1000), -10 ** 9, round(zone * 1000), 10 ** 9))
    faults = []
    for (layer, net), region in regions.items():
        image = regions.get((layer, swap(net)), db.Region()).transformed(flip)
        rest = (region.merged() ^ image.merged()) - clip
        if not rest.is_empty():
            faults.append((layer, net, rest.bbox().to_dtype(0.001)))
    return faults


# the drawing

class Array:
    """Each row of units has a channel of Metal4 tracks on the band's side, a track a net,
    and each track runs to its net's Metal3 spine beside the axis. The spines end on the field
    lines above and below the band, which also take the switches and the band's units. The
    left half carries side a's nets and the right half is its mirror image; plus and minus and
    the two halves of a bank cross once, in a twisted pair of field lines at the axis, where
    side a's net takes a Metal2 jog."""

    def __init__(self, name):
        self.name = name
        self.groups, self.banks = schematic(name)
        self.places = arrange(self.groups)
        faults = arrangement_faults(self.places)
        if faults:
            sys.exit(f"{name}: " + "; ".join(faults))
        self.drawing = Drawing(name)
        grid = [self.groups[place.group] for place in self.places if place.row and self.groups[place.group].name != "grounded"]
        if len({group.w for group in grid}) != 1:
            sys.exit(f"{name}: the quads need one unit size")
        self.size = um(grid[0].w)
        self.m5 = self.size + 2 * PLATE
        self.rows = max(place.row for place in self.places)
        self.tracks = {}
        self.spines = {}

    # nets of a place

    def nets(self, place):
        group = self.groups[place.group]
        top, bottom = group.top, group.bottom
        return (top, bottom) if place.side == "a" else (swap(top), swap(bottom))

    def side_a_net(self, net, sx, sy):
        """Side a's name for a net drawn in the quadrant sx, sy: upper left and lower right are side a."""
        return net if sx * sy < 0 else swap(net)

    # the plan of channels, spines and fields

    def plan(self):
        self.channel = {}
        for row in range(1, self.rows + 1):
            nets = set()
            for place in self.places:
                if place.row == row and place.column < 0 and self.groups[place.group].name != "grounded":
                    nets |= set(self.nets(place)) - {"vss"}
            self.channel[row] = nets
        order = ["plus", "minus"] + [f"t{k}p" for k in range(BITS)]
        self.slots = {row: {net: index for index, net in enumerate(n for n in order if n in nets)}
                      for row, nets in self.channel.items()}
        spined = set().union(*self.channel.values())
        self.spine_slot = {net: index for index, net in enumerate(n for n in order if n in spined)}

        # field lines, inner to outer; each line is (left net, right net); a twisted pair is an
        # outer line a (side a's net on the left) and an inner line b, its nets crossing at the axis
        quad_banks = sorted({int(self.groups[place.group].name.split()[1]) for place in self.places
                             if place.row and self.groups[place.group].name.startswith("bank")})
        pair_banks = [k for k in range(BITS) if k not in quad_banks]
        self.fields = {1: [], -1: []}
        self.twists = []
        for index, k in enumerate(pair_banks):
            self.fields[1 if index % 2 == 0 else -1].append((f"t{k}p", f"t{k}n"))
        self.fields[1] += [("minus", "plus"), ("plus", "minus")]
        self.twists.append((1, len(self.fields[1]) - 1))
        self.fields[-1] += [("plus", "minus"), ("minus", "plus")]
        for index, k in enumerate(quad_banks):
            near = f"t{k}p" if index % 2 == 0 else f"t{k}n"
            field = 1 if index % 2 == 0 else -1
            self.fields[field] += [(swap(near), near), (near, swap(near))]
            self.twists.append((field, len(self.fields[field]) - 1))
        self.fields[-1].append(("vss", "vss"))

        # the band: pair units and switches between the fields, centred on y = 0
        self.gate_nets = [net for k in range(BITS) for net in (f"s{k}", f"sb{k}")]
        self.device_top = 1 + VIA_RISE + LANDING["metal1"] / 2
        low = -(GATE_LINE0 + (len(self.gate_nets) - 1) * GATE_PITCH + GATE_WIDTH / 2 + TAP_GAP + 0.6)
        self.device_y = snap(-(low + self.device_top) / 2)
        half = max(self.m5 / 2, (self.device_top - low) / 2)
        lines = max(len(self.fields[1]), len(self.fields[-1]))
        self.line_y = {(field, index): field * (half + FIELD_CLEAR + index * SLOT)
                       for field in (1, -1) for index in range(len(self.fields[field]))}
        field_edge = half + FIELD_CLEAR + (lines - 1) * SLOT

        # rows: the bottom of each upper row's Metal5; the lower half is its mirror image
        self.row_bottom = {}
        edge = field_edge + FIELD_GAP - ROW_CLEAR
        for row in range(1, self.rows + 1):
            self.row_bottom[row] = edge + ROW_CLEAR + CLEAR + (len(self.slots[row]) - 1) * SLOT
            edge = self.row_bottom[row] + self.m5
        self.top_edge = edge

        self.switch_x = {k: SWITCH0 + index * PAIR_PITCH for index, k in enumerate(SWITCH_ORDER)}

    def column_x(self, column):
        """Inner and outer x of a column's Metal5 on the right."""
        inner = CENTRE + (abs(column) - 1) * (self.m5 + GAP)
        return inner, inner + self.m5

    # units

    def capacitor(self, place, x, y, sx, sy):
        """A cmim centred on x, y; returns its nets and size."""
        group = self.groups[place.group]
        top, bottom = self.nets(place)
        size = um(group.w)
        self.drawing.place("cmim", {"w": group.w, "l": group.w}, "mim", x, y, sx, sy)
        half = size / 2
        self.drawing.wires.append(("metal5", tuple(snap(v) for v in (x - half - PLATE, y - half - PLATE,
                                                                     x + half + PLATE, y + half + PLATE)), bottom))
        self.drawing.wires.append(("topmetal1", tuple(snap(v) for v in (x - half + INSET, y - half + INSET,
                                                                        x + half - INSET, y + half - INSET)), top))
        return top, bottom, size

    def tabs(self, top, bottom, size, x, y, sx, direction, top_y, bottom_y):
        """Tabs from a unit centred on x, y towards direction: the top plate's on TopMetal1 at
        the outer quarter, the bottom plate's on Metal5 at the inner quarter, each down to
        Metal4 at its track's y (top_y, bottom_y)."""
        drawing = self.drawing
        x_top, x_bottom = snap(x + sx * size / 4), snap(x - sx * size / 4)
        plate = y + direction * (size / 2 - INSET - 0.5)
        drawing.wire("topmetal1", top, x_top - TAB / 2, plate, x_top + TAB / 2, top_y + direction * TAB / 2)
        drawing.stack(top, x_top, top_y, "metal4", "topmetal1")
        if bottom_y is not None:
            edge = y + direction * (size / 2 + PLATE - 0.1)
            drawing.wire("metal5", bottom, x_bottom - BOTTOM_TAB / 2, edge, x_bottom + BOTTOM_TAB / 2,
                         bottom_y + direction * LANDING["metal5"] / 2)
            drawing.stack(bottom, x_bottom, bottom_y, "metal4", "metal5")
        return x_top, x_bottom

    def grid(self):
        """Units of rows 1 and up, with their tabs into the channel on the band's side."""
        self.grounded_boxes = []
        for place in self.places:
            if not place.row:
                continue
            sx, sy = (1 if place.column > 0 else -1), (1 if place.row > 0 else -1)
            group = self.groups[place.group]
            row = abs(place.row)
            inner, _ = self.column_x(place.column)
            size = um(group.w)
            m5 = size + 2 * PLATE
            if group.name == "grounded":
                # the channel side on its row's; a tall one reaches up over the rows outside
                span = 1
                while self.row_bottom[row - span + 1] + m5 > self.top_edge + self.m5 / 4 and span < row:
                    span += 1
                row = row - span + 1
            bottom_edge = self.row_bottom[row]
            x, y = sx * (inner + m5 / 2), sy * (bottom_edge + m5 / 2)
            top, bottom, size = self.capacitor(place, x, y, sx, sy)
            slots = self.slots[row]
            top_y = sy * (bottom_edge - CLEAR - slots[self.side_a_net(top, sx, sy)] * SLOT)
            bottom_y = None
            if bottom != "vss":
                bottom_y = sy * (bottom_edge - CLEAR - slots[self.side_a_net(bottom, sx, sy)] * SLOT)
            x_top, x_bottom = self.tabs(top, bottom, size, x, y, sx, -sy, top_y, bottom_y)
            self.track(row, sx, sy, top, top_y, x_top)
            if bottom_y is not None:
                self.track(row, sx, sy, bottom, bottom_y, x_bottom)
            else:
                self.grounded_boxes.append((sx, x, y, m5))

    def track(self, row, sx, sy, net, y, x):
        self.tracks.setdefault((row, sx, sy, net), {"y": y, "xs": set()})["xs"].add(x)

    def channels(self):
        """Each channel track runs from its outermost tab to its net's spine."""
        drawing = self.drawing
        for (row, sx, sy, net), track in self.tracks.items():
            x = sx * (SPINE0 + self.spine_slot[self.side_a_net(net, sx, sy)] * SPINE_PITCH)
            xs = track["xs"] | {x}
            drawing.wire("metal4", net, min(xs) - TRACK / 2, track["y"] - TRACK / 2, max(xs) + TRACK / 2, track["y"] + TRACK / 2)
            drawing.stack(net, x, track["y"], "metal3", "metal4")
            self.spines.setdefault((x, sy), {"net": net, "ys": set()})["ys"].add(track["y"])

    # the band

    def find(self, net, x, field=None):
        """The field line carrying net on the side of x, in field if it has one."""
        side = 0 if x < 0 else 1
        found = [(f, index) for f in (1, -1) for index, nets in enumerate(self.fields[f]) if nets[side] == net]
        if field is not None and any(f == field for f, _ in found):
            found = [item for item in found if item[0] == field]
        if len(found) != 1:
            sys.exit(f"{self.name}: no single field line for {net} at x = {x:.2f}")
        return found[0]

    def attach(self, net, x, y_from, field=None, low="metal3"):
        """A Metal3 stub from y_from to the field line of net, which is led to x."""
        line = self.find(net, x, field)
        y = self.line_y[line]
        self.segments[(*line, 0 if x < 0 else 1)].add(x)
        if y_from is not None:
            self.drawing.wire("metal3", net, x - STUB / 2, y_from, x + STUB / 2, y)
        self.drawing.stack(net, x, y, low, "metal4")
        return y

    def band(self):
        drawing = self.drawing
        self.segments = defaultdict(set)

        # twists at the axis: side a's net of line a crosses to the right end of line b
        for field, outer in self.twists:
            inner = outer - 1
            y_a, y_b = self.line_y[(field, outer)], self.line_y[(field, inner)]
            crossing, other = self.fields[field][outer][0], self.fields[field][inner][0]
            drawing.wire("metal3", crossing, -TWIST - SPINE / 2, y_a, -TWIST + SPINE / 2, y_b)
            drawing.stack(crossing, -TWIST, y_a, "metal3", "metal4")
            drawing.stack(crossing, -TWIST, y_b, "metal2", "metal3")
            drawing.wire("metal2", crossing, -TWIST, y_b - TRACK / 2, TWIST + JOG, y_b + TRACK / 2)
            drawing.stack(crossing, TWIST + JOG, y_b, "metal2", "metal4")
            drawing.wire("metal3", other, TWIST - SPINE / 2, y_a, TWIST + SPINE / 2, y_b)
            drawing.stack(other, TWIST, y_a, "metal3", "metal4")
            drawing.stack(other, TWIST, y_b, "metal3", "metal4")
            self.segments[(field, outer, 0)].add(-TWIST)
            self.segments[(field, outer, 1)].add(TWIST)
            self.segments[(field, inner, 0)].add(TWIST)
            self.segments[(field, inner, 1)].add(TWIST + JOG)

        # plus and minus of the two fields joined on each side
        pm_top = [index for index, nets in enumerate(self.fields[1]) if set(nets) == {"plus", "minus"}]
        for sx in (-1, 1):
            side = 0 if sx < 0 else 1
            for link, index in zip(LINKS, sorted(pm_top, reverse=True)):
                net = self.fields[1][index][side]
                x = sx * link
                y_top = self.line_y[(1, index)]
                y_bottom = self.line_y[self.find(net, x, -1)]
                drawing.wire("metal3", net, x - SPINE / 2, y_bottom, x + SPINE / 2, y_top)
                for field in (1, -1):
                    self.attach(net, x, None, field)

        # spines from the channels to their field lines
        for (x, sy), spine in self.spines.items():
            net = spine["net"]
            y_line = self.attach(net, x, None, sy)
            ys = spine["ys"] | {y_line}
            drawing.wire("metal3", net, x - SPINE / 2, min(ys), x + SPINE / 2, max(ys))

        self.switches()
        self.pair_units()

        # field lines; the vss line waits for the bars
        for (field, index, side), xs in self.segments.items():
            net = self.fields[field][index][side]
            if net == "vss":
                continue
            y = self.line_y[(field, index)]
            drawing.wire("metal4", net, min(xs) - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2)

    def switches(self):
        drawing = self.drawing
        y0 = self.device_y
        y_via = y0 + 1 + VIA_RISE
        gate_y = {net: y0 - GATE_LINE0 - index * GATE_PITCH for index, net in enumerate(self.gate_nets)}
        gate_xs = defaultdict(set)
        outer = 0.0
        for k, x0 in self.switch_x.items():
            bank = self.banks[k]
            cell = drawing.layout.create_cell("nmosHV", "SG13_dev", bank["params"])
            active = db.DBox()
            for shape in cell.each_shape(drawing.layout.layer(*LAYERS["activ"])):
                active += shape.dbbox()
            width = active.width()
            strips = sorted(shape.dbbox().center().x - active.left
                            for shape in cell.each_shape(drawing.layout.layer(*LAYERS["metal1"])))
            second = x0 + width + DEVICE_GAP
            outer = max(outer, second + width)
            for sx in (-1, 1):
                # side a on the left, its mirror image on the right
                drain = f"t{k}p" if sx < 0 else f"t{k}n"
                on, off = (bank["on"], bank["off"]) if sx < 0 else (swap(bank["on"]), swap(bank["off"]))
                for left in (x0, second):
                    drawing.place("nmosHV", bank["params"], "activ", sx * (left + width / 2), y0 + 0.5, sx)
                x_on, x_drain1 = x0 + strips[0], x0 + strips[-1]
                x_drain2, x_off = second + strips[0], second + strips[-1]

                # terminals up to the via row; the drains bridged
                for x, net in ((x_on, on), (x_drain1, drain), (x_drain2, drain), (x_off, off)):
                    drawing.wire("metal1", net, sx * x - 0.15, y0, sx * x + 0.15, y_via)
                x_mid = (x_drain1 + x_drain2) / 2
                drawing.wire("metal1", drain, sx * x_drain1, y_via - 0.15, sx * x_drain2, y_via + 0.15)
                for x, net, field in ((x_on, on, -1), (x_mid, drain, None), (x_off, off, 1)):
                    drawing.stack(net, sx * x, y_via, "metal1", "metal3")
                    self.attach(net, sx * x, y_via, field)

                # gates: a poly stub down to a contact, Metal1 down to the gate line
                for x, gate in ((x0 + width / 2, f"s{k}"), (second + width / 2, f"sb{k}")):
                    gx = sx * x
                    drawing.box("poly", gx - 0.225, y0 - GATE_DROP, gx + 0.225, y0)
                    drawing.gate_contact(gx, y0 - GATE_DROP)
                    drawing.wires.append(("metal1", (snap(gx - 0.3), snap(y0 - GATE_DROP - 0.3),
                                                     snap(gx + 0.3), snap(y0 - GATE_DROP + 0.3)), gate))
                    drawing.wire("metal1", gate, gx - 0.15, gate_y[gate], gx + 0.15, y0 - GATE_DROP)
                    drawing.stack(gate, gx, gate_y[gate], "metal1", "metal2")
                    gate_xs[gate].add(gx)
        for gate, xs in gate_xs.items():
            drawing.wire("metal2", gate, min(xs) - GATE_WIDTH / 2, gate_y[gate] - GATE_WIDTH / 2,
                         max(xs) + GATE_WIDTH / 2, gate_y[gate] + GATE_WIDTH / 2)
            drawing.label("metal2_label", gate, 0.0, gate_y[gate])

        # one thick-oxide area over every switch and gate contact
        drawing.box("thick_oxide", -outer - 0.27, y0 - GATE_DROP - 0.6, outer + 0.27, y0 + 1.52)

        # substrate ties under the gate lines, tied to the vss line at both ends
        tap_top = y0 - GATE_LINE0 - (len(self.gate_nets) - 1) * GATE_PITCH - GATE_WIDTH / 2 - TAP_GAP
        self.switch_edge = outer + 1.5
        right = self.switch_edge
        drawing.place("ptap1", {"w": f"{2 * right:.3f}u", "l": "0.6u"}, "activ", 0.0, tap_top - 0.3)
        drawing.wires.append(("metal1", (snap(-right + 0.16), snap(tap_top - 0.43), snap(right - 0.16), snap(tap_top - 0.17)), "vss"))
        for sx in (-1, 1):
            x = sx * (right - 0.6)
            drawing.stack("vss", x, tap_top - 0.3, "metal1", "metal3")
            self.attach("vss", x, tap_top - 0.3, -1)

    def pair_units(self):
        """The units of odd groups in the band beyond the switches, tabs to their field lines."""
        for place in self.places:
            if place.row:
                continue
            sx = 1 if place.column > 0 else -1
            inner = self.switch_edge + GAP + (abs(place.column) - 1) * (self.m5 + GAP)
            x = sx * (inner + self.m5 / 2)
            top, bottom, size = self.capacitor(place, x, 0.0, sx, 1)
            # the top plate to its own field (plus and minus upwards), the bottom plate to the lower field
            top_line = self.find(top, x, 1)
            bottom_line = self.find(bottom, x, -1)
            for net, line, quarter, is_top in ((top, top_line, 1, True), (bottom, bottom_line, -1, False)):
                field = line[0]
                y_line = self.line_y[line]
                xt = snap(x + sx * quarter * size / 4)
                if is_top:
                    plate = field * (size / 2 - INSET - 0.5)
                    self.drawing.wire("topmetal1", net, xt - TAB / 2, plate, xt + TAB / 2, y_line + field * TAB / 2)
                    self.drawing.stack(net, xt, y_line, "metal4", "topmetal1")
                else:
                    edge = field * (size / 2 + PLATE - 0.1)
                    self.drawing.wire("metal5", net, xt - BOTTOM_TAB / 2, edge, xt + BOTTOM_TAB / 2,
                                      y_line + field * LANDING["metal5"] / 2)
                    self.drawing.stack(net, xt, y_line, "metal4", "metal5")
                self.segments[(*line, 0 if x < 0 else 1)].add(xt)

    # vss bars at the edges

    def edges(self):
        drawing = self.drawing
        xs = [abs(box[2]) for layer, box, net in drawing.wires if layer in ("metal5", "metal4", "topmetal1")]
        xs += [abs(box[0]) for layer, box, net in drawing.wires if layer in ("metal5", "metal4", "topmetal1")]
        edge = max(xs) + EDGE
        ys = [box[3] for layer, box, net in drawing.wires if layer == "metal5"]
        top = max(ys)
        vss_line = self.line_y[(-1, len(self.fields[-1]) - 1)]
        for sx in (-1, 1):
            drawing.wire("metal5", "vss", sx * edge, -top, sx * (edge + BAR), top)
            x = sx * (edge + BAR / 2)
            drawing.stack("vss", x, vss_line, "metal4", "metal5")
            self.segments_vss.add(x)
        for sx, x, y, m5 in self.grounded_boxes:
            drawing.wire("metal5", "vss", x + sx * (m5 / 2 - 0.1), y - 2.0, sx * (edge + 0.1), y + 2.0)
        return edge

    def draw(self):
        self.plan()
        self.grid()
        self.channels()
        self.band()
        drawing = self.drawing

        # the vss line to the bars, drawn after the band knows the bars' place
        self.segments_vss = set()
        edge = self.edges()
        index = len(self.fields[-1]) - 1
        y = self.line_y[(-1, index)]
        xs = self.segments[(-1, index, 0)] | self.segments[(-1, index, 1)] | self.segments_vss
        drawing.wire("metal4", "vss", min(xs) - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2)

        # ports on the field lines
        for net, sx in (("plus", -1), ("minus", 1)):
            x = sx * (LINKS[0] + LINKS[1]) / 2
            drawing.label("metal4_label", net, x, self.line_y[self.find(net, x, 1)])
        drawing.label("metal4_label", "vss", 0.0, y)

        shorts = drawing.shorts()
        if shorts:
            for short in shorts[:10]:
                print(f"{self.name}: {short[1]} and {short[3]} too close on {short[0]} at {short[2]} {short[4]}")
            sys.exit(f"{self.name}: {len(shorts)} shorts or near misses")
        faults = mirror_faults(drawing.wires, TWIST + JOG + 1.0)
        if faults:
            for fault in faults[:10]:
                print(f"{self.name}: {fault[1]} on {fault[0]} has no mirror image near {fault[2]}")
            sys.exit(f"{self.name}: {len(faults)} pieces of wiring without a mirror image")
        return drawing


def main():
    failed = [views.write(Array(name).draw(), name, 1600) for name in CELLS]
    return 1 if any(failed) else 0


if __name__ == "__main__":
    sys.exit(main())
