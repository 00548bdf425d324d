"""Decks built from the channel's benches, and one batch ngspice run of a deck
written into a folder, for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FAILURES = re.compile(r"(?im)^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)")


class SpiceError(Exception):
    pass


class RunError(Exception):
    pass


def run(deck, folder, name):
    """Writes folder/NAME.sp, runs it there and returns its log; a non-zero
    exit or an error line in the log raises SpiceError."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failure = FAILURES.search(text)
    if done.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {done.returncode}"
        raise SpiceError(f"ngspice on {path.name}: {reason}, see {log}")
    return text


# decks

def swap_channel(text, includes, top):
    """benches/channel_ac.sp with the channel's include replaced by includes
    and the channel instance on top.

    $ROOT is written out as the project's root, as signoff does in a plain
    deck, because a command bench's environment has no ROOT.
    """
    out = []
    instances = 0
    for line in text.splitlines():
        if re.match(r"(?i)^\.include\s+\S*cells/channel\.spice", line):
            out += [f'.include "{path}"' for path in includes]
            continue
        fields = line.split()
        if fields and fields[0].lower() == "xdut" and fields[-1] == "channel":
            line = " ".join(fields[:-1] + [top])
            instances += 1
        out.append(line.replace("$ROOT", str(ROOT)))
    if instances != 1:
        raise RunError(f"{instances} channel instances in the AC bench, 1 expected")
    return "\n".join(out) + "\n"


def bench_circuit(text, includes, top):
    """The circuit part of benches/channel_ac.sp, its title and everything
    before .control, with the channel swapped as in swap_channel."""
    head = text.split("\n.control", 1)[0]
    if head == text:
        raise RunError("the AC bench has no .control section")
    return swap_channel(head, includes, top)


def control(*lines):
    return "\n.control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lines) + "\n.endc\n.end\n"


def write_table(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def bench_environment(out):
    """$SIGNOFF_HEADER, $SIGNOFF_NETLIST and out of a command bench as a header,
    a netlist and a folder, or None after saying what is missing."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (header and netlist and out):
        print("SIGNOFF_HEADER, SIGNOFF_NETLIST and an output folder are needed", file=sys.stderr)
        return None
    return header, netlist, Path(out)
