"""One batch ngspice run of a deck written into a folder, for the model's scripts."""

import re
import subprocess

FAILURES = re.compile(r"(?im)^\s*(error\b|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)")


class SpiceError(Exception):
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
