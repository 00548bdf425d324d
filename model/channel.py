#!/usr/bin/env python3
"""Runs the channel with the Verilog-A OTAs in ngspice: DC, AC and a 50 Hz
transient, from the cards that model/fit.py wrote.

    python3 model/channel.py [--transistors] [--amplitudes LIST] [--shifts LIST] [--out DIR]

Runs inside a signoff command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR). The modelled channel is cells/channel.spice with its four OTAs
replaced by the fitted models; the cmfb, bias, enable and clamp cells, every
cmim and the sensor and ADC load of benches/channel_ac.sp stay as they are.
With --transistors the transistor channel's AC runs too, with the same deck,
and the cutoff error is printed. --amplitudes and --shifts write the THD
against the input amplitude (Vpp differential) and against the shift of the
input common mode into linearity.csv and linearity_cm.csv.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402

sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]

import fit  # noqa: E402
import post  # noqa: E402
from ngspice import RunError, SpiceError, bench_circuit, bench_environment, control, run, swap_channel, write_table  # noqa: E402

AC_BENCH = ROOT / "benches" / "channel_ac.sp"
CHANNEL = ROOT / "cells" / "channel.spice"
OTAS = {"ota": "ota_model", "ota_in": "ota_in_model"}
TONE = 50.0
PERIODS = 10
SETTLE = 0.02
STEP = 10e-6
FULL_SCALE = 1.0
HIGHEST_TONE = 4000.0
# the default code's cutoff, and both ends of the code, from the AC bench
CUTOFFS = {
    "cutoff_hz": "cutoff_error_pct",
    "cutoff_code0_hz": "cutoff_error_code0_pct",
    "cutoff_code63_hz": "cutoff_error_code63_pct",
}

# netlists

def modelled_channel(text):
    """cells/channel.spice with every OTA instance on its model wrapper."""
    lines = text.splitlines()
    replaced = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in OTAS:
            lines[number] = " ".join(fields[:-1] + [OTAS[fields[-1]]])
            replaced += 1
        elif fields[:2] == [".subckt", "channel"]:
            lines[number] = line.replace("channel", "channel_model", 1)
        elif fields == [".ends", "channel"]:
            lines[number] = ".ends channel_model"
    if replaced != 4:
        raise RunError(f"{replaced} OTA instances found in the channel, 4 expected")
    return "\n".join(lines) + "\n"


def with_tone(circuit, amplitude, shift):
    """The sensor sources turned into a differential tone of amplitude Vpp
    about vicm plus shift."""
    half = amplitude / 4.0
    found = 0
    lines = []
    for line in circuit.splitlines():
        fields = line.split()
        if fields and fields[0].lower() in ("vip", "vin"):
            sign = 1.0 if fields[0].lower() == "vip" else -1.0
            line = f"{fields[0]} {fields[1]} {fields[2]} sin({{vicm+{shift:g}}} {sign * half:g} {TONE:g} 0 0 0)"
            found += 1
        lines.append(line)
    if found != 2:
        raise RunError(f"{found} sensor sources in the AC bench, 2 expected")
    return "\n".join(lines) + "\n"


# runs

def response(text, includes, top, folder):
    """Cutoff, peaking and low-frequency gain from benches/channel_ac.sp run
    whole, with its own analyses and measurement, on the channel top."""
    run(swap_channel(text, includes, top), folder, "channel_ac")
    return dict(post.channel_ac(folder))


def operating_point(circuit, folder, vcm):
    """DC gain from a sweep of +-10 mV differential about vcm, and the output
    common mode at rest."""
    deck = re.sub(r"(?im)^vip\s+sp\s+0\s.*$", "vip sp 0 dc {vcm}", circuit)
    deck = re.sub(r"(?im)^vin\s+sn\s+0\s.*$", "bin sn 0 v={2*vcm}-v(sp)", deck)
    text = run(deck + control(
        "op",
        "let cm = (v(outp)+v(outn))/2",
        "let cm1 = (v(xdut.v1p)+v(xdut.v1n))/2",
        "print cm cm1 v(xdut.vcmfb1) v(xdut.vcmfb2)",
        f"dc vip {vcm - 0.005:.6f} {vcm + 0.005:.6f} 1m",
        "let vdiff = v(outp)-v(outn)",
        "let vin = v(inp)-v(inn)",
        "wrdata dc.dat vdiff vin",
    ), folder, "dc")
    columns = measure.read_wrdata(folder / "dc.dat")[1]
    slope = np.polyfit(measure.column(columns, "vin"), measure.column(columns, "vdiff"), 1)[0]
    if slope <= 0:
        raise RunError(f"the DC gain is {slope:.4g}, not positive")
    found = re.search(r"(?m)^cm\s*=\s*(\S+)", text)
    if not found:
        raise RunError("the operating point printed no output common mode")
    return 20.0 * math.log10(slope), float(found.group(1))


def distortion(circuit, folder, name, amplitude, shift=0.0, periods=PERIODS, highest=None):
    """THD of the differential output for a tone of amplitude Vpp, and the
    tone's output amplitude in Vpp; with highest, the level of each harmonic
    up to it in place of the THD."""
    stop = SETTLE + periods / TONE
    deck = with_tone(circuit, amplitude, shift) + control(
        "save outp outn inp inn",
        f"tran {STEP:g} {stop:g} 0 {STEP:g}",
        "let vdiff = v(outp)-v(outn)",
        f"wrdata {name}.dat vdiff",
    )
    run(deck, folder, name)
    columns = measure.read_wrdata(folder / f"{name}.dat")[1]
    time = next(iter(columns.values()))
    output = measure.column(columns, "vdiff")
    swing = 2.0 * measure.tone_amplitude(time, output, TONE, periods)
    if highest:
        return measure.harmonic_levels_dbc(time, output, TONE, periods, highest), swing
    return measure.thd_dbc(time, output, TONE, periods), swing


def numbers(text):
    try:
        return [float(word) for word in text.split(",") if word.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--transistors", action="store_true")
    parser.add_argument("--amplitudes", type=numbers, default=[])
    parser.add_argument("--shifts", type=numbers, default=[])
    parser.add_argument("--spectrum", type=int, default=0, help="periods of a long 1 Vpp run, harmonics to 4 kHz")
    arguments = parser.parse_args()
    environment = bench_environment(arguments.out)
    if environment is None:
        return 2
    header, netlist, out = environment
    cards = out / "ota_model.spice"
    if not cards.is_file():
        print(f"no model cards at {cards}: run model/fit.py first", file=sys.stderr)
        return 2
    folder = out / "channel"
    vcm = float(os.environ.get("SIGNOFF_VCM", "1.5"))

    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "channel_model.spice").write_text(modelled_channel(CHANNEL.read_text()))
        bench = AC_BENCH.read_text()
        includes = [header, netlist, str(cards), str(folder / "channel_model.spice")]
        modelled = bench_circuit(bench, includes, "channel_model")

        gain_db, cm = operating_point(modelled, folder, vcm)
        modelled_ac = response(bench, includes, "channel_model", folder / "model_ac")
        corner, peaking = modelled_ac["cutoff_hz"], modelled_ac["peaking_db"]
        thd, _ = distortion(modelled, folder, "model_tran", FULL_SCALE)
        print(f"dc_gain_db = {gain_db:.4f}")
        print(f"cm_out_v = {cm:.4f}")
        print(f"cutoff_hz = {corner:.3f}")
        print(f"peaking_db = {peaking:.4f}")
        print(f"thd_dbc = {thd:.3f}")

        if arguments.transistors:
            transistor_includes = [header, netlist, str(CHANNEL)]
            reference = response(bench, transistor_includes, "channel", folder / "transistor_ac")
            for cutoff, error_name in CUTOFFS.items():
                error = abs(modelled_ac[cutoff] - reference[cutoff]) / reference[cutoff] * 100
                print(f"transistor_{cutoff} = {reference[cutoff]:.3f}")
                print(f"{error_name} = {error:.3f}")

        parameters = fit.card_parameters(cards.read_text(), "ota_in")
        rows = []
        for amplitude in arguments.amplitudes:
            thd, swing = distortion(modelled, folder, f"amplitude_{amplitude:g}", amplitude)
            ratio = fit.describing_gm(parameters, amplitude / 2.0) / parameters[fit.A1]
            rows.append((amplitude, thd, 20.0 * math.log10(swing / amplitude), ratio))
        if rows:
            write_table(out / "linearity.csv", ("amplitude_vpp", "thd_dbc", "gain_db", "gm_ratio"), rows)
        rows = []
        for shift in arguments.shifts:
            thd, swing = distortion(modelled, folder, f"shift_{shift:g}", FULL_SCALE, shift)
            rows.append((vcm + shift, thd, 20.0 * math.log10(swing / FULL_SCALE)))
        if rows:
            write_table(out / "linearity_cm.csv", ("input_cm_v", "thd_dbc", "gain_db"), rows)
        if arguments.spectrum:
            highest = int(HIGHEST_TONE // TONE)
            levels, _ = distortion(modelled, folder, "spectrum", FULL_SCALE, periods=arguments.spectrum, highest=highest)
            rows = [(order, order * TONE, level) for order, level in enumerate(levels, start=2)]
            write_table(out / "spectrum.csv", ("order", "frequency_hz", "level_dbc"), rows)
    except (RunError, SpiceError, fit.FitError, ValueError, OSError) as error:
        print(f"model channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
