"""Capacitances between nets of a flat extracted netlist.

Any line that can't be read raises ValueError, and so does a missing file or
one that ends before its .ends.
"""

import re
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)
ELEMENTS = set("bcdefghijklmqrsvwxyz")


def value(text):
    """A SPICE number such as 3.07e-15, 3.07f or 3.07fF."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def _lines(text):
    """Logical lines, continuations joined, each with the number of its first physical line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: a continuation with nothing before it")
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])
    return lines


def read(path):
    """Capacitors of the netlist, summed by the pair of nets they join: {frozenset((a, b)): farads}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    couplings = {}
    state = "before"
    for number, line in _lines(path.read_text()):
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and state == "before":
            state = "inside"
            continue
        if keyword == ".ends" and state == "inside":
            state = "done"
            continue
        if keyword.startswith(".") or state != "inside":
            raise ValueError(f"{path} line {number}: {line!r} is out of place")
        if keyword[0] not in ELEMENTS or len(fields) < 3:
            raise ValueError(f"{path} line {number}: {line!r} is no element")
        if keyword[0] != "c":
            continue

        # a wiring capacitance is written as a name, two nets and a value
        if len(fields) != 4:
            raise ValueError(f"{path} line {number}: {line!r} is not 'name net net value'")
        first, second = fields[1], fields[2]
        if first == second:
            raise ValueError(f"{path} line {number}: {line!r} joins a net to itself")
        farads = value(fields[3])
        if farads < 0:
            raise ValueError(f"{path} line {number}: {line!r} is negative")
        key = frozenset((first, second))
        couplings[key] = couplings.get(key, 0.0) + farads
    if state != "done":
        raise ValueError(f"{path} has no complete .subckt")
    return couplings


def between(couplings, first, second):
    """Total capacitance between two nets; both must appear in the netlist."""
    nets = set().union(*couplings) if couplings else set()
    for net in (first, second):
        if net not in nets:
            raise ValueError(f"no capacitor touches {net}")
    return couplings.get(frozenset((first, second)), 0.0)
