#!/usr/bin/env python3
"""Writes cells/cap_array1.spice and cells/cap_array2.spice.

Each array is a fixed floating part, a grounded part and six binary banks.
A bank unit is a floating cmim whose bottom plate is wired for good to one
side and whose top plate is switched to the other side (on) or to its own
side (off). layout/caps.py reads the netlists, so run `make cells layout`
after changing a size here. The netlists are committed, the GDS is not.
"""

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

BITS = 6
CMIM = 1.5e-3  # pF/um2, the kit's typical cap_cmim

# the bank unit is 2.9% of its node's whole fixed capacitance (array, cmfb
# sense, ota gates and drains, adc, wiring and the extracted plate fringe), so
# f(32) / f(63) keeps 1.45 and a code step stays under 3%
ARRAYS = {
    "cap_array1": {
        "node": "node 1",
        "unit_pf": 0.6429,
        "fixed_units": 26,
        "fixed_halves": False,
        "grounded_pf": 7.67,
    },
    "cap_array2": {
        "node": "node 2",
        "unit_pf": 0.873,
        "fixed_units": 30,
        "fixed_halves": True,
        "grounded_pf": 1.91,
    },
}

SWITCH = "sg13_hv_nmos w=1u l=0.45u ng=1"
SIDES = {"p": ("plus", "minus"), "n": ("minus", "plus")}


def side(pf):
    """Square cmim of pf picofarads, its side in um on the 5 nm grid."""
    return f"{round(math.sqrt(pf / CMIM) / 0.005) * 0.005:.3f}".rstrip("0").rstrip(".") + "u"


def cmim(name, top, bottom, pf, reason=None):
    size = side(pf)
    line = f"{name} {top} {bottom} cap_cmim w={size} l={size}"
    return f"{line} ; {reason}" if reason else line


def bank(k, unit):
    """Units of bank k, half with the bottom plate on each side, and the
    switch pair of each half."""
    count = 2 ** (k - 1) if k else 1
    pf = unit if k else unit / 2
    lines = [f"", f"* bank {k}, {2 ** k} unit{'s' if k else ''}"]
    for face, (own, other) in SIDES.items():
        top = f"t{k}{face}"
        for index in range(count):
            reason = None
            if index == 0 and face == "p":
                reason = "half a unit each way round" if k == 0 else f"{count} unit{'s' if count > 1 else ''} each way round"
            lines.append(cmim(f"xb{k}{face}{index}", top, own, pf, reason))
        switch_reason = "9.8 kohm at 1.75 V, ss, 0 C, 3.0 V" if k == 0 and face == "p" else None
        on = f"xs{k}{face}on {top} s{k} {other} vss {SWITCH}"
        lines.append(f"{on} ; {switch_reason}" if switch_reason else on)
        lines.append(f"xs{k}{face}off {top} sb{k} {own} vss {SWITCH}")
    return lines


def netlist(name, sizes):
    unit = sizes["unit_pf"]
    ports = ["plus", "minus"] + [f"s{k}" for k in range(BITS)] + [f"sb{k}" for k in range(BITS)] + ["vss"]
    lines = [f"* {name}: typed out by cells/gen_caps.py, drawn by layout/caps.py",
             f".subckt {name} {' '.join(ports)}", "",
             f"* {sizes['node']}, fixed floating part, half each way round"]
    half = sizes["fixed_units"] // 2
    for index in range(sizes["fixed_units"]):
        top, bottom = ("plus", "minus") if index < half else ("minus", "plus")
        reason = f"{sizes['fixed_units']} units of {unit:g} pF" if index == 0 else None
        lines.append(cmim(f"xf{index}", top, bottom, unit, reason))
    if sizes["fixed_halves"]:
        lines.append(cmim("xfhp", "plus", "minus", unit / 2, "and half a unit each way round"))
        lines.append(cmim("xfhn", "minus", "plus", unit / 2))

    lines += ["", f"* {sizes['node']}, grounded {sizes['grounded_pf']:g} pF a side in two halves"]
    for face in ("plus", "minus"):
        for index in range(2):
            reason = "common-mode pole of the cmfb loop" if face == "plus" and index == 0 else None
            lines.append(cmim(f"xg{face[0]}{index}", face, "vss", sizes["grounded_pf"] / 2, reason))

    for k in range(BITS):
        lines += bank(k, unit)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main():
    for name, sizes in ARRAYS.items():
        (HERE / f"{name}.spice").write_text(netlist(name, sizes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
