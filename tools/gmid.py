#!/usr/bin/env python3
"""gm/ID tables of sg13_hv_nmos and sg13_hv_pmos at the tt, ss and ff corners.

Writes build/gmid/<device>_<corner>.csv and prints the slope factor and the
operating points at the currents the design uses. For the PMOS, vgs and id
are magnitudes.
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gmid"

DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
CORNERS = {"tt": ("mos_tt", 27.0), "ss": ("mos_ss", 0.0), "ff": ("mos_ff", 70.0)}

WIDTHS = (0.5, 1.6, 2.0, 4.0, 8.0)
LENGTHS = (5.0, 10.0)
STACK_LENGTH = 10.0
STACK_UNITS = (7, 12)

VDS = 1.0
VGS_STOP = 3.0
VGS_STEP = 0.002
CURRENTS = (20e-9, 80e-9, 100e-9, 200e-9)
DENSITY_FLOOR = 100e-12

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def sizes():
    """(w, l, units) in um, single devices first, then the stacks."""
    found = [(w, l, 1) for l in LENGTHS for w in WIDTHS]
    found += [(w, STACK_LENGTH, units) for units in STACK_UNITS for w in WIDTHS]
    return found


def size_label(w, l, units):
    text = f"w={w:g}u l={l:g}u"
    return text if units == 1 else f"{text} x{units}"


def deck(device, corner):
    library, temp = CORNERS[corner]
    lines = [f"gm/ID sweep of {device} at {corner}",
             f".lib cornerMOShv.lib {library}",
             f".temp {temp:g}",
             ".options num_threads=1",
             ""]

    # the pmos deck is mirrored about ground, so the sweep stays positive
    if device == "sg13_hv_nmos":
        lines += ["vg g 0 0", f"vd d 0 {VDS:g}"]
    else:
        lines += ["vg 0 g 0", f"vd 0 d {VDS:g}"]

    # the current is probed at the source end, so drain junction leakage stays out of the tables
    probes = []
    for index, (w, l, units) in enumerate(sizes(), start=1):
        lines.append("")
        nodes = ["d"] + [f"n{index}_{k}" for k in range(1, units)] + [f"s{index}"]
        for k in range(units):
            lines.append(f"xm{index}_{k + 1} {nodes[k]} g {nodes[k + 1]} 0 {device} "
                         f"w={w:g}u l={l:g}u ng=1")
        lines.append(f"vs{index} s{index} 0 0")
        probes.append(f"i(vs{index})")

    lines += ["",
              ".control",
              f"dc vg 0 {VGS_STOP:g} {VGS_STEP:g}",
              "set wr_singlescale",
              "set wr_vecnames",
              f"wrdata {device}_{corner}.dat " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def simulate(device, corner, environment):
    """Runs one deck; returns an error message or None."""
    name = f"{device}_{corner}"
    data = BUILD / f"{name}.dat"
    data.unlink(missing_ok=True)
    (BUILD / f"{name}.csv").unlink(missing_ok=True)
    (BUILD / f"{name}.sp").write_text(deck(device, corner))

    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=BUILD, env=environment,
                              capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        return f"{name}: ngspice did not run ({error})"
    log = done.stdout + done.stderr
    (BUILD / f"{name}.log").write_text(log)

    if done.returncode != 0:
        return f"{name}: ngspice exited with {done.returncode}, see {BUILD / (name + '.log')}"
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        return f"{name}: {errors[0]}"
    if not data.exists() or data.stat().st_size == 0:
        return f"{name}: ngspice wrote no data"
    return None


def read_sweep(path, count):
    """vgs and one current column a size; raises ValueError on a short or broken file."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) != count + 1:
        raise ValueError(f"{path}: {len(header)} columns, expected {count + 1}")
    if not rows or any(len(row) != count + 1 for row in rows):
        raise ValueError(f"{path}: empty or ragged data")
    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return table[:, 0], np.abs(table[:, 1:])


def tabulate(vgs, current):
    gm = np.gradient(current, vgs)
    with np.errstate(divide="ignore", invalid="ignore"):
        gm_id = np.where(current > 0, gm / current, np.nan)
    return gm, gm_id


def at_current(vgs, current, gm_id, target):
    """Gate voltage and gm/ID where the drain current first reaches target."""
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        return math.nan, math.nan
    k = above[0]
    fraction = (math.log(target) - math.log(current[k - 1])) / (math.log(current[k]) - math.log(current[k - 1]))
    voltage = vgs[k - 1] + fraction * (vgs[k] - vgs[k - 1])
    return voltage, float(np.interp(voltage, vgs, gm_id))


def process(device, corner):
    """Writes the csv of one deck and returns its summary lines."""
    _, temp = CORNERS[corner]
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    vgs, currents = read_sweep(BUILD / f"{device}_{corner}.dat", len(sizes()))

    rows = []
    slopes = []
    points = []
    for column, (w, l, units) in enumerate(sizes()):
        current = currents[:, column]
        gm, gm_id = tabulate(vgs, current)
        density = current / (w / (l * units))
        for values in zip(vgs, current, gm, gm_id, density):
            rows.append((w, l, units) + values)

        # junction leakage of the inner stack nodes lifts gm/ID at a few pA, so the
        # peak is only searched above a current density of 100 pA a square
        valid = density > DENSITY_FLOOR
        if not np.any(valid):
            raise ValueError(f"{device}_{corner}: no current in {size_label(w, l, units)}")
        slope = 1.0 / (thermal * np.nanmax(gm_id[valid]))
        slopes.append(slope)
        points.append((size_label(w, l, units), slope,
                       [at_current(vgs, current, gm_id, target) for target in CURRENTS]))

    with open(BUILD / f"{device}_{corner}.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["w_um", "l_um", "units", "vgs", "id", "gm", "gm_id", "id_wl"])
        for row in rows:
            writer.writerow([f"{row[0]:g}", f"{row[1]:g}", row[2]] + [f"{value:.6e}" for value in row[3:]])

    single = [slope for slope, (_, _, units) in zip(slopes, sizes()) if units == 1]
    lines = [f"{device} {corner} ({temp:g} C): n = {np.median(single):.3f} "
             f"(single units {min(single):.3f} to {max(single):.3f}, stacks "
             f"{min(slopes[len(single):]):.3f} to {max(slopes[len(single):]):.3f})"]
    heading = "".join(f"  {target * 1e9:>5.0f} nA vgs gm/id" for target in CURRENTS)
    lines.append(f"  {'size':<18} {'n':>6}{heading}")
    for label, slope, values in points:
        cells = "".join(f"  {voltage:>9.3f} {ratio:>7.2f}" for voltage, ratio in values)
        lines.append(f"  {label:<18} {slope:>6.3f}{cells}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time, 1 to 4 (default 4)")
    args = parser.parse_args()
    jobs = min(max(args.jobs, 1), 4)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    spiceinit = Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.exists():
        print(f"gmid: {spiceinit} not found, set PDK_ROOT", file=sys.stderr)
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, BUILD / ".spiceinit")

    runs = [(device, corner) for device in DEVICES for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        failures = [message for message in pool.map(lambda run: simulate(*run, environment), runs) if message]
    if failures:
        for message in failures:
            print(f"gmid: {message}", file=sys.stderr)
        return 1

    for device, corner in runs:
        try:
            lines = process(device, corner)
        except (OSError, ValueError) as error:
            print(f"gmid: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
