#!/usr/bin/env python3
"""Curves of the datasheet, drawn from the records of named runs.

    python3 doc/plot.py [--signoff FOLDER] [--records FOLDER] [--out FOLDER] [NAME ...]

Each NAME becomes doc/NAME.png (default: every plot). A plot whose records
are missing or bad is not drawn, and the script then exits non-zero.
"""

import argparse
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FormatStrFormatter  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "tools"), str(ROOT / "benches")]

import measure  # noqa: E402
from post import GM_SPAN, GM_START, GM_STEP  # noqa: E402
from mismatch import SampleError, read_sample, statistics  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
SIZE = (8.0, 5.0)
DPI = 100

Run = namedtuple("Run", "full short")
SIGNOFF_RUN = Run("signoff run signoff/channel.toml", "signoff run signoff/channel.toml")
SLEEP_RUN = Run("signoff sim records/channel.toml channel_sleep --corner tt --out build/records/channel_sleep",
                "records/channel.toml channel_sleep")
NOISE_RUN = Run("signoff sim records/channel.toml channel_noise --corner tt --out build/records/channel_noise",
                "records/channel.toml channel_noise")
LINEARITY_RUN = Run("python3 tools/linearity.py, model_linearity of records/channel.toml, Verilog-A OTAs",
                    "records/channel.toml model_linearity, Verilog-A OTAs")
NETLISTS = {"extracted": ("extracted", "every leaf block of the run extracted"),
            "schematic": ("schematics", "every leaf block of the run from its schematic")}

WAKE_EDGE_MS = 0.1
SLEEP_EDGE_MS = 8.0
OVERLOAD_MS = (10.0, 30.0)

CELL_LINE = re.compile(r"^\* (?P<cell>\w+)(?P<extracted>, extracted by (Magic|the project))?\s*$")
CELLS = {"ota", "ota_in", "cmfb", "bias", "enable", "clamp", "cap_array1", "cap_array2", "level_up"}


class PlotError(Exception):
    pass


class Figure:
    """One PNG and the runs whose records went into it."""

    def __init__(self, name, out):
        self.path = out / f"{name}.png"
        self.runs = []
        self.figure = plt.figure(figsize=SIZE, dpi=DPI)

    def source(self, run, netlists=None):
        """Names a run, with the OTA netlists it simulated where it simulated any."""
        if (run, netlists) not in self.runs:
            self.runs.append((run, netlists))

    def described(self, short):
        kinds = {netlists for _, netlists in self.runs}
        if short and len(kinds) == 1 and None not in kinds:
            runs = " and ".join(run.short for run, _ in self.runs)
            return f"{runs}, {NETLISTS[kinds.pop()][0]}"
        parts = []
        for run, netlists in self.runs:
            text = run.short if short else run.full
            parts.append(f"{text}, {NETLISTS[netlists][0 if short else 1]}" if netlists else text)
        return "; ".join(parts)

    def save(self):
        if not self.runs:
            raise PlotError("no run named")
        self.figure.text(0.01, 0.01, "from " + self.described(True), fontsize=7, color="0.3")
        self.path.parent.mkdir(parents=True, exist_ok=True)

        # written beside the PNG and then renamed, so a failure never leaves half a file
        partial = self.path.with_suffix(".png.partial")
        metadata = {"Software": "doc/plot.py", "Source": self.described(False)}
        self.figure.savefig(partial, format="png", dpi=DPI, metadata=metadata)
        os.replace(partial, self.path)

    def close(self):
        plt.close(self.figure)


# records

def netlists(folder):
    """'extracted' or 'schematic', from the cells that signoff wrote for the run."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise PlotError(f"{cells}: missing, so the netlists of the run are unknown")
    kinds = {}
    for line in cells.read_text(errors="replace").splitlines():
        match = CELL_LINE.match(line)
        if match and match["cell"] in CELLS:
            kinds.setdefault(match["cell"], "extracted" if match["extracted"] else "schematic")
    if not {"ota", "ota_in"} <= set(kinds) or len(set(kinds.values())) != 1:
        raise PlotError(f"{cells}: the leaf blocks of the run are not all extracted or all schematic")
    return kinds["ota"]


def wrdata(path, names):
    """Scale and the named columns of a wrdata record."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    _, columns = measure.read_wrdata(path)
    scale = next(iter(columns.values()))
    if np.iscomplexobj(scale):
        scale = scale.real
    if scale.size < 2 or np.any(np.diff(scale) <= 0):
        raise PlotError(f"{path}: the first column is not strictly increasing")
    try:
        return scale, [measure.column(columns, name) for name in names]
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None


def table(path, names):
    """Columns of a comma-separated record with a header line, by name."""
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two rows")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        try:
            rows.append([float(fields[header.index(name)]) for name in names])
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number") from None
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{path}: non-finite values")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise PlotError(f"{path}: {names[0]} is not strictly increasing")
    return [values[:, k] for k in range(len(names))]


def signoff_folder(root, bench, corner=""):
    """Run folder of a bench in the sign-off run.

    signoff sim empties the same folder by default and writes no report.json,
    so the report tells a sign-off run from a later single bench.
    """
    if not (root / "report.json").is_file():
        raise PlotError(f"{root}/report.json: missing, so {root} is not from {SIGNOFF_RUN.full}")
    return root / "spec" / bench / corner


def records_folder(root, bench):
    return root / bench / "spec" / bench / "tt"


# plots

def response(figure, roots):
    axes = figure.figure.add_subplot()
    for corner in CORNERS:
        folder = signoff_folder(roots.signoff, "channel_ac", corner)
        frequency, (gain,) = wrdata(folder / "channel_ac.dat", ["gain"])
        figure.source(SIGNOFF_RUN, netlists(folder))
        axes.semilogx(frequency, gain, color=COLOURS[corner], label=corner)
    axes.axhline(-3.0, color="0.5", linestyle=":", label="-3 dB")
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()


def code(figure, roots):
    axes = figure.figure.add_subplot()
    for corner in CORNERS:
        folder = signoff_folder(roots.signoff, "trim", corner)
        codes, cutoff = table(folder / "trim_sweep.csv", ["code", "cutoff_hz"])
        figure.source(SIGNOFF_RUN, netlists(folder))
        axes.semilogy(codes, cutoff, color=COLOURS[corner], marker=".", label=corner)
    axes.axhline(300.0, color="0.5", linestyle=":", label="300 Hz")
    axes.axvline(32, color="0.7", linestyle="--", label="default code 32")
    axes.set_xlim(0, 63)
    axes.set_xlabel("code")
    axes.set_ylabel("cutoff (Hz)")
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()


def gm(figure, roots):
    axes = figure.figure.add_subplot()
    for corner in CORNERS:
        folder = signoff_folder(roots.signoff, "ota_dc", corner)
        time, (vid, ota, ota_in) = wrdata(folder / "ota_dc_150.dat", ["v(vid)", "i_ota", "i_in"])
        try:
            grid, ota = measure.ramp_gm(time, vid, ota, GM_START, GM_STEP, GM_SPAN)
            _, ota_in = measure.ramp_gm(time, vid, ota_in, GM_START, GM_STEP, GM_SPAN)
        except ValueError as error:
            raise PlotError(f"{folder / 'ota_dc_150.dat'}: {error}") from None
        vid = grid
        figure.source(SIGNOFF_RUN, netlists(folder))
        axes.plot(vid, ota * 1e9, color=COLOURS[corner], label=f"ota, {corner}")
        axes.plot(vid, ota_in * 1e9, color=COLOURS[corner], linestyle="--", label=f"ota_in, {corner}")
    axes.set_xlabel("differential input (V), outputs held at 1.5 V")
    axes.set_ylabel("gm (nS)")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(ncol=3, fontsize=8)


def outputs(axes, path, edges):
    time, (plus, minus) = wrdata(path, ["v(outp)", "v(outn)"])
    milliseconds = time * 1e3
    axes.plot(milliseconds, plus, label="outp")
    axes.plot(milliseconds, minus, label="outn")
    axes.plot(milliseconds, plus - minus, label="outp - outn")
    for edge in edges:
        axes.axvline(edge, color="0.5", linestyle=":")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)


def wakeup(figure, roots):
    grid = figure.figure.add_gridspec(2, 2, height_ratios=(3, 2))
    wake = figure.figure.add_subplot(grid[:, 0])
    sleep = figure.figure.add_subplot(grid[0, 1])
    supply = figure.figure.add_subplot(grid[1, 1], sharex=sleep)

    folder = signoff_folder(roots.signoff, "channel_wake", "tt")
    outputs(wake, folder / "channel_wake.dat", [WAKE_EDGE_MS])
    figure.source(SIGNOFF_RUN, netlists(folder))
    wake.set_title("wake-up at tt, en rises at 0.1 ms", fontsize=9)
    wake.legend(fontsize=8)

    folder = records_folder(roots.records, "channel_sleep")
    path = folder / "channel_sleep.dat"
    outputs(sleep, path, [SLEEP_EDGE_MS])
    figure.source(SLEEP_RUN, netlists(folder))
    sleep.set_title(f"power-down at tt, en falls at {SLEEP_EDGE_MS:g} ms", fontsize=9)
    sleep.set_xlabel("")
    sleep.legend(fontsize=8)

    # from 1 uA to a tail of either sign near zero
    time, (current,) = wrdata(path, ["idd"])
    supply.plot(time * 1e3, current * 1e9, color="tab:purple", label="supply current")
    supply.axvline(SLEEP_EDGE_MS, color="0.5", linestyle=":")
    shown = current[time * 1e3 >= SLEEP_EDGE_MS - 1.0] * 1e9
    supply.set_yscale("symlog", linthresh=0.01)
    supply.set_xlim(SLEEP_EDGE_MS - 1.0, time[-1] * 1e3)
    low, high = min(shown.min() * 3, -0.01), max(shown.max() * 3, 0.01)
    supply.set_yticks([tick for tick in (-1e2, -1, -1e-2, 0, 1e-2, 1, 1e2, 1e4) if low <= tick <= high])
    supply.set_ylim(low, high)
    supply.set_xlabel("time (ms)")
    supply.set_ylabel("current (nA)")
    supply.grid(True, alpha=0.3)
    supply.legend(fontsize=8)
    figure.figure.tight_layout(rect=(0, 0.03, 1, 1))


def offset(figure, roots):
    folder = signoff_folder(roots.signoff, "channel_offset")
    samples = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    numbers = [int(path.name.rsplit("_", 1)[1]) for path in samples]
    if numbers != list(range(1, len(numbers) + 1)):
        raise PlotError(f"{folder}: the samples at tt are not numbered 1 to {len(numbers)}")
    try:
        values = [read_sample(path / "run.log")["offset_mv"] for path in samples]
        stats = statistics(values)
    except SampleError as error:
        raise PlotError(str(error)) from None
    kinds = {netlists(path) for path in samples}
    if len(kinds) != 1:
        raise PlotError(f"{folder}: the samples used different OTA netlists")
    figure.source(SIGNOFF_RUN, kinds.pop())

    axes = figure.figure.add_subplot()
    label = f"{stats['count']} samples, mean {stats['mean']:.2f} mV, sigma {stats['sigma']:.2f} mV"
    axes.hist(values, bins=12, color="tab:blue", edgecolor="white", label=label)
    axes.set_xlabel("input-referred offset at tt (mV)")
    axes.set_ylabel("samples")
    axes.grid(True, alpha=0.3)
    axes.legend()


def thd(figure, roots):
    amplitude = figure.figure.add_subplot(1, 2, 1)
    common = figure.figure.add_subplot(1, 2, 2, sharey=amplitude)
    folder = roots.records / "linearity"
    for corner in CORNERS:
        swing, distortion = table(folder / f"{corner}.csv", ["amplitude_vpp", "thd_dbc"])
        amplitude.plot(swing, distortion, marker="o", markersize=3, color=COLOURS[corner], label=corner)
        level, distortion = table(folder / f"{corner}_cm.csv", ["input_cm_v", "thd_dbc"])
        common.plot(level, distortion, marker="o", markersize=3, color=COLOURS[corner], label=corner)
    figure.source(LINEARITY_RUN)
    amplitude.set_xlabel("input amplitude (Vpp differential)")
    amplitude.set_ylabel("THD (dBc)")
    common.set_xlabel("input common mode (V), 1 Vpp differential")
    for axes in (amplitude, common):
        axes.grid(True, alpha=0.3)
        axes.legend()
    figure.figure.tight_layout(rect=(0, 0.03, 1, 1))


def noise(figure, roots):
    found = sorted(path for path in (roots.records / "channel_noise").glob("**/channel_noise.dat")
                   if path.parent.name == "tt")
    if not found:
        raise PlotError(f"{roots.records / 'channel_noise'}: no channel_noise.dat at tt")
    if len(found) > 1:
        raise PlotError(f"{roots.records / 'channel_noise'}: {len(found)} records at tt, one is expected")
    frequency, (density,) = wrdata(found[0], ["inoise"])
    if frequency[0] <= 0 or np.any(density <= 0):
        raise PlotError(f"{found[0]}: frequency and inoise must be positive")
    figure.source(NOISE_RUN, netlists(found[0].parent))

    axes = figure.figure.add_subplot()
    axes.loglog(frequency, density * 1e6, color="tab:blue", label="input-referred, tt")
    axes.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(FormatStrFormatter("%g"))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (uV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()


def special(bench, title, marks, span=None):
    def draw(figure, roots):
        axes = figure.figure.add_subplot()
        folder = signoff_folder(roots.signoff, bench, "tt")
        outputs(axes, folder / f"{bench}.dat", marks)
        figure.source(SIGNOFF_RUN, netlists(folder))
        if span:
            axes.axvspan(*span, color="0.9", label="inputs at the rails")
        axes.set_title(title, fontsize=9)
        axes.legend()
    return draw


PLOTS = {
    "response": response,
    "code": code,
    "gm": gm,
    "wakeup": wakeup,
    "offset": offset,
    "thd": thd,
    "noise": noise,
    "overload": special("overload", "overload at tt, 0.1 V differential after the release", [WAKE_EDGE_MS], OVERLOAD_MS),
    "adc_load": special("adc_load", "switched ADC load at tt, 4 kS/s", [WAKE_EDGE_MS]),
}


def draw(name, roots):
    figure = Figure(name, roots.out)
    try:
        PLOTS[name](figure, roots)
        figure.save()
    finally:
        figure.close()
    return figure.path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the curves of the datasheet.")
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff" / "channel")
    parser.add_argument("--records", type=Path, default=ROOT / "build" / "records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("names", nargs="*", metavar="NAME")
    roots = parser.parse_args(argv)
    unknown = [name for name in roots.names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")

    failed = 0
    for name in roots.names or PLOTS:
        try:
            path = draw(name, roots)
        except (PlotError, ValueError, OSError) as error:
            print(f"plot.py {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{os.path.relpath(path)} ({path.stat().st_size // 1024} kB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
