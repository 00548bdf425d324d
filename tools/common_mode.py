#!/usr/bin/env python3
"""Cutoff, THD and wake-up with the input common mode 0.2 V either side of vcm, as a table in doc/datasheet.rst.

    python3 tools/common_mode.py

Runs `signoff sim signoff/channel.toml BENCH --corner CORNER --at vicm=LEVEL`
on the extracted channel for every bench, corner and level, four at a time,
and copies the figures and row verdicts into the table between the markers of
doc/datasheet.rst. A run that prints no figures is written into the table as
such, and the command then exits non-zero.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import RunError, cell, simulate
from doc_section import replace_between

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/channel.toml"
DOC = ROOT / "doc" / "datasheet.rst"
START = ".. common mode table start"
END = ".. common mode table end"

SHOWN = {
    "channel_ac": ("cutoff_hz", "peaking_db"),
    "channel_thd": ("thd_dbc",),
    "channel_wake": ("wake_ms", "final_cm_v", "final_vdiff_v"),
}
CORNERS = ("slow", "fast")
LEVELS = (1.3, 1.7)
JOBS = 4


def run(bench, corner, level):
    folder = ROOT / "build" / "common_mode" / f"{bench}_{corner}_{level:g}"
    return (bench, corner, level, *simulate(CONFIG, bench, corner, folder, f"vicm={level:g}"))


def table(results):
    columns = [(corner, level) for corner in CORNERS for level in LEVELS]
    out = [".. list-table::", "   :header-rows: 1", "", "   * - bench"]
    out += [f"     - {corner}, {level:g} V" for corner, level in columns]
    for bench in SHOWN:
        out.append(f"   * - {bench}")
        out += [f"     - {cell(SHOWN[bench], *results[bench, corner, level])}" for corner, level in columns]
    return out


def main():
    runs = [(bench, corner, level) for bench in SHOWN for corner in CORNERS for level in LEVELS]
    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(lambda item: run(*item), runs))
    results = {(bench, corner, level): (figures, rows, error)
               for bench, corner, level, figures, rows, error in found}
    replace_between(DOC, START, END, table(results), RunError)
    failed = [f"{bench} at {corner}, vicm {level:g} V: {error}"
              for bench, corner, level, figures, _, error in found if figures is None]
    for line in failed:
        print(line, file=sys.stderr)
    print(f"common_mode: {len(runs) - len(failed)} of {len(runs)} runs gave figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
