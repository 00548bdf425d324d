#!/usr/bin/env python3
"""Figures of the channel benches from the records their decks write.

    python3 benches/post.py BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Figures are printed as 'name = number';
any bad or missing record exits non-zero and prints none.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import measure  # noqa: E402

LEVELS = ("125", "150", "175")
CELLS = (("ota", "i_ota"), ("in", "i_in"))
# the start of ota_dc's input ramp, the grid on which gm is taken, as a dc
# sweep would step, and its span
GM_START = 1e-3
GM_STEP = 5e-3
GM_SPAN = 0.8


def ota_dc(folder, start=GM_START):
    """Linear range of both OTAs at each held output level, from the output
    currents of an input ramp that begins at start."""
    spans = {}
    peaks = {}
    for level in LEVELS:
        _, columns = measure.read_wrdata(folder / f"ota_dc_{level}.dat")
        time = next(iter(columns.values()))
        vid = measure.column(columns, "v(vid)")
        for cell, name in CELLS:
            grid, gm = measure.ramp_gm(time, vid, measure.column(columns, name), start, GM_STEP, GM_SPAN)
            spans[f"{cell}_{level}"] = measure.linear_range(grid, gm)
            peaks[f"{cell}_{level}"] = float(np.max(gm))
    narrowest = min(spans, key=spans.get)
    found = [(f"span_{name}_v", span) for name, span in spans.items()]
    found += [("gm_peak_ns", peaks["ota_150"] * 1e9), ("gm_in_peak_ns", peaks["in_150"] * 1e9)]
    found.append(("linear_range_v", spans[narrowest]))
    return found


def response(record):
    """Cutoff, peaking and low-frequency gain of one AC record."""
    _, columns = measure.read_wrdata(record)
    frequency = next(iter(columns.values())).real
    gain = measure.column(columns, "gain")
    corner, peaking = measure.cutoff(frequency, gain)
    return corner, peaking, float(gain[0])


def channel_ac(folder):
    """The response at the default code 32, and at codes 0 and 63 against it."""
    corner, peaking, gain = response(folder / "channel_ac.dat")
    found = [("cutoff_hz", corner), ("peaking_db", peaking), ("dc_gain_db", gain)]
    ends = {code: response(folder / f"channel_ac_code{code}.dat") for code in (0, 63)}
    for code, (end_corner, end_peaking, end_gain) in ends.items():
        found += [(f"cutoff_code{code}_hz", end_corner), (f"peaking_code{code}_db", end_peaking),
                  (f"gain_gap_code{code}_db", end_gain - gain)]
    found += [("range_low", ends[0][0] / corner), ("range_high", corner / ends[63][0])]
    return found


def channel_thd(folder):
    _, columns = measure.read_wrdata(folder / "channel_thd.dat")
    time = next(iter(columns.values()))
    return [("thd_dbc", measure.thd_dbc(time, measure.column(columns, "vdiff"), 50.0, 4))]


def outputs(record):
    """Columns, time and both outputs of a transient record."""
    _, columns = measure.read_wrdata(record)
    time = next(iter(columns.values()))
    return columns, time, measure.column(columns, "v(outp)"), measure.column(columns, "v(outn)")


def channel_wake(folder, edge=100e-6):
    columns, time, plus, minus = outputs(folder / "channel_wake.dat")
    difference = plus - minus
    settle = measure.settle_time(time, [difference, plus, minus], edge, 0.01)
    final_cm = measure.final_value(time, (plus + minus) / 2)
    final_diff = measure.final_value(time, difference)
    after = time >= edge
    common = (measure.column(columns, "cm1")[after], (plus + minus)[after] / 2)
    return [
        ("wake_ms", settle * 1e3),
        ("final_cm_v", final_cm),
        ("final_vdiff_v", final_diff),
        ("cm_peak_v", float(max(max(c) for c in common))),
    ]


def channel_tran(folder, low=50.0, high=4000.0):
    _, columns = measure.read_wrdata(folder / "channel_tran.dat")
    time = next(iter(columns.values()))
    output = measure.column(columns, "vdiff")
    source = measure.column(columns, "vin")
    gains = []
    for frequency, periods in ((low, 2), (high, 160)):
        out = measure.tone_amplitude(time, output, frequency, periods)
        into = measure.tone_amplitude(time, source, frequency, periods)
        if out <= 0.0 or into <= 0.0:
            raise ValueError(f"no tone at {frequency:g} Hz")
        gains.append(20.0 * math.log10(out / into))
    return [("gain_db", gains[0]), ("gain_4k_db", gains[1]), ("rejection_db", gains[0] - gains[1])]


def adc_load(folder, tone=50.0, periods=2):
    """Gain from the adc's held samples, each taken midway between the opening
    of the track switches and the closing of the reset switches."""
    columns, time, plus, minus = outputs(folder / "adc_load.dat")
    track = measure.column(columns, "v(trk)")
    reset = measure.column(columns, "v(rst)")
    swing = float(max(track) - min(track))
    if swing <= 0.0:
        raise ValueError("the track clock never switches")
    level = float(min(track)) + swing / 2

    opens = measure.crossings(time, track, level, rising=False)
    resets = measure.crossings(time, reset, level, rising=True)
    following = np.searchsorted(resets, opens)
    held = following < resets.size
    if not np.any(held):
        raise ValueError("no track phase is followed by a reset")
    closes = resets[following[held]]
    if np.any(closes >= np.append(opens[1:], np.inf)[held]):
        raise ValueError("a track phase is not followed by its reset")
    instants = (opens[held] + closes) / 2

    gains = {}
    for name in ("vhold", "vin"):
        samples = np.interp(instants, time, measure.column(columns, name))
        gains[name] = measure.fitted_tone(instants, samples, tone, periods)
    if gains["vin"] <= 0.0 or gains["vhold"] <= 0.0:
        raise ValueError(f"no tone at {tone:g} Hz")
    return [
        ("gain_db", 20.0 * math.log10(gains["vhold"] / gains["vin"])),
        ("final_cm_v", measure.final_value(time, (plus + minus) / 2)),
    ]


def overload(folder, release=30e-3):
    _, time, plus, minus = outputs(folder / "overload.dat")
    difference = plus - minus

    # a band of 1 mV; the 0.1% term only matters above 1 V
    recovery = measure.settle_time(time, [difference], release, tolerance=1e-3, absolute=1e-3)
    return [
        ("recovery_ms", recovery * 1e3),
        ("final_cm_v", measure.final_value(time, (plus + minus) / 2)),
        ("final_vdiff_v", measure.final_value(time, difference)),
    ]


def clamp(folder, fall=8e-3, edge=50e-6, down=3e-3, margin=0.2e-3):
    """Outputs against vadc while vadc and vcm are down, overloaded, and the
    recovery after their return with the dc input.

    The window opens margin after vadc reaches 0 V: the charge on the output
    nodes leaves through the clamp during the fall, and the rows judge what
    OTA 2 keeps pushing afterwards. That edge current is printed apart.
    """
    back = fall + 2 * edge + down
    _, columns = measure.read_wrdata(folder / "clamp_overload.dat")
    time = next(iter(columns.values()))
    plus, minus = measure.column(columns, "v(outp)"), measure.column(columns, "v(outn)")
    vadc, current = measure.column(columns, "v(vadc)"), measure.column(columns, "iadc")
    window = (time >= fall + edge + margin) & (time <= fall + edge + down)
    fault = (time >= fall) & (time <= back)
    if np.count_nonzero(window) < 2 or time[-1] <= back:
        raise ValueError("the overload record does not cover the fault")
    above = np.maximum(plus, minus) - vadc

    columns, time, plus, minus = outputs(folder / "clamp_dc.dat")
    if time[-1] <= back:
        raise ValueError("the dc record ends before vadc and vcm return")
    difference = plus - minus
    return [
        ("above_vadc_v", float(np.max(above[window]))),
        ("adc_current_ua", float(np.max(current[window])) * 1e6),
        ("edge_current_ua", float(np.max(current[fault])) * 1e6),
        ("recovery_ms", measure.settle_time(time, [difference, plus, minus], back, 0.01) * 1e3),
        ("final_cm_v", measure.final_value(time, (plus + minus) / 2)),
        ("final_vdiff_v", measure.final_value(time, difference)),
    ]


def bias_start(folder, starts=(("a", 100e-6), ("b", 10e-6))):
    """Start-up of the tail-current copy in both cases, from the enable edge
    (a) and from the start of the supply ramp (b); the later one counts."""
    _, columns = measure.read_wrdata(folder / "bias_start.dat")
    time = next(iter(columns.values()))
    currents = {case: measure.column(columns, f"i{case}") for case, _ in starts}
    times = {case: measure.rise_time_to(time, currents[case], edge, 0.9) for case, edge in starts}
    found = [(f"start_{case}_us", times[case] * 1e6) for case, _ in starts]
    found += [("final_na", measure.final_value(time, currents[case]) * 1e9) for case, _ in starts]
    found.append(("start_us", max(times.values()) * 1e6))
    return found


def code_step(folder, steps=((10e-3, 0), (25e-3, 63), (40e-3, 32))):
    """Settling after each step of the code, (time, new code), up to the next
    step or the end of the record, and the output common mode from the first
    step on."""
    _, time, plus, minus = outputs(folder / "code_step.dat")
    difference = plus - minus
    edges = [edge for edge, _ in steps]
    if time[-1] <= edges[-1]:
        raise ValueError("the record ends before the last step of the code")
    found = []
    ends = [np.searchsorted(time, edge) for edge in edges[1:]] + [time.size]
    for (edge, code), end in zip(steps, ends):
        window = slice(np.searchsorted(time, edge, side="right") - 1, end)
        signals = [difference[window], plus[window], minus[window]]
        found.append((f"settle_code{code}_ms", measure.settle_time(time[window], signals, edge, 0.01) * 1e3))
    found.append(("settle_ms", max(value for _, value in found)))
    common = (plus + minus)[time >= edges[0]] / 2
    found += [("cm_low_v", float(np.min(common))), ("cm_high_v", float(np.max(common)))]
    found += [("final_cm_v", measure.final_value(time, (plus + minus) / 2)),
              ("final_vdiff_v", measure.final_value(time, difference))]
    return found


NOISE_BLOCKS = (
    ("ota1", "xdut.xota1."),
    ("otaq", "xdut.xotaq."),
    ("ota3", "xdut.xota3."),
    ("ota2", "xdut.xota2."),
    ("cmfb1", "xdut.xcmfb1."),
    ("cmfb2", "xdut.xcmfb2."),
    ("bias", "xdut.xbias."),
)
SOURCE_RESISTORS = ("rsp", "rsn")


def read_rawfile(path, least=2):
    """Names and a points-by-variables array of a real binary ngspice rawfile
    of at least least points."""
    try:
        content = Path(path).read_bytes()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary rawfile")
    header = content[:marker].decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    if fields.get("Flags", "").split() != ["real"]:
        raise ValueError(f"{path} does not hold real data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path} has no variable or point count") from None

    # variable lines are tab-separated, and a name may hold spaces
    try:
        start = header.index("Variables:") + 1
    except ValueError:
        raise ValueError(f"{path} lists no variables") from None
    names = []
    for line in header[start:start + count]:
        parts = line.split("\t")
        if len(parts) < 4 or parts[1].strip() != str(len(names)):
            raise ValueError(f"{path}: bad variable line {line!r}")
        names.append(parts[2])
    if len(names) != count:
        raise ValueError(f"{path} names {len(names)} of {count} variables")

    data = content[marker + len(b"Binary:\n"):]
    if points < least or len(data) != 8 * count * points:
        raise ValueError(f"{path} holds {len(data)} bytes, not {points} points of {count} variables")
    return names, np.frombuffer(data, dtype="<f8").reshape(points, count)


def noise_power(frequency, density, stop):
    """Integral of density squared from the first frequency to stop, by trapezoids
    in linear frequency, the last one cut at stop."""
    if not frequency[0] < stop <= frequency[-1]:
        raise ValueError(f"{stop:g} Hz lies outside the sweep")
    power = density**2
    inside = frequency < stop
    grid = np.append(frequency[inside], stop)
    values = np.append(power[inside], np.interp(stop, frequency, power))
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2))


def device_densities(names, table):
    """{device: output density} of every device that ngspice summarised."""
    columns = {}
    for k, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            columns.setdefault(name[len("onoise_"):], table[:, k])

    # a source within a device is named after it, DEVICE_SOURCE
    devices = {}
    for name, values in columns.items():
        cuts = [k for k, letter in enumerate(name) if letter == "_"]
        if not any(name[:k] in columns for k in cuts):
            devices[name] = values
    if not devices:
        raise ValueError("the rawfile holds no device noise")

    odd = sorted(name for name, values in devices.items()
                 if not np.all(np.isfinite(values)) or np.any(values < 0))
    if odd:
        raise ValueError(f"negative or non-finite device noise in {', '.join(odd[:5])}")
    return devices


def noise_block(device):
    path = "." + device + "."
    for block, prefix in NOISE_BLOCKS:
        if "." + prefix in path:
            return block
    if device in SOURCE_RESISTORS:
        return "source"
    return "other"


def channel_noise(folder, stop=2000.0, band=300.0):
    _, columns = measure.read_wrdata(folder / "channel_noise.dat")
    frequency = next(iter(columns.values())).real
    inoise = measure.column(columns, "inoise")
    onoise = measure.column(columns, "onoise")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies do not rise from above zero")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise ValueError("a noise density is not positive")

    names, table = read_rawfile(folder / "channel_noise_devices.raw")
    if table.shape[0] != frequency.size:
        raise ValueError(f"the rawfile holds {table.shape[0]} points, channel_noise.dat {frequency.size}")
    for name, values in (("frequency", frequency), ("onoise_spectrum", onoise)):
        if name not in names:
            raise ValueError(f"the rawfile has no {name}")
        if not np.allclose(table[:, names.index(name)], values, rtol=1e-6, atol=0.0):
            raise ValueError(f"{name} of the rawfile differs from channel_noise.dat")

    # every device's power must add up to the total, or the grouping is wrong
    devices = device_densities(names, table)
    total = sum(values**2 for values in devices.values())
    if not np.allclose(total, onoise**2, rtol=1e-3, atol=0.0):
        raise ValueError("the device noise does not add up to onoise")

    def density(at):
        return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(inoise))))

    output = noise_power(frequency, onoise, stop)
    shares = {block: 0.0 for block, _ in NOISE_BLOCKS}
    shares.update(source=0.0, other=0.0)
    for device, values in devices.items():
        shares[noise_block(device)] += noise_power(frequency, values, stop) / output

    gain = float(np.exp(np.interp(math.log(10.0), np.log(frequency), np.log(onoise / inoise))))
    found = [
        ("start_hz", float(frequency[0])),
        ("in_10hz_nv", density(10.0) * 1e9),
        ("in_100hz_nv", density(100.0) * 1e9),
        ("in_300hz_uv", math.sqrt(noise_power(frequency, inoise, band)) * 1e6),
        ("in_2khz_uv", math.sqrt(noise_power(frequency, inoise, stop)) * 1e6),
        ("out_2khz_uv", math.sqrt(output) * 1e6),
        ("gain_10hz_db", 20.0 * math.log10(gain)),
    ]
    found += [(f"share_{block}_pct", share * 100.0) for block, share in shares.items()]
    return found


BENCHES = {
    "ota_dc": ota_dc,
    "channel_ac": channel_ac,
    "channel_thd": channel_thd,
    "channel_wake": channel_wake,
    "channel_tran": channel_tran,
    "adc_load": adc_load,
    "overload": overload,
    "bias_start": bias_start,
    "channel_noise": channel_noise,
    "clamp": clamp,
    "code_step": code_step,
}


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        found = BENCHES[argv[0]](Path(folder))
    except (ValueError, KeyError) as error:
        print(f"post.py {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
