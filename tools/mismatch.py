#!/usr/bin/env python3
"""Offset, cutoff and output common mode over 200 mismatch samples at tt.

    python3 tools/mismatch.py

Runs channel_offset with 200 fixed-seed samples through signoff sim at the
default code, and with 30 at each end of the code, reads the figures each
sample printed, and writes their statistics into the table between the
markers of doc/design.rst.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

from doc_section import replace_between

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/channel.toml"
BENCH = "channel_offset"
SAMPLES = 200
# the offset at both ends of the code, once
END_CODES = (0, 63)
END_SAMPLES = 30
FOLDER = ROOT / "build" / "mismatch"
DOC = ROOT / "doc" / "design.rst"
START = ".. mismatch table start"
END = ".. mismatch table end"

FIGURES = (("offset_mv", "offset", "mV"), ("cutoff_hz", "cutoff", "Hz"), ("cm_out_v", "output common mode", "V"))
NAMES = {name for name, _, _ in FIGURES}
PRINTED = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")

# two-sided 95%
Z_975 = 1.959964


class SampleError(Exception):
    pass


def read_sample(log):
    if not log.is_file():
        raise SampleError(f"{log}: missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match["name"] in NAMES:
            try:
                value = float(match["value"])
            except ValueError:
                raise SampleError(f"{log}: {line.strip()}") from None
            if not math.isfinite(value):
                raise SampleError(f"{log}: {line.strip()}")
            found[match["name"]] = value
    missing = [name for name, _, _ in FIGURES if name not in found]
    if missing:
        raise SampleError(f"{log}: no {', '.join(missing)}")
    return found


def chi2_quantile(probability, freedom):
    """Wilson-Hilferty, within 0.1% of the tables for 20 degrees of freedom or more."""
    z = Z_975 if probability > 0.5 else -Z_975
    if abs(probability - 0.975) > 1e-9 and abs(probability - 0.025) > 1e-9:
        raise ValueError("only the 95% two-sided quantiles are tabled here")
    term = 2.0 / (9.0 * freedom)
    return freedom * (1.0 - term + z * math.sqrt(term)) ** 3


def statistics(values):
    count = len(values)
    if count < 20:
        raise SampleError(f"{count} samples, at least 20 are needed")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    low = sigma * math.sqrt((count - 1) / chi2_quantile(0.975, count - 1))
    high = sigma * math.sqrt((count - 1) / chi2_quantile(0.025, count - 1))
    return {"count": count, "mean": mean, "sigma": sigma, "low": low, "high": high,
            "min": min(values), "max": max(values)}


def table(samples, ends):
    """Statistics of every figure at the default code, and of the offset at
    each end of the code; ends maps a code to its samples."""
    out = [".. list-table::", "   :header-rows: 1", "",
           "   * - figure", "     - samples", "     - mean", "     - sigma", "     - sigma, 95% interval",
           "     - lowest", "     - highest"]
    groups = [(f"{label} ({unit})", [sample[name] for sample in samples]) for name, label, unit in FIGURES]
    groups += [(f"offset at code {code} (mV)", [sample["offset_mv"] for sample in found])
               for code, found in ends.items()]
    for label, values in groups:
        stats = statistics(values)
        out += [f"   * - {label}", f"     - {stats['count']}", f"     - {stats['mean']:.4g}",
                f"     - {stats['sigma']:.4g}", f"     - {stats['low']:.4g} to {stats['high']:.4g}",
                f"     - {stats['min']:.4g}", f"     - {stats['max']:.4g}"]
    return out


def write(doc, lines):
    replace_between(doc, START, END, lines, SampleError)


def sample(config, count, folder, at=None):
    """Runs channel_offset with count samples at tt and returns their run folders' parent."""
    command = ["signoff", "sim", config, BENCH, "--corner", "tt", "--samples", str(count), "--out", str(folder)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    return result.returncode, folder / "spec" / BENCH


def main():
    code, runs = sample(CONFIG, SAMPLES, FOLDER)
    if code:
        return code
    samples = [read_sample(runs / f"tt_sample_{index}" / "run.log") for index in range(1, SAMPLES + 1)]

    at = "code=" + ",".join(str(end) for end in END_CODES)
    code, runs = sample(CONFIG, END_SAMPLES, FOLDER.with_name("mismatch_ends"), at)
    if code:
        return code
    ends = {end: [read_sample(runs / f"tt_code_{end:.1f}_sample_{index}" / "run.log")
                  for index in range(1, END_SAMPLES + 1)] for end in END_CODES}

    lines = table(samples, ends)
    write(DOC, lines)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
