#!/usr/bin/env python3
"""Writes the channel with each common-mode loop cut, for benches/cmfb_loop.sp.

    python3 tools/open_loops.py [--channel cells/channel.spice] [--out build/loops/channel_open.spice]

The subcircuit channel_open is cells/channel.spice with the load-gate line
of each cmfb instance split between the cmfb and the OTAs it trims. The
cmfb side keeps the line's name and the OTA side is named LINE_load, and
both are added to the ports, so the loop bench closes each loop through its
probes. Every wire load and the clamp stay as the top level has them.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the load-gate pin of cmfb, counted from its first port
CMFB_LINE = 3
OTAS = ("ota", "ota_in")


class CutError(Exception):
    pass


def open_loops(text):
    """channel_open and the load-gate lines it cut, in order."""
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", "channel"]]
    ends = [number for number, line in enumerate(lines) if line.split() == [".ends", "channel"]]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise CutError("one .subckt channel with its .ends is needed")
    body = range(heads[0] + 1, ends[0])

    cut = []
    for number in body:
        fields = lines[number].split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "cmfb":
            if len(fields) != 10:
                raise CutError(f"a cmfb instance needs 8 pins: {lines[number]}")
            cut.append(fields[1 + CMFB_LINE])
    if not cut or len(set(cut)) != len(cut):
        raise CutError(f"the cmfb instances drive {len(cut)} lines, {len(set(cut))} of them distinct")

    loads = dict.fromkeys(cut, 0)
    for number in body:
        fields = lines[number].split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in OTAS:
            renamed = [f"{net}_load" if net in loads else net for net in fields[1:-1]]
            for net in set(fields[1:-1]) & loads.keys():
                loads[net] += 1
            lines[number] = " ".join([fields[0], *renamed, fields[-1]])
    unloaded = [net for net, count in loads.items() if count == 0]
    if unloaded:
        raise CutError(f"no OTA is trimmed by {', '.join(unloaded)}")

    ports = lines[heads[0]].split()[2:]
    lines[heads[0]] = " ".join([".subckt", "channel_open", *ports, *(name for net in cut for name in (net, f"{net}_load"))])
    lines[ends[0]] = ".ends channel_open"
    return "\n".join(lines[heads[0]:ends[0] + 1]) + "\n", cut


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--channel", default=str(ROOT / "cells" / "channel.spice"))
    parser.add_argument("--out", default=str(ROOT / "build" / "loops" / "channel_open.spice"))
    arguments = parser.parse_args()
    try:
        text, cut = open_loops(Path(arguments.channel).read_text())
    except (CutError, OSError) as error:
        print(f"open_loops: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* written by tools/open_loops.py from {Path(arguments.channel).name}, cut at {', '.join(cut)}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
