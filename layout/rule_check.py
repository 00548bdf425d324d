import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layer numbers as in the kit's klayout/tech/drc/rule_decks/layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
TOPMETAL2 = (134, 0)

# limits from the kit's sg13g2_tech_default.json (LU_b, M1_e, M1_f, Mn_e, Mn_f, TM2_bR)
TIE_REACH = 20.0
SPACING = [
    # rule, layer, space, width above, run above (um)
    ("M1.e", (8, 0), 0.22, 0.3, 1.0),
    ("M1.f", (8, 0), 0.6, 10.0, 10.0),
    *[(f"M{number}.{letter}", layer, space, width, run)
      for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))
      for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))],
    ("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
]
RULES = ["LU.b"] + [rule for rule, *_ in SPACING]

# the drawn circle has its corners on the radius, so a tie's reach is never overstated
CIRCLE_POINTS = 256


@dataclass(frozen=True)
class Finding:
    rule: str
    value: float
    box: db.DBox


def load(gds, cell=None):
    path = Path(gds)
    if not path.is_file():
        raise FileNotFoundError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"no cell {cell} in {path}")
    if top.bbox().empty():
        raise ValueError(f"cell {top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def reach(ties, distance, dbu):
    radius = distance / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
                         for step in range(CIRCLE_POINTS)])
    return (ties.minkowski_sum(circle) + ties).merged()


def farthest(part, ties, dbu):
    if ties.is_empty():
        return math.inf

    def covered(distance):
        return (part - reach(ties, distance, dbu)).is_empty()

    low, high = TIE_REACH, 2 * TIE_REACH
    while not covered(high):
        low, high = high, 2 * high
    while high - low > 0.002:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    digisub = region(layout, top, DIGISUB)

    # pwell, nactiv, nact_fet and ptap as derived in the kit's ihp-sg13g2.drc
    pwell = (db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK)
             - region(layout, top, NWELL) - (digisub - digisub.sized(-1)))
    nplus = (activ - (psd + region(layout, top, NSD_BLOCK))) & pwell

    # a tie must carry a Cont, as the hard ties of the kit's sg13g2_maximal.drc
    ties = ((activ & psd) & pwell).interacting(region(layout, top, CONT))

    findings = []
    for part in (nplus - reach(ties, TIE_REACH, dbu)).each_merged():
        value = farthest(db.Region(part), ties, dbu)
        findings.append(Finding("LU.b", round(value, 3), part.bbox().to_dtype(dbu)))
    return findings


def wide_spacing(layout, top, rule, layer, space, width, run):
    dbu = layout.dbu
    metal = region(layout, top, layer)
    lines = metal - region(layout, top, IND) if layer == TOPMETAL2 else metal

    # as the kit's deck: lines survive an undersize by half the width only where wider
    half = round(width / 2 / dbu)
    wide_edges = lines.sized(-half).sized(half).edges()

    # The kit's deck separates metal from its own wide part and so misses the gap between
    # two wide lines, which each wide outline shields. Space is checked on metal alone here
    # and kept where a wide outline runs along the gap for more than the run limit.
    run_dbu = round(run / dbu)
    pairs = metal.space_check(round(space / dbu), False, db.Region.Projection)

    findings = []
    for pair in pairs.each():
        sides = (db.Edges([pair.first]) & wide_edges) + (db.Edges([pair.second]) & wide_edges)
        if any(edge.length() > run_dbu for edge in sides.each()):
            findings.append(Finding(rule, round(pair.distance() * dbu, 4), pair.bbox().to_dtype(dbu)))
    return findings


def check(gds, cell=None):
    layout, top = load(gds, cell)
    results = {"LU.b": latchup(layout, top)}
    for rule, *limits in SPACING:
        results[rule] = wide_spacing(layout, top, rule, *limits)
    return results


def worst(findings):
    if not findings:
        return None
    if findings[0].rule == "LU.b":
        return max(findings, key=lambda finding: finding.value)
    return min(findings, key=lambda finding: finding.value)


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: rule_check.py GDS [CELL]", file=sys.stderr)
        return 2
    try:
        results = check(*arguments)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for rule in RULES:
        findings = results[rule]
        line = f"{rule} {len(findings)}"
        if findings:
            highest = worst(findings)
            line += f" worst {highest.value:.3f} um at {highest.box}"
        print(line)
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
