"""Draws level_up from the kit's PCells with the sizes of cells/level_up.spice.

The latch is drawn as two mirrored halves about the input inverter, o on the
left and ob on the right. Every net has a written Metal2 track between the
nmos and pmos rows; o and ob need two, since each crosses to the other half.
"""

import sys

from draw import PAD, PITCH, WIRE, Canvas, read_netlist, snap, um
import views

NAME = "level_up"
PORTS = ["i", "en", "rst", "set", "o", "ob", "vddd", "vdd", "vss"]

# each half: its output, the other output, its input, its default and its stack node
HALVES = {
    -1: {"out": "o", "other": "ob", "input": "ib", "default": "rst", "stack": "do",
         "pull_up": "xpo", "keeper": "xko", "input_device": "xno", "enable": "xeo", "reset": "xro"},
    1: {"out": "ob", "other": "o", "input": "i", "default": "set", "stack": "db",
        "pull_up": "xpb", "keeper": "xkb", "input_device": "xnb", "enable": "xeb", "reset": "xsb"},
}
# tracks of the channel, counted up from the nmos row
TRACKS = {"en": 0, "o": 1, "ob": 2, "ib": 3, "i": 3, "rst": 4, "set": 4}

RAIL = 0.6          # height of the ptap strip
ROW_N = 2.6         # bottom of the nmos actives, clear of the ptap strip
GATE_REACH = 1.2    # from a device's active to its gate contact
STACK_GAP = 0.5     # between the enable device and the input device above it
LATCH = 5.6         # from the axis to the middle of each latch inverter
WELL_REACH = 1.8    # from the middle of a tap to its well's edge
TAP = 1.0           # side of an ntap


def sizes():
    """PCell parameters of every device, checked against the drawing's plan."""
    ports, devices = read_netlist(NAME)
    if ports != PORTS:
        sys.exit(f"{NAME}: ports {' '.join(ports)}, the drawing has {' '.join(PORTS)}")
    plan = {"xni": (("ib", "i", "vss", "vss"), "sg13_hv_nmos"),
            "xpi": (("ib", "i", "vddd", "vddd"), "sg13_hv_pmos")}
    for half in HALVES.values():
        out, other, stack = half["out"], half["other"], half["stack"]
        plan[half["pull_up"]] = ((out, other, "vdd", "vdd"), "sg13_hv_pmos")
        plan[half["keeper"]] = ((out, other, "vss", "vss"), "sg13_hv_nmos")
        plan[half["input_device"]] = ((out, half["input"], stack, "vss"), "sg13_hv_nmos")
        plan[half["enable"]] = ((stack, "en", "vss", "vss"), "sg13_hv_nmos")
        plan[half["reset"]] = ((out, half["default"], "vss", "vss"), "sg13_hv_nmos")
    if set(devices) != set(plan):
        sys.exit(f"{NAME}: devices {' '.join(devices)}, the drawing has {' '.join(plan)}")
    params = {}
    for name, (nets, model) in plan.items():
        device = devices[name]
        if (device.nets, device.model) != (nets, model) or device.params.get("ng") != 1:
            sys.exit(f"{NAME}: the drawing needs {name} {' '.join(nets)} {model} with one finger")
        params[name] = {key: str(value) for key, value in device.params.items()}
    for role in ("pull_up", "keeper", "input_device", "enable", "reset"):
        if params[HALVES[-1][role]] != params[HALVES[1][role]]:
            sys.exit(f"{NAME}: {HALVES[-1][role]} and {HALVES[1][role]} differ, so the halves cannot mirror")
    return params


class Drawing(Canvas):
    """A canvas about a vertical axis: u is the distance from the axis, side -1 left and 1 right."""

    def __init__(self, name, axis):
        super().__init__(name)
        self.axis = axis

    def x(self, side, u):
        return self.axis + side * u

    def device(self, pcell, params, side, inner, y):
        """A turned device whose edge nearer the axis lies at inner; returns its
        lower and upper Metal1 strips, its gate's middle height and its x span."""
        width = um(params["w"])
        left = self.x(side, inner) if side > 0 else self.x(side, inner) - width
        shapes = self.pcell(pcell, params, left, y, turned=True)
        low, high = sorted(shapes["metal1"], key=lambda box: box.bottom)
        return low, high, (low.top + high.bottom) / 2, (left, left + width)

    def gate(self, span, middle, pad_x):
        """A poly stub from a device's gate to a contact at pad_x."""
        near = span[0] if pad_x < span[0] else span[1]
        self.box("poly", pad_x, middle - PAD / 2, near, middle + PAD / 2)
        self.gate_contact(pad_x, middle)

    def line(self, x, y1, y2):
        self.box("metal1", x - WIRE / 2, y1, x + WIRE / 2, y2)

    def track(self, y, x1, x2):
        self.box("metal2", x1 - WIRE / 2, y - WIRE / 2, x2 + WIRE / 2, y + WIRE / 2)

    def tap(self, x, y):
        """An ntap of TAP a side centred on x with its bottom at y; returns its middle height."""
        self.pcell("ntap1", {"w": f"{TAP}u", "l": f"{TAP}u"}, x - TAP / 2, y)
        return y + TAP / 2


def draw():
    params = sizes()
    height = {name: um(values["l"]) + 0.68 for name, values in params.items()}
    width = {name: um(values["w"]) for name, values in params.items()}
    left = HALVES[-1]

    # places from the axis: latch inverter, input stack, default device
    stack_inner = LATCH + width[left["keeper"]] / 2 + 2.0
    stack_width = max(width[left["input_device"]], width[left["enable"]])
    enable_inner = stack_inner + (stack_width - width[left["enable"]]) / 2
    enable_pad = stack_inner + stack_width + GATE_REACH
    reset_inner = snap(enable_pad + PAD / 2 + 0.8)
    reset_pad = reset_inner + width[left["reset"]] + GATE_REACH
    half_width = snap(reset_pad + PAD / 2 + 1.0)
    drawing = Drawing(NAME, half_width)

    # heights: nmos row, channel, pmos row, taps
    input_y = snap(ROW_N + height[left["enable"]] + STACK_GAP)
    n_top = max(ROW_N + height[name] for name in ("xni", left["keeper"], left["enable"], left["reset"]))
    n_top = max(n_top, input_y + height[left["input_device"]])
    track_y = {net: snap(n_top + 1.0 + k * PITCH) for net, k in TRACKS.items()}
    row_p = snap(max(track_y.values()) + 1.5)
    vdd_tap = snap(row_p + height[left["pull_up"]] + 0.6)
    vddd_tap = snap(row_p + height["xpi"] + 0.6)
    top = vdd_tap + TAP + WELL_REACH - TAP / 2

    # vias onto each track: net -> x of each via
    vias = {net: [] for net in TRACKS}

    # input inverter on the axis, gate contacts right of it
    axis = drawing.axis
    inverter = width["xni"] / 2
    n_low, n_high, n_middle, n_span = drawing.device("nmosHV", params["xni"], 1, -inverter, ROW_N)
    p_low, p_high, p_middle, p_span = drawing.device("pmosHV", params["xpi"], 1, -inverter, row_p)
    inverter_pad = axis + inverter + GATE_REACH
    drawing.gate(n_span, n_middle, inverter_pad)
    drawing.gate(p_span, p_middle, inverter_pad)
    drawing.line(inverter_pad, n_middle, p_middle)
    drawing.line(axis, n_high.bottom, p_low.top)
    drawing.line(axis, RAIL / 2, n_low.top)
    vddd_middle = drawing.tap(axis, vddd_tap)
    drawing.line(axis, p_high.bottom, vddd_middle)
    vias["ib"].append(axis)
    vias["i"].append(inverter_pad)

    for side, half in HALVES.items():
        # latch inverter: keeper below, pull-up above, gates on the side of the axis
        middle_x = drawing.x(side, LATCH)
        inner = LATCH - width[half["keeper"]] / 2
        k_low, k_high, k_middle, k_span = drawing.device("nmosHV", params[half["keeper"]], side, inner, ROW_N)
        inner = LATCH - width[half["pull_up"]] / 2
        u_low, u_high, u_middle, u_span = drawing.device("pmosHV", params[half["pull_up"]], side, inner, row_p)
        latch_pad = drawing.x(side, LATCH - GATE_REACH - width[half["keeper"]] / 2)
        drawing.gate(k_span, k_middle, latch_pad)
        drawing.gate(u_span, u_middle, latch_pad)
        drawing.line(latch_pad, k_middle, u_middle)
        drawing.line(middle_x, k_high.bottom, u_low.top)
        drawing.line(middle_x, RAIL / 2, k_low.top)
        vias[half["other"]].append(latch_pad)
        vias[half["out"]].append(middle_x)

        # the pull-up's source to its tap, the tap in its own well
        tap_middle = drawing.tap(middle_x, vdd_tap)
        drawing.line(middle_x, u_high.bottom, tap_middle)
        drawing.box("nwell", middle_x - WELL_REACH, row_p - 0.62, middle_x + WELL_REACH, top)

        # input stack: enable device below, input device above, joined in the middle
        stack_x = drawing.x(side, stack_inner + stack_width / 2)
        e_low, e_high, e_middle, e_span = drawing.device("nmosHV", params[half["enable"]], side, enable_inner, ROW_N)
        inner = stack_inner + (stack_width - width[half["input_device"]]) / 2
        i_low, i_high, i_middle, i_span = drawing.device("nmosHV", params[half["input_device"]], side, inner, input_y)
        drawing.line(stack_x, e_high.bottom, i_low.top)
        drawing.line(stack_x, RAIL / 2, e_low.top)
        drawing.line(stack_x, i_high.bottom, track_y[half["out"]])
        vias[half["out"]].append(stack_x)
        input_pad = drawing.x(side, stack_inner - GATE_REACH)
        drawing.gate(i_span, i_middle, input_pad)
        drawing.line(input_pad, i_middle, track_y[half["input"]])
        vias[half["input"]].append(input_pad)
        enable_x = drawing.x(side, enable_pad)
        drawing.gate(e_span, e_middle, enable_x)
        drawing.line(enable_x, e_middle, track_y["en"])
        vias["en"].append(enable_x)

        # default device, gate contact on the outer side
        reset_x = drawing.x(side, reset_inner + width[half["reset"]] / 2)
        r_low, r_high, r_middle, r_span = drawing.device("nmosHV", params[half["reset"]], side, reset_inner, ROW_N)
        drawing.line(reset_x, RAIL / 2, r_low.top)
        drawing.line(reset_x, r_high.bottom, track_y[half["out"]])
        vias[half["out"]].append(reset_x)
        default_x = drawing.x(side, reset_pad)
        drawing.gate(r_span, r_middle, default_x)
        drawing.line(default_x, r_middle, track_y[half["default"]])
        vias[half["default"]].append(default_x)

    # tracks; o and ob, rst and set and en reach the edges, i the right edge
    edges = {"o": 0.0, "rst": 0.0, "ob": 2 * half_width, "set": 2 * half_width, "i": 2 * half_width}
    for net, xs in vias.items():
        y = track_y[net]
        ends = xs + ([edges[net]] if net in edges else []) + ([0.0, 2 * half_width] if net == "en" else [])
        drawing.track(y, min(ends), max(ends))
        for x in xs:
            drawing.via1(x, y)

    # wells, taps and thick oxide
    drawing.box("nwell", axis - WELL_REACH, row_p - 0.62, axis + WELL_REACH, vddd_tap + TAP + WELL_REACH - TAP / 2)
    tap_y = vdd_tap + TAP / 2
    drawing.box("metal1", drawing.x(-1, LATCH), tap_y - WIRE / 2, drawing.x(1, LATCH), tap_y + WIRE / 2)
    drawing.box("thick_oxide", 0.5, ROW_N - 0.62, 2 * half_width - 0.5, top)
    drawing.pcell("ptap1", {"w": f"{2 * half_width:.3f}u", "l": f"{RAIL}u"}, 0.0, 0.0)
    drawing.box("metal1", 0.0, 0.15, 2 * half_width, 0.45)

    # ports on metal in the top cell
    for net in ("o", "rst", "en"):
        drawing.label("metal2_label", net, 0.5, track_y[net])
    for net in ("ob", "set", "i"):
        drawing.label("metal2_label", net, 2 * half_width - 0.5, track_y[net])
    drawing.label("metal1_label", "vdd", axis, tap_y)
    drawing.label("metal1_label", "vddd", axis, vddd_middle)
    drawing.label("metal1_label", "vss", axis, RAIL / 2)
    return drawing


def main():
    return 1 if views.write(draw(), NAME, 500) else 0


if __name__ == "__main__":
    sys.exit(main())
