"""Extracts build/layout/clamp.gds into build/layout/clamp_extracted.spice.

Magic has no ESD device, so the diodes come from the kit's KLayout LVS deck
and the wiring capacitance from Magic, both run on the drawn GDS.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
GDS = ROOT / "build" / "layout" / "clamp.gds"
WORK = ROOT / "build" / "layout" / "clamp_extraction"
OUT = ROOT / "build" / "layout" / "clamp_extracted.spice"

# the deck writes an ESD diode as collector, base and emitter: the outer ring,
# the inner ring and the pad; the model's pins are VDD PAD VSS
PINS = {"diodevdd_2kv": (1, 2, 0), "diodevss_2kv": (0, 2, 1)}

DEVICE = re.compile(r"D\$\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+m=1")
CAPACITOR = re.compile(r"C\d+\s+(\S+)\s+(\S+)\s+(\d+(?:\.\d+)?(?:e-?\d+)?)f")

MAGIC_SCRIPT = """gds readonly true
gds read {gds}
load clamp
flatten clamp_flat
load clamp_flat
select top cell
extract do capacitance
extract do coupling
extract all
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


def run(command, log):
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=WORK, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode:
        sys.exit(f"clamp: {command[0]} stopped with {done.returncode}, see {log}")


def ports():
    for line in (ROOT / "cells" / "clamp.spice").read_text().splitlines():
        if line.lower().startswith(".subckt clamp "):
            return line.split()[2:]
    sys.exit("clamp: no .subckt clamp in cells/clamp.spice")


def devices(netlist, nets):
    """(model, VDD, PAD, VSS) of every device in the deck's netlist."""
    found = []
    for line in netlist.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*") or line.startswith((".SUBCKT", ".ENDS")):
            continue
        match = DEVICE.fullmatch(line)
        if not match or match[4] not in PINS:
            sys.exit(f"clamp: unread line of the deck's netlist: {line}")
        terminals = match.group(1, 2, 3)
        if not set(terminals) <= set(nets):
            sys.exit(f"clamp: a device on an unlabelled net: {line}")
        found.append((match[4], *(terminals[k] for k in PINS[match[4]])))
    if len(found) != 4:
        sys.exit(f"clamp: the deck found {len(found)} ESD diodes, not 4")
    return found


def capacitors(netlist):
    """(net, net, fF) of every capacitor in Magic's netlist."""
    found = []
    for line in netlist.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*") or line == ".end":
            continue
        match = CAPACITOR.fullmatch(line)
        if not match:
            sys.exit(f"clamp: unread line of Magic's netlist: {line}")
        found.append((match[1], match[2], float(match[3])))
    if not found:
        sys.exit("clamp: Magic found no capacitance")
    return found


def main():
    if not GDS.exists():
        sys.exit(f"clamp: {GDS} is missing, run layout/clamp.py first")
    WORK.mkdir(parents=True, exist_ok=True)
    nets = ports()

    run(["klayout", "-b", "-r", str(KIT / "klayout" / "tech" / "lvs" / "sg13g2.lvs"),
         "-rd", f"input={GDS}", "-rd", "topcell=clamp", "-rd", f"target_netlist={WORK / 'deck.cir'}",
         "-rd", f"report={WORK / 'deck.lvsdb'}", "-rd", f"log={WORK / 'deck_rules.log'}", "-rd", "run_mode=flat",
         "-rd", "thr=1", "-rd", "net_only=true", "-rd", "no_simplify=true", "-rd", "top_lvl_pins=true"],
        WORK / "deck.log")
    (WORK / "magic.tcl").write_text(MAGIC_SCRIPT.format(gds=GDS, out=WORK / "magic.spice"))
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "magic" / "ihp-sg13g2.magicrc"),
         str(WORK / "magic.tcl")], WORK / "magic.log")

    lines = ["* clamp: written by layout/extract_clamp.py from build/layout/clamp.gds",
             f".subckt clamp {' '.join(nets)}"]
    for k, (model, vdd, pad, vss) in enumerate(devices(WORK / "deck.cir", nets), 1):
        lines.append(f"xd{k} {vdd} {pad} {vss} {model}")
    for k, (first, second, value) in enumerate(capacitors(WORK / "magic.spice"), 1):
        lines.append(f"c{k} {first} {second} {value}f")
    lines.append(".ends clamp")
    OUT.write_text("\n".join(lines) + "\n")
    print(f"clamp: wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
