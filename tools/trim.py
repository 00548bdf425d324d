#!/usr/bin/env python3
"""Trim search of the channel's cutoff code, the cutoff at every code, and the
code the channel holds with vddd absent.

    python3 tools/trim.py [--target HZ] [--out DIR]

Runs inside a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR) on the circuit of benches/channel_ac.sp, ADC load included, and
writes the cutoff of every code into trim_sweep.csv. Any failed simulation or
figure that cannot be measured exits non-zero.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "model"), str(ROOT / "benches")]

import measure  # noqa: E402
import post  # noqa: E402
from ngspice import RunError, SpiceError, bench_circuit, bench_environment, control, run, write_table  # noqa: E402

AC_BENCH = ROOT / "benches" / "channel_ac.sp"
CHANNEL = ROOT / "cells" / "channel.spice"
POWER_DOWN = ROOT / "benches" / "power_down.inc"
BITS = 6
LOWEST = 0
HIGHEST = 2**BITS - 1
DEFAULT = 32
TARGET = 300.0
ANALYSIS = "ac dec 100 1 10k"
EDGE = 100e-6
SETTLE = 3e-3
STEP = 10e-6
# nodes that follow the code
CODED = re.compile(r"^(code\d|codesrc\d|xdut\.sb?\d|xdut\.xlu\d\..*)$")


# measurements

def bisect_code(cutoff, target, low=LOWEST, high=HIGHEST):
    """Code whose cutoff lies nearest target, for a cutoff(code) that falls as
    the code rises, and {code: cutoff} of every code tried.

    The ends are tried first, then the bracket is halved down to two
    neighbouring codes, and the nearer of those two is kept. A target beyond
    either end gives that end.
    """
    target = float(target)
    if not math.isfinite(target) or target <= 0.0:
        raise ValueError("the target must be a positive frequency")
    if not high > low:
        raise ValueError(f"no codes between {low} and {high}")
    tried = {}

    def at(code):
        if code not in tried:
            value = cutoff(code)
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise ValueError(f"code {code} gave no cutoff") from None
            if not math.isfinite(value) or value <= 0.0:
                raise ValueError(f"code {code} gave a cutoff of {value}")
            tried[code] = value
        return tried[code]

    if at(low) <= at(high):
        raise ValueError(f"the cutoff does not fall from code {low} to code {high}")
    if target >= at(low):
        return low, tried
    if target <= at(high):
        return high, tried

    while high - low > 1:
        middle = (low + high) // 2
        value = at(middle)
        if not at(high) < value < at(low):
            raise ValueError(f"the cutoff at code {middle} lies outside that of codes {low} and {high}")
        if value > target:
            low = middle
        else:
            high = middle
    return min((low, high), key=lambda code: abs(tried[code] - target)), tried


def largest_step(codes, cutoffs):
    """Largest |f(k+1)/f(k) - 1| in % over neighbouring codes, and the lower code of that pair."""
    codes = np.asarray(codes)
    cutoffs = np.asarray(cutoffs, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or codes.size != cutoffs.size:
        raise ValueError(f"{codes.size} codes and {cutoffs.size} cutoffs, at least two of each needed")
    if not np.all(np.diff(codes) == 1):
        raise ValueError("the codes are not consecutive")
    if not np.all(np.isfinite(cutoffs)) or np.any(cutoffs <= 0.0):
        raise ValueError("a cutoff is not a positive number")
    steps = np.abs(cutoffs[1:] / cutoffs[:-1] - 1.0) * 100.0
    worst = int(np.argmax(steps))
    return float(steps[worst]), int(codes[worst])


def decode(levels, vdd, bits=BITS):
    """Code held by the level shifters from the levels of their lines s0.. and
    sb0..; each pair must lie on opposite sides of vdd/2, at least vdd/2 apart."""
    try:
        vdd = float(vdd)
    except (TypeError, ValueError):
        raise ValueError("vdd is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0.0:
        raise ValueError("vdd must be positive")
    code = 0
    for bit in range(bits):
        try:
            line, inverse = float(levels[f"s{bit}"]), float(levels[f"sb{bit}"])
        except KeyError as missing:
            raise ValueError(f"no level of {missing.args[0]}") from None
        except (TypeError, ValueError):
            raise ValueError(f"a level of bit {bit} is not a number") from None
        if not (math.isfinite(line) and math.isfinite(inverse)):
            raise ValueError(f"a level of bit {bit} is not finite")
        if (line > vdd / 2) == (inverse > vdd / 2) or abs(line - inverse) < vdd / 2:
            raise ValueError(f"bit {bit} is not latched: s{bit} {line:.3f} V, sb{bit} {inverse:.3f} V")
        if line > vdd / 2:
            code |= 1 << bit
    return code


# decks

LINES = [f"s{bit}" for bit in range(BITS)] + [f"sb{bit}" for bit in range(BITS)]
PROBES = " ".join(f"v(xdut.{line})" for line in LINES)


def code_lines(code):
    """Every code source set to the logic level or to 0 V for code; the level
    $logic is set from vddd's own value first, as channel_ac.sp does."""
    if not LOWEST <= code <= HIGHEST:
        raise RunError(f"code {code} lies outside {LOWEST} to {HIGHEST}")
    lines = ["let vlogic = @vddd[dc]", "set logic = $&vlogic"]
    lines += [f"alter vcode{bit} dc = {'$logic' if code >> bit & 1 else '0'}" for bit in range(BITS)]
    return lines


def ac_lines(name):
    return [ANALYSIS, "let gain = db(v(outp)-v(outn))", f"wrdata {name}.dat gain"]


def logic_off():
    return ["alter vddd dc = 0"] + [f"alter vcode{bit} dc = 0" for bit in range(BITS)]


def replace_line(circuit, name, line):
    """circuit with the one element called name written as line."""
    lines = circuit.splitlines()
    found = [k for k, text in enumerate(lines) if text.split()[:1] == [name]]
    if len(found) != 1:
        raise RunError(f"{len(found)} elements {name} in the AC bench, 1 expected")
    lines[found[0]] = line
    return "\n".join(lines) + "\n"


def without_nodesets(circuit):
    return "\n".join(line for line in circuit.splitlines() if not line.lower().startswith(".nodeset")) + "\n"


def nodesets(voltages, per_line=10):
    items = [f"v({node})={value:.6g}" for node, value in voltages.items()]
    return "".join(".nodeset " + " ".join(items[k:k + per_line]) + "\n" for k in range(0, len(items), per_line))


def final_voltages(record):
    """{node: voltage} of every node at the last point of a rawfile, leaving
    out the models' inner nodes."""
    names, table = post.read_rawfile(record, least=1)
    return {name[2:-1]: float(table[-1, k]) for k, name in enumerate(names)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def latch_levels(voltages):
    try:
        return {line: voltages[f"xdut.{line}"] for line in LINES}, voltages["vdd"]
    except KeyError as missing:
        raise ValueError(f"no voltage of {missing.args[0]}") from None


# runs

def last_point(folder, name):
    """Every node's voltage at the last point of folder/name.raw, which is then
    removed: the record is needed only for that point."""
    raw = folder / f"{name}.raw"
    voltages = final_voltages(raw)
    raw.unlink()
    return voltages


def seed(circuit, folder):
    """Every node's voltage at the default code's operating point."""
    run(circuit + control("op", "write seed.raw"), folder, "seed")
    return last_point(folder, "seed")


def code_levels(voltages, code):
    """voltages with the nodes that follow the code set to their levels at
    code: each code pin, its level shifter's inverted input and inner nodes,
    and its two lines."""
    try:
        vdd, vddd = voltages["vdd"], voltages["vddd"]
    except KeyError as missing:
        raise ValueError(f"no voltage of {missing.args[0]}") from None
    levels = dict(voltages)
    assigned = set()
    for bit in range(BITS):
        high = bool(code >> bit & 1)
        logic = vddd if high else 0.0
        for node, value in ((f"code{bit}", logic), (f"codesrc{bit}", logic),
                            (f"xdut.s{bit}", vdd if high else 0.0), (f"xdut.sb{bit}", 0.0 if high else vdd),
                            (f"xdut.xlu{bit}.ib", vddd - logic), (f"xdut.xlu{bit}.do", 0.0),
                            (f"xdut.xlu{bit}.db", 0.0)):
            if node in levels:
                levels[node] = value
                assigned.add(node)
    stray = sorted(node for node in voltages if CODED.match(node) and node not in assigned)
    if stray:
        raise ValueError(f"no level at other codes for {', '.join(stray)}")
    return levels


def response_at(circuit, voltages, folder, code):
    """Cutoff, peaking and low-frequency gain at code, from an operating point that starts at the default
    code's solution with the code's own levels on the nodes that follow it.

    From the bench's few nodesets every operating point needs gmin stepping,
    and from the default code's solution a latch held at another code's level
    solves in some 60 iterations at slow, 5 s of the extracted channel."""
    name = f"code{code}"
    deck = without_nodesets(circuit) + nodesets(code_levels(voltages, code))
    run(deck + control(*code_lines(code), *ac_lines(name)), folder, name)
    return post.response(folder / f"{name}.dat")


def sweep(circuit, voltages, folder):
    """(code, cutoff, peaking, gain) of every code."""
    return [(code, *response_at(circuit, voltages, folder, code)) for code in range(LOWEST, HIGHEST + 1)]


def default_state(circuit, folder):
    """Code latched after an enable edge with vddd and the code pins at 0 V,
    and the cutoff of an operating point started from the transient's end."""
    powered = replace_line(circuit, "ven", f"ven ensrc 0 pwl(0 0 {EDGE:g} 0 {EDGE + 1e-6:g} {{vdd}})")
    powered += f".option cshunt=1e-13\n.include \"{POWER_DOWN}\"\n"
    run(powered + control(
        *logic_off(),
        f"tran {STEP:g} {EDGE + SETTLE:g} 0 {STEP:g}",
        f"wrdata default_tran.dat v(vdd) {PROBES}",
        "write default_tran.raw",
    ), folder, "default_tran")

    final = last_point(folder, "default_tran")
    code = decode(*latch_levels(final))

    # without vddd each latch is bistable, and from nodesets on its lines
    # alone the operating point went through gmin stepping and settled with
    # both lines high, so every node starts where the transient ended
    run(without_nodesets(circuit) + nodesets(final) + control(
        *logic_off(),
        "op",
        f"wrdata default_op.dat v(vdd) {PROBES}",
        *ac_lines("default_ac"),
        "op",
        f"wrdata default_op_after.dat v(vdd) {PROBES}",
    ), folder, "default_ac")
    for record in ("default_op.dat", "default_op_after.dat"):
        _, columns = measure.read_wrdata(folder / record)
        voltages = {name[2:-1]: float(values[-1]) for name, values in columns.items() if name.startswith("v(")}
        held = decode(*latch_levels(voltages))
        if held != code:
            raise RunError(f"the operating point of {record} holds code {held}, the transient ended at {code}")
    return code, post.response(folder / "default_ac.dat")[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--target", type=float, default=TARGET)
    arguments = parser.parse_args()
    environment = bench_environment(arguments.out)
    if environment is None:
        return 2
    header, netlist, out = environment
    folder = out / "trim"

    try:
        circuit = bench_circuit(AC_BENCH.read_text(), [header, netlist, str(CHANNEL)], "channel")
        voltages = seed(circuit, folder / "seed")

        code, tried = bisect_code(lambda code: response_at(circuit, voltages, folder / "search", code)[0],
                                  arguments.target)
        trimmed = tried[code]
        print(f"code = {code}")
        print(f"trimmed_cutoff_hz = {trimmed:.3f}")
        print(f"trimmed_error_pct = {(trimmed - arguments.target) / arguments.target * 100:.3f}")

        rows = sweep(circuit, voltages, folder / "sweep")
        write_table(out / "trim_sweep.csv", ("code", "cutoff_hz", "peaking_db", "dc_gain_db"), rows)
        step, worst = largest_step([row[0] for row in rows], [row[1] for row in rows])
        reference = rows[DEFAULT - LOWEST][1]
        print(f"max_step_pct = {step:.3f}")
        print(f"max_step_code = {worst}")
        print(f"cutoff_code{DEFAULT}_hz = {reference:.3f}")

        default, corner = default_state(circuit, folder / "default")
        print(f"default_code = {default}")
        print(f"default_cutoff_hz = {corner:.3f}")
        print(f"default_error_pct = {(corner - reference) / reference * 100:.6g}")
    except (RunError, SpiceError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
