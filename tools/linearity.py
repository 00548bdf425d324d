#!/usr/bin/env python3
"""THD and gm of the modelled channel against input amplitude and input
common mode, and a long spectrum, at tt, slow and fast.

    python3 tools/linearity.py

Runs the bench model_linearity of records/channel.toml at each corner through
signoff sim, side by side, copies its records into build/records/linearity/
and writes the tables between the markers of doc/datasheet.rst. A corner
that fails is written into the table as failed, with its reason, and the
script then exits non-zero.
"""

import csv
import math
import shutil
import subprocess
import sys
from pathlib import Path

from doc_section import replace_between

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "records/channel.toml"
BENCH = "model_linearity"
CORNERS = ("tt", "slow", "fast")
FOLDER = ROOT / "build" / "records" / "linearity"
DOC = ROOT / "doc" / "datasheet.rst"
START = ".. linearity table start"
END = ".. linearity table end"

RECORDS = {
    "linearity.csv": ("amplitude_vpp", "thd_dbc", "gain_db", "gm_ratio"),
    "linearity_cm.csv": ("input_cm_v", "thd_dbc", "gain_db"),
    "spectrum.csv": ("order", "frequency_hz", "level_dbc"),
}
TARGETS = {"linearity.csv": "{corner}.csv", "linearity_cm.csv": "{corner}_cm.csv",
           "spectrum.csv": "{corner}_spectrum.csv"}


class RecordError(Exception):
    pass


def read_record(path, columns):
    """Rows of a record as dicts of floats; the header must name columns."""
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != tuple(columns):
        raise RecordError(f"{path}: header is not {','.join(columns)}")
    if len(rows) < 2:
        raise RecordError(f"{path}: no rows")
    out = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise RecordError(f"{path}:{number}: {len(row)} fields, {len(columns)} expected")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: not finite")
        out.append(dict(zip(columns, values)))
    return out


def grid(header, rows):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *rows]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return out


def tables(results):
    """Tables of THD and gm against amplitude, THD against input common mode,
    and the harmonics, one column a corner; a failed corner says why."""
    failed = [f"{corner}: failed, {reason}" for corner, reason in results.items() if isinstance(reason, str)]
    good = [corner for corner in CORNERS if not isinstance(results.get(corner), str) and corner in results]
    if not good:
        return [*failed, ""]
    first = results[good[0]]

    amplitude = [[f"{row['amplitude_vpp']:g}"] for row in first["linearity.csv"]]
    for corner in good:
        for line, row in zip(amplitude, results[corner]["linearity.csv"]):
            line += [f"{row['thd_dbc']:.1f}", f"{row['gm_ratio']:.4f}"]
    header = ["input (Vpp)", *[f"{name} {corner}" for corner in good for name in ("THD (dBc)", "gm/gm0")]]
    out = grid(header, amplitude) + [""]

    common = [[f"{row['input_cm_v']:.2f}"] for row in first["linearity_cm.csv"]]
    for corner in good:
        for line, row in zip(common, results[corner]["linearity_cm.csv"]):
            line += [f"{row['thd_dbc']:.1f}", f"{row['gain_db']:.3f}"]
    header = ["input common mode (V)", *[f"{name} {corner}" for corner in good for name in ("THD (dBc)", "gain (dB)")]]
    out += grid(header, common) + [""]

    harmonics = [[f"{row['order']:.0f}", f"{row['frequency_hz']:.0f}"] for row in first["spectrum.csv"] if row["order"] <= 9]
    for corner in good:
        levels = [row for row in results[corner]["spectrum.csv"] if row["order"] <= 9]
        for line, row in zip(harmonics, levels):
            line.append(f"{row['level_dbc']:.1f}")
    header = ["harmonic", "frequency (Hz)", *[f"level {corner} (dBc)" for corner in good]]
    out += grid(header, harmonics)
    if failed:
        out += ["", *failed]
    return out


def run_corners():
    FOLDER.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for corner in CORNERS:
        log = open(FOLDER / f"{corner}.log", "w")
        jobs[corner] = (subprocess.Popen(
            ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str(FOLDER / corner)],
            cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)
    results = {}
    for corner, (job, log) in jobs.items():
        job.wait()
        log.close()
        folder = FOLDER / corner / "spec" / BENCH / corner
        try:
            if job.returncode:
                raise RecordError(f"signoff sim exited with {job.returncode}, see {log.name}")
            results[corner] = {name: read_record(folder / name, columns) for name, columns in RECORDS.items()}
            for name, target in TARGETS.items():
                shutil.copy(folder / name, FOLDER / target.format(corner=corner))
        except RecordError as error:
            results[corner] = str(error)
    return results


def main():
    results = run_corners()
    lines = tables(results)
    replace_between(DOC, START, END, lines, RecordError)
    print("\n".join(lines))
    return 1 if any(isinstance(value, str) for value in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
