#!/usr/bin/env python3
"""Each block's shortest bench at the corner crossings, as a table in doc/design.rst.

    python3 tools/crossings.py

Runs `signoff sim crossings/CONFIG.toml BENCH --corner CORNER` for every pair,
four at a time, and copies the figures and row verdicts that signoff prints
into the table between the markers of doc/design.rst. A run that prints no
figures is written into the table as such, and the command then exits
non-zero.
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from doc_section import replace_between

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/channel.toml"
DOC = ROOT / "doc" / "design.rst"
START = ".. crossings table start"
END = ".. crossings table end"

BENCHES = ("ota_dc", "channel_ac", "cmfb_loop", "bias_start", "channel_wake", "trim", "level_up")
# benches of a block with a configuration of its own
CONFIGS = {"level_up": "crossings/level_up.toml"}
CORNERS = ("slow", "fast_3v0", "ff_wcs", "ss_bcs", "tt_wcs_cold", "ff_bcs_cold")
JOBS = 4

# the figures each bench contributes to the table
SHOWN = {
    "ota_dc": ("linear_range_v",),
    "channel_ac": ("cutoff_hz", "peaking_db", "range_low", "range_high"),
    "cmfb_loop": ("pm1_deg", "pm2_deg"),
    "bias_start": ("start_us", "final_na"),
    "channel_wake": ("wake_ms", "final_cm_v", "final_vdiff_v"),
    "trim": ("code", "trimmed_error_pct", "max_step_pct", "default_code"),
    "level_up": ("rise_delay_ns", "fall_delay_ns", "held_high_frac", "held_low_frac"),
}

# a figure printed more than once shows as its lowest and highest value
FIGURE = re.compile(r"^(?P<name>[A-Za-z_][\w.]*)=(?P<value>[-+0-9.eE]+?|nan|inf)(?:\.\.(?P<high>[-+0-9.eE]+))?$")
LOGGED = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>[-+]?\d[-+0-9.eE]*)\s*$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>[^:]+?)(?: on the [a-z ]+)?: ")


class RunError(Exception):
    pass


def parse(bench, corner, text):
    """Figures and row verdicts from the output of one signoff sim run."""
    head = f"{bench} {corner}:"
    lines = [line for line in text.splitlines() if line.startswith(head)]
    if len(lines) != 1:
        raise RunError(f"{bench} at {corner}: no line of figures")
    figures = {}
    # signoff shortens a long line to its first figures and "and N more"
    body = re.sub(r" and \d+ more$", "", lines[0][len(head):].strip())
    for item in body.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise RunError(f"{bench} at {corner}: {body[:200]}")
        try:
            low = float(match["value"])
            high = float(match["high"]) if match["high"] else low
        except ValueError:
            raise RunError(f"{bench} at {corner}: {item.strip()}") from None
        figures[match["name"]] = low if low == high else (low, high)
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if match:
            rows[match["row"]] = match["verdict"]
    return figures, rows


def simulate(config, bench, corner, folder, at=None):
    """Figures, row verdicts and an error text of one signoff sim run; the
    figures are None where the run printed none."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)]
    label = corner
    if at:
        command += ["--at", at]
        label = f"{corner} {at}"
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        figures, rows = parse(bench, label, result.stdout + result.stderr)
    except RunError as error:
        return None, {}, str(error)
    missing = set(SHOWN.get(bench, ())) - set(figures)
    if missing and not at:
        figures.update(logged(Path(folder), bench, corner, missing))
    return figures, rows, ""


def run(bench, corner):
    config = CONFIGS.get(bench, CONFIG)
    return (bench, corner, *simulate(config, bench, corner, ROOT / "build" / "crossings" / f"{bench}_{corner}"))


def value(figure):
    if isinstance(figure, tuple):
        return f"{figure[0]:.4g} to {figure[1]:.4g}"
    return f"{figure:.4g}"


def logged(folder, bench, corner, names):
    """Figures named in names that the bench's logs print as name = number,
    for those that signoff's shortened line leaves out."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / "spec" / bench / corner / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = LOGGED.match(line)
            if match and match["name"] in names:
                found.setdefault(match["name"], float(match["value"]))
    return found


def cell(shown_names, figures, rows, error):
    if figures is None:
        return "no figures: " + error.replace("|", "/")
    shown = [f"{name} {value(figures[name])}" for name in shown_names if name in figures]
    missing = [name for name in shown_names if name not in figures]
    shown += [f"{name} missing" for name in missing]
    verdicts = [f"{row} {verdict}" for row, verdict in sorted(rows.items())
                if verdict != "met" and not row.endswith("_stretch")]
    return ", ".join(shown + verdicts)


def table(results):
    header = ["bench"] + list(CORNERS)
    body = []
    for bench in BENCHES:
        line = [bench]
        for corner in CORNERS:
            figures, rows, error = results[bench, corner]
            line.append(cell(SHOWN[bench], figures, rows, error))
        body.append(line)
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + body:
        out.append("   * - " + line[0])
        out += [f"     - {entry}" for entry in line[1:]]
    return out


def write(doc, lines):
    replace_between(doc, START, END, lines, RunError)


def main():
    pairs = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(JOBS) as pool:
        found = list(pool.map(lambda pair: run(*pair), pairs))
    results = {(bench, corner): (figures, rows, error)
               for bench, corner, figures, rows, error in found}
    write(DOC, table(results))
    failed = [f"{bench} at {corner}: {error}" for bench, corner, figures, _, error in found
              if figures is None]
    for line in failed:
        print(line, file=sys.stderr)
    print(f"crossings: {len(pairs) - len(failed)} of {len(pairs)} runs gave figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
