import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
POST = ROOT / "benches" / "post.py"


def write_wrdata(path, names, columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_post(bench, folder):
    result = subprocess.run([sys.executable, str(POST), bench, str(folder)],
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


# ota_dc

LEVELS = ("125", "150", "175")


def write_ota_dc(folder, widths, rising=True):
    """Output currents of a ramp from -0.85 to 0.85 V after 1 ms, whose gm is a
    parabola of the given width for each of ota and ota_in at each level."""
    time = np.concatenate([np.linspace(0.0, 1e-3, 50, endpoint=False), np.linspace(1e-3, 18e-3, 3401)])
    vid = np.maximum(-0.85 + (time - 1e-3) * 100.0, -0.85)
    if not rising:
        vid = -vid
    for level, (width_ota, width_in) in zip(LEVELS, zip(widths[0::2], widths[1::2])):
        currents = [160e-9 * (vid - vid**3 / (3 * width**2)) for width in (width_ota, width_in)]
        write_wrdata(folder / f"ota_dc_{level}.dat", ["time", "v(vid)", "i_ota", "i_in"], [time, vid, *currents])


@pytest.mark.parametrize("narrow", [1, 4])
def test_ota_dc_prints_the_narrowest_span(tmp_path, narrow):
    # a parabola drops 5% at sqrt(0.05) of its width
    widths = [3.0] * 6
    widths[narrow] = 2.0
    write_ota_dc(tmp_path, widths)
    code, figures = run_post("ota_dc", tmp_path)
    assert code == 0
    assert figures["linear_range_v"] == [pytest.approx(2 * 2.0 * math.sqrt(0.05), abs=0.01)]
    assert figures["gm_peak_ns"] == [pytest.approx(160.0, rel=1e-3)]


def test_ota_dc_with_a_falling_input_fails(tmp_path):
    write_ota_dc(tmp_path, [3.0] * 6, rising=False)
    code, figures = run_post("ota_dc", tmp_path)
    assert code != 0 and not figures


def test_ota_dc_with_a_garbled_level_fails(tmp_path):
    write_ota_dc(tmp_path, [3.0] * 6)
    (tmp_path / "ota_dc_150.dat").write_text((CASES / "garbled.dat").read_text())
    code, figures = run_post("ota_dc", tmp_path)
    assert code != 0 and not figures


def test_ota_dc_with_a_level_missing_fails(tmp_path):
    write_ota_dc(tmp_path, [3.0] * 6)
    (tmp_path / "ota_dc_175.dat").unlink()
    code, figures = run_post("ota_dc", tmp_path)
    assert code != 0 and not figures


# bias_start

def write_bias_start(folder, tau_a, tau_b, final_a=100e-9, final_b=100e-9):
    time = np.linspace(0.0, 3e-3, 6001)
    ia = np.where(time > 100e-6, final_a * (1 - np.exp(-(time - 100e-6) / tau_a)), 0.0)
    ib = np.where(time > 10e-6, final_b * (1 - np.exp(-(time - 10e-6) / tau_b)), 0.0)
    write_wrdata(folder / "bias_start.dat", ["time", "ia", "ib"], [time, ia, ib])


@pytest.mark.parametrize("tau_a, tau_b", [(150e-6, 250e-6), (250e-6, 150e-6)])
def test_bias_start_takes_the_later_case(tmp_path, tau_a, tau_b):
    write_bias_start(tmp_path, tau_a, tau_b)
    code, figures = run_post("bias_start", tmp_path)
    assert code == 0
    assert figures["start_a_us"] == [pytest.approx(tau_a * math.log(10) * 1e6, rel=0.01)]
    assert figures["start_b_us"] == [pytest.approx(tau_b * math.log(10) * 1e6, rel=0.01)]
    assert figures["start_us"] == [pytest.approx(250e-6 * math.log(10) * 1e6, rel=0.01)]


def test_bias_start_prints_both_finals(tmp_path):
    write_bias_start(tmp_path, 100e-6, 100e-6, final_a=100e-9, final_b=40e-9)
    code, figures = run_post("bias_start", tmp_path)
    assert code == 0
    assert figures["final_na"] == [pytest.approx(100.0, rel=1e-3), pytest.approx(40.0, rel=1e-3)]


def test_bias_start_dead_core_fails(tmp_path):
    time = np.linspace(0.0, 3e-3, 601)
    write_wrdata(tmp_path / "bias_start.dat", ["time", "ia", "ib"],
                 [time, np.zeros_like(time), np.zeros_like(time)])
    code, figures = run_post("bias_start", tmp_path)
    assert code != 0
    assert figures == {}


# channel_wake

def test_channel_wake_known_answer(tmp_path):
    tau = 1e-3
    time = np.linspace(0.0, 15e-3, 15001)
    settled = np.where(time > 100e-6, 1 - np.exp(-(time - 100e-6) / tau), 0.0)
    plus = 1.5 + 0.2 * settled
    minus = 1.5 - 0.2 * settled
    common = np.full_like(time, 1.5)
    write_wrdata(tmp_path / "channel_wake.dat",
                 ["time", "v(outp)", "v(outn)", "cm1", "vcmfb1", "vcmfb2"],
                 [time, plus, minus, common, common, common])
    code, figures = run_post("channel_wake", tmp_path)
    assert code == 0
    # the difference is last into 1%, at tau ln 100
    assert figures["wake_ms"] == [pytest.approx(tau * math.log(100) * 1e3, rel=0.01)]
    assert figures["final_cm_v"] == [pytest.approx(1.5, abs=1e-4)]
    assert figures["final_vdiff_v"] == [pytest.approx(0.4, rel=1e-3)]


# channel_tran

def test_channel_tran_known_answer(tmp_path):
    time = np.arange(0.0, 60e-3, 2e-6)
    low = np.sin(2 * math.pi * 50.0 * time)
    high = np.sin(2 * math.pi * 4000.0 * time)
    source = 0.2 * low + 0.2 * high
    output = 0.2 * 0.5 * low + 0.2 * 0.005 * high
    write_wrdata(tmp_path / "channel_tran.dat", ["time", "vdiff", "vin"], [time, output, source])
    code, figures = run_post("channel_tran", tmp_path)
    assert code == 0
    assert figures["gain_db"] == [pytest.approx(20 * math.log10(0.5), abs=0.02)]
    assert figures["rejection_db"] == [pytest.approx(40.0, abs=0.1)]


# adc_load

def clock(time, start, width, period=250e-6, edge=20e-9, high=3.3):
    """Trapezoid clock, high for width from start in every period."""
    phase = np.mod(time - start, period)
    rise = np.clip(phase / edge, 0.0, 1.0)
    fall = np.clip((width - phase) / edge, 0.0, 1.0)
    return high * np.minimum(rise, fall)


def write_adc_load(folder, gain, common=1.5, tone=50.0):
    period = 250e-6
    starts = np.arange(0.0, 50e-3, period)
    corners = np.concatenate([starts, starts + 125e-6, starts + 125.1e-6, starts + 249.9e-6])
    fine = corners[:, None] + np.array([0.0, 10e-9, 20e-9])
    time = np.unique(np.round(np.concatenate([fine.ravel(), np.arange(0.0, 50e-3, 5e-6)]), 10))
    track = clock(time, 0.0, 125e-6, edge=20e-9)
    reset = clock(time, 125.1e-6, 124.8e-6, edge=20e-9)
    source = 0.2 * np.sin(2 * math.pi * tone * time)
    output = gain * source
    # tracks the output, holds it from the end of each track phase, and
    # reads zero while the capacitors sit at vcm
    opened = np.floor(time / period) * period + 125e-6
    held = gain * 0.2 * np.sin(2 * math.pi * tone * opened)
    phase = np.mod(time, period)
    hold = np.where(phase < 125e-6, output, np.where(phase < 125.11e-6, held, 0.0))
    write_wrdata(folder / "adc_load.dat",
                 ["time", "vhold", "vin", "v(outp)", "v(outn)", "v(trk)", "v(rst)"],
                 [time, hold, source, common + output / 2, common - output / 2, track, reset])


@pytest.mark.parametrize("gain", [0.5, 1.25])
def test_adc_load_known_answer(tmp_path, gain):
    write_adc_load(tmp_path, gain, common=1.52)
    code, figures = run_post("adc_load", tmp_path)
    assert code == 0
    assert figures["gain_db"] == [pytest.approx(20 * math.log10(gain), abs=0.01)]
    assert figures["final_cm_v"] == [pytest.approx(1.52, abs=1e-4)]


@pytest.mark.parametrize("fault", ["no track edge", "reset every other period"])
def test_adc_load_needs_both_clocks(tmp_path, fault):
    time = np.linspace(0.0, 50e-3, 50001)
    source = 0.2 * np.sin(2 * math.pi * 50.0 * time)
    if fault == "no track edge":
        track = np.full_like(time, 3.3)
        reset = np.zeros_like(time)
    else:
        track = clock(time, 0.0, 125e-6, edge=4e-6)
        reset = clock(time, 126e-6, 122e-6, period=500e-6, edge=4e-6)
    write_wrdata(tmp_path / "adc_load.dat",
                 ["time", "vhold", "vin", "v(outp)", "v(outn)", "v(trk)", "v(rst)"],
                 [time, source, source, 1.5 + source / 2, 1.5 - source / 2, track, reset])
    code, figures = run_post("adc_load", tmp_path)
    assert code != 0
    assert figures == {}


# overload

@pytest.mark.parametrize("driven", [1.2, -0.9])
def test_overload_known_answer(tmp_path, driven):
    tau = 1e-3
    time = np.linspace(0.0, 50e-3, 50001)
    after = np.clip(time - 30e-3, 0.0, None)
    difference = np.where(time < 10e-3, 0.1, np.where(time < 30e-3, driven, 0.1 + (driven - 0.1) * np.exp(-after / tau)))
    write_wrdata(tmp_path / "overload.dat", ["time", "v(outp)", "v(outn)", "vin", "cm1"],
                 [time, 1.48 + difference / 2, 1.48 - difference / 2, np.full_like(time, 0.1),
                  np.full_like(time, 1.5)])
    code, figures = run_post("overload", tmp_path)
    assert code == 0
    # the last moment outside 1 mV of the 0.1 V final value
    assert figures["recovery_ms"] == [pytest.approx(tau * math.log(abs(driven - 0.1) / 1e-3) * 1e3, rel=0.01)]
    assert figures["final_cm_v"] == [pytest.approx(1.48, abs=1e-4)]
    assert figures["final_vdiff_v"] == [pytest.approx(0.1, abs=1e-4)]


# clamp

CLAMP_BACK = 8e-3 + 2 * 50e-6 + 3e-3


def write_clamp(folder, high, low, current, tau=1e-3):
    """Overload: vadc and vcm lost from 8 to 11.1 ms, the higher output 0.55 V over vadc with
    a 1 uA spike at the fall. Dc: both outputs recover exponentially from 0 V after the return."""
    time = np.linspace(0.0, 26e-3, 26001)
    down = (time >= 8.05e-3) & (time <= 11.05e-3)
    vadc = np.where(down, 0.0, 3.3)
    spike = np.where((time >= 8.0e-3) & (time < 8.06e-3), 1e-6, 0.0)
    iadc = np.where(down, current, -2e-11) + spike
    outputs = {"high": np.where(down, 0.55, 2.07), "low": np.where(down, 0.1, 0.89)}
    write_wrdata(folder / "clamp_overload.dat", ["time", "v(outp)", "v(outn)", "v(vadc)", "iadc"],
                 [time, outputs[high], outputs[low], vadc, iadc])
    after = np.clip(time - CLAMP_BACK, 0.0, None)
    recover = np.where(time < CLAMP_BACK, 0.0, 1.0 - np.exp(-after / tau))
    plus, minus = np.where(down, 0.45, 1.7 * recover), np.where(down, 0.2, 1.3 * recover)
    before = time < 8e-3
    plus, minus = np.where(before, 1.7, plus), np.where(before, 1.3, minus)
    write_wrdata(folder / "clamp_dc.dat", ["time", "v(outp)", "v(outn)", "v(vadc)", "iadc"],
                 [time, plus, minus, vadc, iadc])


@pytest.mark.parametrize("high, low", [("high", "low"), ("low", "high")])
def test_clamp_known_answer(tmp_path, high, low):
    write_clamp(tmp_path, high, low, 40e-9)
    code, figures = run_post("clamp", tmp_path)
    assert code == 0
    assert figures["above_vadc_v"] == [pytest.approx(0.55, abs=1e-6)]
    assert figures["adc_current_ua"] == [pytest.approx(0.04, rel=1e-6)]
    assert figures["edge_current_ua"] == [pytest.approx(1.04, rel=1e-3)]
    # outp leaves its 1% band last, at tau ln(100)
    assert figures["recovery_ms"] == [pytest.approx(math.log(100.0), rel=0.01)]
    assert figures["final_cm_v"] == [pytest.approx(1.5, abs=1e-4)]
    assert figures["final_vdiff_v"] == [pytest.approx(0.4, abs=1e-4)]


def test_clamp_current_sign(tmp_path):
    # current out of vadc is no current into it
    write_clamp(tmp_path, "high", "low", -40e-9)
    code, figures = run_post("clamp", tmp_path)
    assert code == 0
    assert figures["adc_current_ua"] == [pytest.approx(-0.04, rel=1e-6)]


def test_clamp_short_record_fails(tmp_path):
    write_clamp(tmp_path, "high", "low", 40e-9)
    for name in ("clamp_overload.dat", "clamp_dc.dat"):
        lines = (tmp_path / name).read_text().splitlines()
        (tmp_path / name).write_text("\n".join(lines[:10001]) + "\n")
    code, figures = run_post("clamp", tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("missing", ["clamp_overload.dat", "clamp_dc.dat"])
def test_clamp_missing_record_fails(tmp_path, missing):
    write_clamp(tmp_path, "high", "low", 40e-9)
    (tmp_path / missing).unlink()
    code, figures = run_post("clamp", tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("garbled", ["clamp_overload.dat", "clamp_dc.dat"])
def test_clamp_garbled_record_fails(tmp_path, garbled):
    write_clamp(tmp_path, "high", "low", 40e-9)
    (tmp_path / garbled).write_text((CASES / "garbled.dat").read_text())
    code, figures = run_post("clamp", tmp_path)
    assert code != 0
    assert figures == {}


# channel_ac

def write_channel_ac(folder, corners, gains=(0.0, 0.0, 0.0), q=(0.7071, 0.7071, 0.7071)):
    """Second-order responses at codes 32, 0 and 63."""
    frequency = np.logspace(0, 5, 251)
    names = ("channel_ac.dat", "channel_ac_code0.dat", "channel_ac_code63.dat")
    for name, corner, gain, quality in zip(names, corners, gains, q):
        x = frequency / corner
        response = gain - 10 * np.log10((1 - x ** 2) ** 2 + (x / quality) ** 2)
        write_wrdata(folder / name, ["frequency", "gain"], [frequency, response])


def test_channel_ac_known_answer(tmp_path):
    write_channel_ac(tmp_path, (300.0, 570.0, 200.0), gains=(-0.4, -0.35, -0.5))
    code, figures = run_post("channel_ac", tmp_path)
    assert code == 0
    assert figures["cutoff_hz"] == [pytest.approx(300.0, rel=0.01)]
    assert figures["peaking_db"] == [pytest.approx(0.0, abs=1e-3)]
    assert figures["cutoff_code0_hz"] == [pytest.approx(570.0, rel=0.01)]
    assert figures["cutoff_code63_hz"] == [pytest.approx(200.0, rel=0.01)]
    assert figures["gain_gap_code0_db"] == [pytest.approx(0.05, abs=1e-3)]
    assert figures["gain_gap_code63_db"] == [pytest.approx(-0.1, abs=1e-3)]
    assert figures["range_low"] == [pytest.approx(1.9, rel=0.01)]
    assert figures["range_high"] == [pytest.approx(1.5, rel=0.01)]


def test_channel_ac_peaking_at_each_end(tmp_path):
    # q of 1 peaks 1.25 dB
    write_channel_ac(tmp_path, (300.0, 570.0, 200.0), q=(0.7071, 1.0, 0.7071))
    _, figures = run_post("channel_ac", tmp_path)
    assert figures["peaking_code0_db"] == [pytest.approx(1.25, abs=0.02)]
    assert figures["peaking_code63_db"] == [pytest.approx(0.0, abs=1e-3)]
    write_channel_ac(tmp_path, (300.0, 570.0, 200.0), q=(0.7071, 0.7071, 1.0))
    _, figures = run_post("channel_ac", tmp_path)
    assert figures["peaking_code0_db"] == [pytest.approx(0.0, abs=1e-3)]
    assert figures["peaking_code63_db"] == [pytest.approx(1.25, abs=0.02)]


@pytest.mark.parametrize("missing", ["channel_ac_code0.dat", "channel_ac_code63.dat"])
def test_channel_ac_missing_end_fails(tmp_path, missing):
    write_channel_ac(tmp_path, (300.0, 570.0, 200.0))
    (tmp_path / missing).unlink()
    code, figures = run_post("channel_ac", tmp_path)
    assert code != 0
    assert figures == {}


# bad records

@pytest.mark.parametrize("bench", ["ota_dc", "channel_ac", "channel_thd", "channel_wake",
                                   "channel_tran", "adc_load", "overload", "bias_start"])
def test_missing_record_fails(tmp_path, bench):
    code, figures = run_post(bench, tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("bench", ["ota_dc", "channel_ac", "channel_thd", "channel_wake",
                                   "channel_tran", "adc_load", "overload", "bias_start"])
def test_garbled_record_fails(tmp_path, bench):
    (tmp_path / f"{bench}.dat").write_text((CASES / "garbled.dat").read_text())
    code, figures = run_post(bench, tmp_path)
    assert code != 0
    assert figures == {}


def test_unknown_bench_fails(tmp_path):
    code, _ = run_post("nobench", tmp_path)
    assert code != 0


# channel_noise

NOISE_FREQUENCY = np.logspace(-1, 4, 251)


def write_rawfile(path, names, columns, frequency=NOISE_FREQUENCY):
    header = ["Title: channel_noise", "Date: now", "Plotname: Noise Spectral Density Curves",
              "Flags: real", f"No. Variables: {len(names) + 1}", f"No. Points: {frequency.size}",
              "Variables:", "\t0\tfrequency\tfrequency grid=3"]
    header += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names, start=1)]
    table = np.column_stack([frequency, *columns]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def write_channel_noise(folder, parts, gain=1.0, frequency=NOISE_FREQUENCY):
    """Records of a channel whose devices each give a density of their own,
    parts being {device: {source: density}}."""
    names, columns = [], []
    total = np.zeros_like(frequency)
    for device, sources in parts.items():
        power = sum(density**2 for density in sources.values())
        names.append(f"onoise_{device}")
        columns.append(np.sqrt(power))
        for source, density in sources.items():
            names.append(f"onoise_{device}_{source}")
            columns.append(density)
        total = total + power
    onoise = np.sqrt(total)
    write_rawfile(folder / "channel_noise_devices.raw",
                  ["inoise_spectrum", *names, "onoise_spectrum"], [onoise / gain, *columns, onoise], frequency)
    write_wrdata(folder / "channel_noise.dat", ["frequency", "inoise", "onoise"],
                 [frequency, onoise / gain, onoise])


def flat(level):
    return np.full_like(NOISE_FREQUENCY, level)


WHITE_CHANNEL = {
    "n.xdut.xota1.x0.nsg13_hv_pmos": {"flicker": flat(30e-9), "idid": flat(40e-9)},
    "n.xdut.xotaq.x9.nsg13_hv_nmos": {"idid": flat(50e-9)},
    "n.xdut.xota2.x5.nr1": {"body thermal noise": flat(60e-9)},
    "n.xdut.xcmfb2.xmd1.nsg13_hv_nmos": {"idid": flat(30e-9)},
    "rsp": {"thermal": flat(20e-9), "1overf": flat(0.0)},
    "d.xdut.xclamp.xdnn.d1": {"id": flat(10e-9)},
}


def test_channel_noise_white_known_answer(tmp_path):
    # 100 nV/rtHz at the output in all, shared out in whole percent
    write_channel_noise(tmp_path, WHITE_CHANNEL, gain=0.5)
    code, figures = run_post("channel_noise", tmp_path)
    assert code == 0
    assert figures["start_hz"] == [pytest.approx(0.1)]
    assert figures["in_10hz_nv"] == [pytest.approx(200.0, rel=1e-6)]
    assert figures["in_100hz_nv"] == [pytest.approx(200.0, rel=1e-6)]
    assert figures["in_300hz_uv"] == [pytest.approx(0.2 * math.sqrt(300.0 - 0.1), rel=1e-4)]
    assert figures["in_2khz_uv"] == [pytest.approx(0.2 * math.sqrt(2000.0 - 0.1), rel=1e-4)]
    assert figures["out_2khz_uv"] == [pytest.approx(0.1 * math.sqrt(2000.0 - 0.1), rel=1e-4)]
    assert figures["gain_10hz_db"] == [pytest.approx(20 * math.log10(0.5), abs=1e-4)]
    expected = {"ota1": 25.0, "otaq": 25.0, "ota3": 0.0, "ota2": 36.0, "cmfb1": 0.0,
                "cmfb2": 9.0, "bias": 0.0, "source": 4.0, "other": 1.0}
    for block, share in expected.items():
        assert figures[f"share_{block}_pct"] == [pytest.approx(share, abs=1e-6)]


def test_channel_noise_flicker_known_answer(tmp_path):
    # a density squared of A/f integrates to A ln(stop/start)
    level = 1e-12
    write_channel_noise(tmp_path, {"n.xdut.xotaq.x3.nsg13_hv_pmos": {"flicker": np.sqrt(level / NOISE_FREQUENCY)}})
    code, figures = run_post("channel_noise", tmp_path)
    assert code == 0
    assert figures["in_10hz_nv"] == [pytest.approx(math.sqrt(level / 10.0) * 1e9, rel=1e-6)]
    assert figures["in_300hz_uv"] == [pytest.approx(math.sqrt(level * math.log(3000.0)) * 1e6, rel=1e-3)]
    assert figures["in_2khz_uv"] == [pytest.approx(math.sqrt(level * math.log(20000.0)) * 1e6, rel=1e-3)]
    assert figures["share_otaq_pct"] == [pytest.approx(100.0, abs=1e-6)]


def test_channel_noise_reads_columns_by_name(tmp_path):
    write_channel_noise(tmp_path, WHITE_CHANNEL, gain=0.5)
    onoise = np.full_like(NOISE_FREQUENCY, 100e-9)
    write_wrdata(tmp_path / "channel_noise.dat", ["frequency", "onoise", "inoise"],
                 [NOISE_FREQUENCY, onoise, 2 * onoise])
    code, figures = run_post("channel_noise", tmp_path)
    assert code == 0
    assert figures["in_10hz_nv"] == [pytest.approx(200.0, rel=1e-6)]


@pytest.mark.parametrize("fault", ["swapped", "renamed", "fewer points"])
def test_channel_noise_wrong_column_fails(tmp_path, fault):
    write_channel_noise(tmp_path, WHITE_CHANNEL, gain=0.5)
    onoise = np.full_like(NOISE_FREQUENCY, 100e-9)
    names = ["frequency", "inoise", "onoise"]
    columns = [NOISE_FREQUENCY, 2 * onoise, onoise]
    if fault == "swapped":
        columns = [NOISE_FREQUENCY, onoise, 2 * onoise]
    elif fault == "renamed":
        names = ["frequency", "inoise_spectrum", "onoise"]
    else:
        columns = [column[::2] for column in columns]
    write_wrdata(tmp_path / "channel_noise.dat", names, columns)
    code, figures = run_post("channel_noise", tmp_path)
    assert code != 0
    assert figures == {}


def test_channel_noise_short_sweep_fails(tmp_path):
    frequency = np.logspace(-1, 3, 201)
    write_channel_noise(tmp_path, {"rsp": {"thermal": np.full_like(frequency, 20e-9)}}, frequency=frequency)
    code, figures = run_post("channel_noise", tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("density", [np.nan, -1e-9])
def test_channel_noise_negative_device_fails(tmp_path, density):
    # a fully-on thick-oxide switch can get negative thermal noise, which
    # leaves its own density nan and the total finite but low
    write_channel_noise(tmp_path, WHITE_CHANNEL)
    onoise = np.full_like(NOISE_FREQUENCY, 100e-9)
    switch = np.full_like(NOISE_FREQUENCY, density)
    write_rawfile(tmp_path / "channel_noise_devices.raw",
                  ["inoise_spectrum", "onoise_rsp", "onoise_n.xdut.xbias.xgs.nsg13_hv_pmos",
                   "onoise_n.xdut.xbias.xgs.nsg13_hv_pmos_idid", "onoise_spectrum"],
                  [onoise, onoise, switch, switch, onoise])
    code, figures = run_post("channel_noise", tmp_path)
    assert code != 0
    assert figures == {}


def test_channel_noise_devices_must_add_up(tmp_path):
    write_channel_noise(tmp_path, WHITE_CHANNEL)
    onoise = np.full_like(NOISE_FREQUENCY, 100e-9)
    write_rawfile(tmp_path / "channel_noise_devices.raw",
                  ["inoise_spectrum", "onoise_rsp", "onoise_spectrum"], [onoise, 0.5 * onoise, onoise])
    code, figures = run_post("channel_noise", tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("missing", ["channel_noise.dat", "channel_noise_devices.raw"])
def test_channel_noise_missing_record_fails(tmp_path, missing):
    write_channel_noise(tmp_path, WHITE_CHANNEL)
    (tmp_path / missing).unlink()
    code, figures = run_post("channel_noise", tmp_path)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("garbled", ["channel_noise.dat", "channel_noise_devices.raw"])
def test_channel_noise_garbled_record_fails(tmp_path, garbled):
    write_channel_noise(tmp_path, WHITE_CHANNEL)
    if garbled == "channel_noise.dat":
        (tmp_path / garbled).write_text((CASES / "noise_garbled.dat").read_text())
    else:
        raw = tmp_path / garbled
        raw.write_bytes(raw.read_bytes()[:-100])
    code, figures = run_post("channel_noise", tmp_path)
    assert code != 0
    assert figures == {}


# code_step

STEPS = ((10e-3, 0), (25e-3, 63), (40e-3, 32))


def write_code_step(folder, taus, stop=55e-3, amplitude=0.2):
    """Outputs that wake to 0.4 V differential, then after each step of the
    code drop by amplitude and recover with that step's tau; the common mode
    rises 30 mV at the first step and falls 40 mV at the last."""
    time = np.arange(0.0, stop + 1e-9, 10e-6)
    difference = np.where(time > 100e-6, 0.4 * (1 - np.exp(-(time - 100e-6) / 0.5e-3)), 0.0)
    common = np.where(time > 100e-6, 1.5 * (1 - np.exp(-(time - 100e-6) / 0.5e-3)), 0.0)
    for (edge, _), tau, shift in zip(STEPS, taus, (0.03, 0.0, -0.04)):
        after = time >= edge
        difference[after] -= amplitude * np.exp(-(time[after] - edge) / tau)
        common[after] += shift * np.exp(-(time[after] - edge) / 0.3e-3)
    write_wrdata(folder / "code_step.dat", ["time", "v(outp)", "v(outn)"],
                 [time, common + difference / 2, common - difference / 2])


@pytest.mark.parametrize("worst", [0, 1, 2])
def test_code_step_known_answer(tmp_path, worst):
    taus = [0.5e-3] * 3
    taus[worst] = 1.5e-3
    write_code_step(tmp_path, taus)
    code, figures = run_post("code_step", tmp_path)
    assert code == 0

    # the difference is last into its 4 mV band, at tau ln(0.2 / 0.004)
    for (_, step_code), tau in zip(STEPS, taus):
        assert figures[f"settle_code{step_code}_ms"] == [pytest.approx(tau * math.log(50) * 1e3, rel=0.01)]
    assert figures["settle_ms"] == [pytest.approx(1.5 * math.log(50), rel=0.01)]
    assert figures["cm_low_v"] == [pytest.approx(1.46, abs=1e-4)]
    assert figures["cm_high_v"] == [pytest.approx(1.53, abs=1e-4)]
    assert figures["final_cm_v"] == [pytest.approx(1.5, abs=1e-4)]
    assert figures["final_vdiff_v"] == [pytest.approx(0.4, abs=1e-4)]


def test_code_step_missing_record_fails(tmp_path):
    code, figures = run_post("code_step", tmp_path)
    assert code != 0
    assert figures == {}


def test_code_step_garbled_record_fails(tmp_path):
    (tmp_path / "code_step.dat").write_text((CASES / "garbled.dat").read_text())
    code, figures = run_post("code_step", tmp_path)
    assert code != 0
    assert figures == {}


def test_code_step_record_ending_before_the_last_step_fails(tmp_path):
    write_code_step(tmp_path, [0.5e-3] * 3, stop=38e-3)
    code, figures = run_post("code_step", tmp_path)
    assert code != 0
    assert figures == {}
