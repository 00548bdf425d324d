#!/usr/bin/env python3
"""Cutoff over temperature and supply with the code trimmed at 27 C and 3.3 V, as a table in doc/datasheet.rst.

    python3 tools/drift.py [--schematic] [--jobs N]

Runs the trim bench of records/drift.toml at tt, ss_wcs and ff_bcs, then
channel_ac at each of them with the code found, over every temperature and
supply of the table, and writes the cutoffs between the markers of
doc/datasheet.rst. A corner whose runs print no figures is written into the
table as such, and the command then exits non-zero.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from crossings import FIGURE, RunError
from doc_section import replace_between

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/drift.toml"
DOC = ROOT / "doc" / "datasheet.rst"
START = ".. drift table start"
END = ".. drift table end"

CORNERS = ("tt", "ss_wcs", "ff_bcs")
TEMPERATURES = (0, 27, 70)
SUPPLIES = (3.0, 3.3, 3.6)
TARGET = 300.0
LOWEST, HIGHEST = 0, 63


def figures_of(body, where):
    figures = {}
    for item in body.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise RunError(f"{where}: {body[:200]}")
        figures[match["name"]] = float(match["value"])
    return figures


def trim_result(corner, text):
    """Code and trimmed cutoff from the output of the trim bench at corner."""
    head = f"trim {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise RunError(f"trim at {corner}: no line of figures")
    figures = figures_of(lines[0][len(head):].strip(), f"trim at {corner}")
    if "code" not in figures or "trimmed_cutoff_hz" not in figures:
        raise RunError(f"trim at {corner}: no code or trimmed cutoff")
    code = figures["code"]
    if code != int(code) or not LOWEST <= code <= HIGHEST:
        raise RunError(f"trim at {corner}: code {code:g} is not one of {LOWEST} to {HIGHEST}")
    return int(code), figures["trimmed_cutoff_hz"]


def sweep_result(corner, code, text):
    """{(temperature, supply): cutoff} from the output of channel_ac at corner
    swept over the table's temperatures and supplies with code."""
    cutoffs = {}
    pattern = re.compile(rf"^channel_ac {re.escape(corner)} (?P<at>[^:]+): (?P<body>.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        try:
            at = dict(item.split("=") for item in match["at"].split())
            point = (float(at["temp"]), float(at["vdd"]))
            given = float(at["code"])
        except (KeyError, ValueError):
            raise RunError(f"channel_ac at {corner}: cannot read {match['at']!r}") from None
        if given != code:
            raise RunError(f"channel_ac at {corner}: ran code {given:g}, not {code}")
        if point in cutoffs:
            raise RunError(f"channel_ac at {corner}: two lines at {match['at']}")
        figures = figures_of(match["body"], f"channel_ac at {corner}")
        if "cutoff_hz" not in figures:
            raise RunError(f"channel_ac at {corner} {match['at']}: no cutoff")
        cutoffs[point] = figures["cutoff_hz"]
    wanted = {(float(temperature), supply) for temperature in TEMPERATURES for supply in SUPPLIES}
    missing = sorted(wanted - set(cutoffs))
    if missing:
        raise RunError(f"channel_ac at {corner}: no cutoff at {', '.join(f'{t:g} C {v:g} V' for t, v in missing)}")
    return {point: cutoffs[point] for point in sorted(wanted)}


def simulate(arguments, folder, jobs, schematic):
    command = ["signoff", "sim", CONFIG, *arguments, "--out", str(folder), "-j", str(jobs)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result.stdout + result.stderr


def run(corner, schematic):
    """Code, trimmed cutoff, cutoffs and an error text of one corner; the
    figures are None where a run printed none."""
    folder = ROOT / "build" / "drift"
    try:
        text = simulate(["trim", "--corner", corner], folder / f"trim_{corner}", 1, schematic)
        code, trimmed = trim_result(corner, text)
        at = ["--at", f"code={code}", "--at", "temp=" + ",".join(f"{t:g}" for t in TEMPERATURES),
              "--at", "vdd=" + ",".join(f"{v:g}" for v in SUPPLIES)]
        text = simulate(["channel_ac", "--corner", corner, *at], folder / f"channel_ac_{corner}", 1, schematic)
        return corner, code, trimmed, sweep_result(corner, code, text), ""
    except RunError as error:
        return corner, None, None, None, str(error)


def error_pct(cutoff):
    return (cutoff - TARGET) / TARGET * 100.0


def table(results, netlists):
    caption = f"Cutoff with the code trimmed at 27 C and 3.3 V, and its error against 300 Hz ({netlists})"
    out = [f".. list-table:: {caption}", "   :header-rows: 1", "", "   * - corner", "     - temperature"]
    out += [f"     - {supply:.1f} V" for supply in SUPPLIES]
    for corner, code, trimmed, cutoffs, error in results:
        for temperature in TEMPERATURES:
            label = f"{corner}, code {code}" if code is not None else corner
            out += [f"   * - {label}", f"     - {temperature} C"]
            for supply in SUPPLIES:
                if cutoffs is None:
                    out.append("     - no figures: " + error.replace("|", "/"))
                    continue
                cutoff = cutoffs[float(temperature), supply]
                out.append(f"     - {cutoff:.1f} Hz ({error_pct(cutoff):+.1f}%)")
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--schematic", action="store_true", help="the schematics even where there is a layout")
    parser.add_argument("--jobs", type=int, default=len(CORNERS), help="corners at a time")
    arguments = parser.parse_args()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda corner: run(corner, arguments.schematic), CORNERS))
    netlists = "schematic" if arguments.schematic else "extracted"
    replace_between(DOC, START, END, table(results, netlists), RunError)
    failed = [f"{corner}: {error}" for corner, _, _, cutoffs, error in results if cutoffs is None]
    for line in failed:
        print(line, file=sys.stderr)
    for corner, code, trimmed, cutoffs, _ in results:
        if cutoffs is not None:
            errors = [error_pct(cutoff) for cutoff in cutoffs.values()]
            print(f"{corner}: code {code}, {trimmed:.1f} Hz at 27 C and 3.3 V, "
                  f"{min(errors):+.2f}% to {max(errors):+.2f}% over the table")
    print(f"drift: {len(CORNERS) - len(failed)} of {len(CORNERS)} corners gave figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
