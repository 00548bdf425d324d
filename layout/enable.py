"""Draws enable, its three inverters, from the kit's PCells with the sizes of cells/enable.spice."""

import sys

from draw import PAD, WIRE, Canvas, read_netlist, snap, um
import views

NAME = "enable"
# each inverter a column, nmos below, pmos above, from left to right in signal order
COLUMNS = (("xn1", "xp1"), ("xn2", "xp2"), ("xn3", "xp3"))

RAIL = 0.6         # height of the tie strips
ROW_N = 2.6        # bottom of the nmos actives, clear of the ptap strip
ROW_GAP = 3.0      # from the tallest nmos to the pmos, room for the enb track
COLUMN = 6.0       # from one inverter's nmos to the next one's
GATE_REACH = 1.2   # from a device's active to its gate contact


def sizes():
    """Each column's nmos and pmos (name, nets, PCell parameters) from the schematic, checked as inverters."""
    ports, devices = read_netlist(NAME)
    if ports != ["en", "enb", "enbuf", "vdd", "vss"]:
        sys.exit(f"{NAME}: ports {' '.join(ports)}, the drawing has en enb enbuf vdd vss")
    if set(devices) != {name for column in COLUMNS for name in column}:
        sys.exit(f"{NAME}: devices {' '.join(devices)}, the drawing has {' '.join(n for c in COLUMNS for n in c)}")
    columns = []
    for nmos, pmos in COLUMNS:
        (dn, gn, sn, bn), (dp, gp, sp, bp) = devices[nmos].nets, devices[pmos].nets
        if (devices[nmos].model, devices[pmos].model) != ("sg13_hv_nmos", "sg13_hv_pmos") \
                or dn != dp or gn != gp or (sn, bn, sp, bp) != ("vss", "vss", "vdd", "vdd") \
                or devices[nmos].params.get("ng") != 1 or devices[pmos].params.get("ng") != 1:
            sys.exit(f"{NAME}: {nmos} and {pmos} are not an inverter of one finger each")
        columns.append({"in": gn, "out": dn,
                        "n": {key: str(value) for key, value in devices[nmos].params.items()},
                        "p": {key: str(value) for key, value in devices[pmos].params.items()}})
    for driver, load in zip(columns, columns[1:]):
        if driver["out"] != load["in"]:
            sys.exit(f"{NAME}: {driver['out']} does not drive the next inverter")
    return columns


def draw():
    columns = sizes()
    drawing = Canvas(NAME)
    ceiling_n = ROW_N + max(um(column["n"]["l"]) for column in columns) + 0.68
    row_p = snap(ceiling_n + ROW_GAP)
    track = snap(ceiling_n + ROW_GAP / 2 - 0.2)
    x = 3.5
    lines = []
    for column in columns:
        wn, wp = um(column["n"]["w"]), um(column["p"]["w"])
        xn, xp = x, snap(x + wn / 2 - wp / 2)
        gate_x = min(xn, xp) - GATE_REACH
        n = drawing.pcell("nmosHV", column["n"], xn, ROW_N, turned=True)
        p = drawing.pcell("pmosHV", column["p"], xp, row_p, turned=True)
        n_low, n_high = sorted(n["metal1"], key=lambda box: box.bottom)
        p_low, p_high = sorted(p["metal1"], key=lambda box: box.bottom)
        middle = x + wn / 2

        # gates: a poly stub to a contact on the left of each device, one Metal1 line between them
        for device, left in ((n, xn), (p, xp)):
            active = device["activ"][-1]
            centre = (active.bottom + active.top) / 2
            drawing.box("poly", gate_x, centre - PAD / 2, left, centre + PAD / 2)
            drawing.gate_contact(gate_x, centre)
        n_centre = (n["activ"][-1].bottom + n["activ"][-1].top) / 2
        p_centre = (p["activ"][-1].bottom + p["activ"][-1].top) / 2
        drawing.box("metal1", gate_x - WIRE / 2, n_centre, gate_x + WIRE / 2, p_centre)

        # output: nmos drain straight up to the pmos drain
        drawing.box("metal1", middle - WIRE / 2, n_high.bottom, middle + WIRE / 2, p_low.top)

        # sources: nmos down to the ptap strip, pmos up to the ntap strip
        drawing.box("metal1", middle - WIRE / 2, 0.15, middle + WIRE / 2, n_low.top)
        lines.append({"gate": gate_x, "out": middle, "pmos_top": p_high, "p": p, "n": n})
        x += COLUMN

    # the ntap strip over the pmos, 1 um across, and the sources up to it
    tap_y = snap(max(line["pmos_top"].top for line in lines) + 1.0)
    right = snap(x - COLUMN + 3.0)
    drawing.pcell("ntap1", {"w": f"{right - 1.0:.3f}u", "l": "1u"}, 0.5, tap_y)
    for line in lines:
        drawing.box("metal1", line["out"] - WIRE / 2, line["pmos_top"].bottom, line["out"] + WIRE / 2, tap_y + 0.5)

    # each output to the next input on one Metal2 track
    for driver, load in zip(lines, lines[1:]):
        drawing.box("metal2", driver["out"] - WIRE / 2, track - WIRE / 2, load["gate"] + WIRE / 2, track + WIRE / 2)
        drawing.via1(driver["out"], track)
        drawing.via1(load["gate"], track)

    # wells and thick oxide: one well over the pmos and the ntap strip, thick oxide over both rows
    well = (0.5 - 1.0, row_p - 0.62, right - 0.5 + 1.0, tap_y + 1.0 + 1.0)
    drawing.box("nwell", *well)
    drawing.box("thick_oxide", well[0], ROW_N - 0.62, well[2], well[3])

    # the ptap strip under the nmos
    drawing.pcell("ptap1", {"w": f"{right + 1.0:.3f}u", "l": f"{RAIL}u"}, -1.0, 0.0)
    drawing.box("metal1", -1.0, 0.15, right, 0.45)

    # ports on metal in the top cell
    first, second, last = lines
    drawing.label("metal1_label", columns[0]["in"], first["gate"], first["n"]["activ"][-1].top)
    drawing.label("metal2_label", columns[1]["out"], (second["out"] + last["gate"]) / 2, track)
    drawing.label("metal1_label", columns[2]["out"], last["out"], track)
    drawing.label("metal1_label", "vdd", right / 2, tap_y + 0.5)
    drawing.label("metal1_label", "vss", right / 2, 0.3)
    return drawing


def main():
    return 1 if views.write(draw(), NAME, 400) else 0


if __name__ == "__main__":
    sys.exit(main())
