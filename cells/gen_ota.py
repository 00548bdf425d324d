#!/usr/bin/env python3
"""Writes cells/ota.spice and cells/ota_in.spice.

ota_in is ota with a shorter degeneration and wider tails and loads. The
layout script (layout/ota.py) reads the same sizes, so run `make cells layout`
after changing one here. The netlists are committed, the GDS is not.
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# input pair, each side in two halves of its own well
PAIR_W = "4u"
PAIR_L = "5u"

# stacks, units kept at the fitted 10 um
TAIL_L = "10u"
TAIL_UNITS = 7
LOAD_L = "10u"
LOAD_UNITS = 12

# degeneration, each resistor two serpentine units in series
RES_W = "0.5u"
RES_UNITS = 2
RHIGH_B = 15
RPPD_B = 31

# per cell: tail and load widths, segment lengths of the degeneration units.
# a unit is written as the PCell draws it, segment l and bends b. the kit's
# model adds 0.68 um (rhigh) or 0.73 um (rppd) a bend, so two units make
# 667 and 1278 um a side in ota and 536 and 1027 um in ota_in
SIZES = {
    "ota": {
        "tail_w": "4u", "load_fixed_w": "2u", "load_trim_w": "0.5u",
        "rhigh_l": "20.21u", "rppd_l": "19.26u",
    },
    "ota_in": {
        "tail_w": "4.6u", "load_fixed_w": "2.3u", "load_trim_w": "0.575u",
        "rhigh_l": "16.12u", "rppd_l": "15.34u",
    },
}

# reasons printed beside the first device of each group
REASONS = {
    "pair": "two halves make 40 um2 a side for 1 mV of pair offset, moderate inversion keeps vsg in its window",
    "ota": {
        "tail": "7 x 40 um2 at gm/id near 6 for 1.8 mV, 100 nA",
        "load_fixed": "80 nA from vbn, 12 units for gm/id near 6",
        "load_trim": "20 nA from vcmfb, a fifth of the load keeps the cmfb line light",
        "degeneration": "2.16 Mohm rhigh and 0.65 Mohm rppd, G near 162 nS",
    },
    "ota_in": {
        "tail": "1.15 x the ota tail, 115 nA, so I R holds the range at cold with bcs passives",
        "load_fixed": "1.15 x the ota load, 92 nA from vbn",
        "load_trim": "1.15 x the ota trim, 23 nA from vcmfb",
        "degeneration": "1.74 Mohm rhigh and 0.52 Mohm rppd, G1 near 1.22 G for unity gain",
    },
}


def nodes_between(prefix, top, bottom, units):
    return [top] + [f"{prefix}_{k}" for k in range(1, units)] + [bottom]


def with_reason(lines, reason):
    if reason:
        lines[0] += f" ; {reason}"
    return lines


def stack(prefix, model, top, gate, bottom, bulk, width, length, units, reason=""):
    """Series stack of separate unit instances, top to bottom."""
    nodes = nodes_between(prefix, top, bottom, units)
    lines = [f"x{prefix}{k + 1} {nodes[k]} {gate} {nodes[k + 1]} {bulk} {model} w={width} l={length} ng=1"
             for k in range(units)]
    return with_reason(lines, reason)


def series(prefix, model, top, bottom, length, bends, reason=""):
    """Series chain of resistor units, named by letter."""
    nodes = nodes_between(prefix, top, bottom, RES_UNITS)
    lines = [f"x{prefix}{'abcdefgh'[k]} {nodes[k]} {nodes[k + 1]} vss {model} w={RES_W} l={length} b={bends}"
             for k in range(RES_UNITS)]
    return with_reason(lines, reason)


def cell(name):
    size = SIZES[name]
    reason = REASONS[name]
    out = [f".subckt {name} inp inn outp outn vbp vbn vcmfb vdd vss"]

    out.append("")
    out.append("* input pair, each well tied to the other source")
    out.append(f"xm1a1 outn inp sa sb sg13_hv_pmos w={PAIR_W} l={PAIR_L} ng=1 ; {REASONS['pair']}")
    out.append(f"xm1a2 outn inp sa sb sg13_hv_pmos w={PAIR_W} l={PAIR_L} ng=1")
    out.append(f"xm1b1 outp inn sb sa sg13_hv_pmos w={PAIR_W} l={PAIR_L} ng=1 ; matches xm1a")
    out.append(f"xm1b2 outp inn sb sa sg13_hv_pmos w={PAIR_W} l={PAIR_L} ng=1")

    out.append("")
    out.append("* degeneration, rhigh with an rppd section a side")
    out += series("ra1", "rhigh", "sa", "ra", size["rhigh_l"], RHIGH_B, reason["degeneration"])
    out += series("ra2", "rppd", "ra", "mid", size["rppd_l"], RPPD_B,
                  "a quarter of R, its +170 ppm/K offsets rhigh")
    out += series("rb2", "rppd", "rb", "mid", size["rppd_l"], RPPD_B)
    out += series("rb1", "rhigh", "sb", "rb", size["rhigh_l"], RHIGH_B)

    out.append("")
    out.append("* tails")
    out += stack("m3a", "sg13_hv_pmos", "vdd", "vbp", "sa", "vdd", size["tail_w"], TAIL_L, TAIL_UNITS,
                 reason["tail"])
    out += stack("m3b", "sg13_hv_pmos", "vdd", "vbp", "sb", "vdd", size["tail_w"], TAIL_L, TAIL_UNITS)

    out.append("")
    out.append("* loads, fixed part on vbn and trimmed part on vcmfb")
    for side, node in (("a", "outn"), ("b", "outp")):
        out += stack(f"m2{side}f", "sg13_hv_nmos", node, "vbn", "vss", "vss",
                     size["load_fixed_w"], LOAD_L, LOAD_UNITS,
                     reason["load_fixed"] if side == "a" else "")
        out += stack(f"m2{side}t", "sg13_hv_nmos", node, "vcmfb", "vss", "vss",
                     size["load_trim_w"], LOAD_L, LOAD_UNITS,
                     reason["load_trim"] if side == "a" else "")

    out.append(f".ends {name}")
    return out


def main():
    for name in SIZES:
        text = [f"* {name}: generated by cells/gen_ota.py, do not edit", ""] + cell(name)
        (HERE / f"{name}.spice").write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
