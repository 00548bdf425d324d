import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402


def uneven_time(stop, count, seed=1):
    """Strictly increasing time points with steps that vary by a factor of 4."""
    steps = np.random.default_rng(seed).uniform(1.0, 4.0, count - 1)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def write_wrdata(path, names, columns):
    lines = [" ".join(f"{name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# thd and tone

FREQ = 50.0


def distorted(t, amplitudes, offset=0.2):
    v = offset + amplitudes[1] * np.sin(2 * math.pi * FREQ * t)
    for order, amplitude in amplitudes.items():
        if order > 1:
            v = v + amplitude * np.cos(2 * math.pi * order * FREQ * t + 0.1 * order)
    return v


def test_thd_known_harmonics():
    t = uneven_time(6.3 / FREQ, 40000)
    v = distorted(t, {1: 1.0, 2: 0.1, 3: 0.05})
    expected = 20 * math.log10(math.hypot(0.1, 0.05))
    assert measure.thd_dbc(t, v, FREQ, 4) == pytest.approx(expected, abs=0.01)


def test_thd_counts_ninth_but_not_tenth():
    t = uneven_time(4 / FREQ, 60000)
    v = distorted(t, {1: 2.0, 2: 0.02, 9: 0.04, 10: 0.5})
    expected = 20 * math.log10(math.hypot(0.02, 0.04) / 2.0)
    assert measure.thd_dbc(t, v, FREQ, 4) == pytest.approx(expected, abs=0.02)


def test_thd_uses_last_periods_only():
    t = uneven_time(8 / FREQ, 40000)
    v = distorted(t, {1: 1.0, 3: 0.01})
    v = v + np.where(t < 3.5 / FREQ, 0.3 * np.sin(2 * math.pi * 2 * FREQ * t), 0.0)
    assert measure.thd_dbc(t, v, FREQ, 4) == pytest.approx(-40.0, abs=0.01)
    assert measure.thd_dbc(t, v, FREQ, 8) > -20.0


def test_tone_amplitude():
    t = uneven_time(5.5 / FREQ, 30000)
    v = distorted(t, {1: 0.37, 2: 0.2, 5: 0.1}, offset=1.5)
    assert measure.tone_amplitude(t, v, FREQ, 5) == pytest.approx(0.37, rel=1e-4)
    assert measure.tone_amplitude(t, v, 2 * FREQ, 10) == pytest.approx(0.2, rel=1e-4)


def test_fitted_tone_on_sparse_samples():
    # 80 samples a period, as an adc at 4 kS/s sees 50 Hz
    t = 1.3e-3 + np.arange(200) / 4000.0
    v = 1.5 + 0.37 * np.sin(2 * math.pi * FREQ * t + 0.4) + 0.05 * np.sin(2 * math.pi * 3 * FREQ * t)
    assert measure.fitted_tone(t, v, FREQ, 2) == pytest.approx(0.37, rel=1e-9)
    assert measure.fitted_tone(t, v, 3 * FREQ, 6) == pytest.approx(0.05, rel=1e-9)


def test_fitted_tone_uses_last_periods_only():
    t = uneven_time(5 / FREQ, 300)
    v = np.where(t < 2.5 / FREQ, 0.9, 0.2) * np.sin(2 * math.pi * FREQ * t)
    assert measure.fitted_tone(t, v, FREQ, 2) == pytest.approx(0.2, rel=1e-9)
    assert measure.fitted_tone(t, v, FREQ, 4) > 0.3


def test_fitted_tone_rejects_bad_requests():
    t = np.arange(200) / 4000.0
    v = np.sin(2 * math.pi * FREQ * t)
    with pytest.raises(ValueError):
        measure.fitted_tone(t, v, FREQ, 3)
    with pytest.raises(ValueError):
        measure.fitted_tone(t, v, FREQ, 0)
    with pytest.raises(ValueError):
        measure.fitted_tone(t[::40], v[::40], FREQ, 2)
    with pytest.raises(ValueError):
        measure.fitted_tone(t, v, 0.0, 1)


def test_thd_rejects_short_record():
    t = uneven_time(3.9 / FREQ, 4000)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, np.sin(2 * math.pi * FREQ * t), FREQ, 4)
    with pytest.raises(ValueError):
        measure.thd_dbc(t, np.sin(2 * math.pi * FREQ * t), FREQ, 0)


# settle and rise

TAU = 1e-3
EDGE = 2e-3


def step(t, tau, start=0.0, stop=1.0):
    response = stop + (start - stop) * np.exp(-np.clip(t - EDGE, 0.0, None) / tau)
    return np.where(t < EDGE, start, response)


@pytest.mark.parametrize("slow_first", [True, False])
def test_settle_picks_the_later_signal(slow_first):
    t = np.linspace(0.0, 40 * TAU, 40001)
    fast = step(t, TAU, stop=1.0)
    slow = step(t, 2 * TAU, stop=-0.5)
    signals = [slow, fast] if slow_first else [fast, slow]
    assert measure.settle_time(t, signals, EDGE, 0.01) == pytest.approx(2 * TAU * math.log(100), rel=1e-3)


@pytest.mark.parametrize("taus", [(TAU, 3 * TAU), (3 * TAU, TAU)])
def test_settle_either_signal_last(taus):
    t = np.linspace(0.0, 60 * TAU, 60001)
    signals = [step(t, taus[0], start=1.0, stop=2.0), step(t, taus[1], start=3.0, stop=2.5)]
    expected = max(taus[0] * math.log(100 / 2.0), taus[1] * math.log(100 * 0.5 / 2.5))
    assert measure.settle_time(t, signals, EDGE, 0.01) == pytest.approx(expected, rel=1e-3)


def test_settle_near_zero_uses_absolute_band():
    t = np.linspace(0.0, 40 * TAU, 40001)
    decay = step(t, TAU, start=0.5, stop=0.0)
    assert measure.settle_time(t, [decay], EDGE, 0.01) == pytest.approx(t[-1] - EDGE)
    assert measure.settle_time(t, [decay], EDGE, 0.01, absolute=0.005) == pytest.approx(
        TAU * math.log(100), rel=1e-3)
    with pytest.raises(ValueError):
        measure.settle_time(t, [0.0 * decay], EDGE, 0.01)


def test_settle_ringing():
    t = np.linspace(0.0, 30 * TAU, 300001)
    x = np.clip(t - EDGE, 0.0, None)
    ring = 1.0 - np.exp(-x / TAU) * np.cos(2 * math.pi * x / TAU)
    measured = measure.settle_time(t, [ring], EDGE, 0.01)
    envelope = TAU * math.log(100)
    assert envelope - TAU < measured <= envelope
    assert abs(ring[t >= EDGE + measured + 1e-6] - 1.0).max() <= 0.01 + 1e-9


def test_settle_final_value_is_mean_of_last_percent():
    t = np.linspace(0.0, 10 * TAU, 1001)
    final = t[t >= 0.99 * t[-1]].mean()
    assert measure.settle_time(t, [t], EDGE, 0.01) == pytest.approx(0.99 * final - EDGE, rel=1e-9)


def test_settle_unsettled_gives_whole_record():
    t = np.linspace(0.0, 10 * TAU, 1001)
    late = np.where(t >= t[-2] + 1e-9, 1.0, 0.0)
    assert measure.settle_time(t, [np.ones_like(t), late], EDGE, 0.01) == pytest.approx(10 * TAU - EDGE)


@pytest.mark.parametrize("stop", [1.2, -0.7])
def test_rise_time_to(stop):
    t = np.linspace(0.0, 30 * TAU, 30001)
    v = step(t, TAU, stop=stop)
    assert measure.rise_time_to(t, v, EDGE, 0.9) == pytest.approx(TAU * math.log(10), rel=1e-3)
    assert measure.rise_time_to(t, v, EDGE, 0.5) == pytest.approx(TAU * math.log(2), rel=1e-3)


def test_rise_time_counts_from_edge():
    t = np.linspace(0.0, 30 * TAU, 30001)
    v = step(t, TAU)
    late = measure.rise_time_to(t, v, EDGE + TAU, 0.9)
    assert late == pytest.approx(TAU * math.log(10) - TAU, rel=1e-3)


def test_crossings_both_ways():
    t = np.linspace(0.0, 1.0, 1001)
    v = np.sin(2 * math.pi * 3 * t + 0.1)
    up = measure.crossings(t, v, 0.5, rising=True)
    down = measure.crossings(t, v, 0.5, rising=False)
    first = (math.asin(0.5) - 0.1) / (2 * math.pi * 3)
    second = (math.pi - math.asin(0.5) - 0.1) / (2 * math.pi * 3)
    assert up == pytest.approx(first + np.arange(3) / 3, abs=1e-5)
    assert down == pytest.approx(second + np.arange(3) / 3, abs=1e-5)
    assert measure.crossings(t, v, 2.0).size == 0


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        measure.crossings(T[::-1], V, 0.0)
    with pytest.raises(ValueError):
        measure.crossings(T, V, float("nan"))


# linear range

def trapezoid(x):
    return np.clip(np.minimum(x + 1.3, 1.5 - x), 0.0, 0.8) / 0.8 + np.where((x > 2.5) & (x < 3.0), 0.97, 0.0)


def test_linear_range_contiguous_about_peak():
    x = np.linspace(-2.0, 4.0, 6001)
    g = 1e-7 * trapezoid(x)
    lower, upper = measure.linear_edges(x, g, 0.05)
    assert (lower, upper) == pytest.approx((-1.3 + 0.8 * 0.95, 1.5 - 0.8 * 0.95), abs=1e-9)
    assert measure.linear_range(x, g, 0.05) == pytest.approx(2.8 - 2 * 0.8 * 0.95, abs=1e-9)
    assert measure.linear_range(x, g, 0.10) == pytest.approx(2.8 - 2 * 0.8 * 0.9, abs=1e-9)


def test_linear_range_descending_sweep():
    x = np.linspace(4.0, -2.0, 601)
    g = trapezoid(x)
    assert measure.linear_edges(x, g) == pytest.approx((-0.54, 0.74), abs=1e-9)


def test_linear_range_of_a_smooth_peak():
    x = np.linspace(-1.0, 1.0, 20001)
    g = 1.0 / (1.0 + (x / 0.4) ** 2)
    assert measure.linear_range(x, g, 0.05) == pytest.approx(2 * 0.4 * math.sqrt(1 / 0.95 - 1), rel=1e-5)


def test_linear_range_peak_at_sweep_end():
    x = np.linspace(0.0, 1.0, 101)
    assert measure.linear_edges(x, 1.0 - x, 0.05) == pytest.approx((0.0, 0.05), abs=1e-9)
    assert measure.linear_edges(x, x, 0.05) == pytest.approx((0.95, 1.0), abs=1e-9)


def test_linear_range_rejects_a_jump_between_states():
    x = np.linspace(-0.8, 0.8, 321)
    g = 1.6e-7 * (1.0 - 0.1 * x ** 2)
    g[3:5] = -1.2e-5
    with pytest.raises(ValueError, match="negative"):
        measure.linear_range(x, g, 0.05)
    with pytest.raises(ValueError, match="negative"):
        measure.linear_range(x[::-1], g[::-1], 0.05)


# cutoff and peaking

def response_db(f, f0, q, gain=1.0):
    x = f / f0
    return 20 * np.log10(gain / np.abs(1 - x ** 2 + 1j * x / q))


def test_cutoff_first_order():
    f = np.logspace(0, 5, 251)
    mag = 20 * np.log10(0.5 / np.abs(1 + 1j * f / 300.0))
    corner, peaking = measure.cutoff(f, mag)
    assert corner == pytest.approx(300.0, rel=1e-3)
    assert peaking == 0.0


def test_cutoff_butterworth():
    f = np.logspace(0, 5, 251)
    corner, peaking = measure.cutoff(f, response_db(f, 285.0, 1 / math.sqrt(2), gain=2.0))
    assert corner == pytest.approx(285.0, rel=1e-3)
    assert peaking == 0.0


def test_cutoff_peaking_q2():
    q = 2.0
    f0 = 300.0
    f = np.sort(np.append(np.logspace(0, 5, 251), f0 * math.sqrt(1 - 1 / (2 * q * q))))
    corner, peaking = measure.cutoff(f, response_db(f, f0, q))
    y = (1.75 + math.sqrt(1.75 ** 2 + 4)) / 2
    assert corner == pytest.approx(f0 * math.sqrt(y), rel=1e-3)
    peak = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    assert peaking == pytest.approx(peak - response_db(f[0], f0, q), abs=1e-9)


def test_cutoff_interpolates_in_log_frequency():
    corner, peaking = measure.cutoff([10.0, 100.0, 1000.0, 10000.0], [0.0, 0.0, -20.0, -40.0])
    assert corner == pytest.approx(100.0 * 10 ** (10 * math.log10(2) / 20), rel=1e-12)
    assert peaking == 0.0


def test_cutoff_needs_the_roll_off():
    f = np.logspace(0, 2, 50)
    with pytest.raises(ValueError):
        measure.cutoff(f, response_db(f, 300.0, 0.7))


# bad input

T = np.linspace(0.0, 0.1, 1001)
V = np.sin(2 * math.pi * FREQ * T)
CALLS = {
    "thd": lambda t, v: measure.thd_dbc(t, v, FREQ, 2),
    "tone": lambda t, v: measure.tone_amplitude(t, v, FREQ, 2),
    "fitted tone": lambda t, v: measure.fitted_tone(t, v, FREQ, 2),
    "crossings": lambda t, v: measure.crossings(t, v, 0.5),
    "settle": lambda t, v: measure.settle_time(t, [v], 0.01, 0.01, 1e-3),
    "rise": lambda t, v: measure.rise_time_to(t, v, 0.0, 0.5),
    "linear": lambda t, v: measure.linear_range(t, None if v is None else v + 1.5, 0.05),
    "cutoff": lambda t, v: measure.cutoff(None if t is None else t + 1.0, None if v is None else 10.0 * v),
}
BAD = {
    "missing": (None, V),
    "missing values": (T, None),
    "empty": (np.array([]), np.array([])),
    "nan": (T, np.where(T > 0.05, np.nan, V)),
    "inf": (np.where(T > 0.05, np.inf, T), V),
    "unordered": (np.concatenate([T[:500], T[501:502], T[500:501], T[502:]]), V),
    "repeated": (np.concatenate([T[:500], T[499:999]]), V[:999]),
    "too short": (T[:1], V[:1]),
    "unequal lengths": (T, V[:-3]),
    "two-dimensional": (np.vstack([T, T]), np.vstack([V, V])),
}


@pytest.mark.parametrize("kind", CALLS)
def test_good_input_passes(kind):
    assert np.all(np.isfinite(CALLS[kind](T, V)))


@pytest.mark.parametrize("kind", CALLS)
@pytest.mark.parametrize("case", BAD)
def test_bad_input_raises(kind, case):
    t, v = BAD[case]
    with pytest.raises(ValueError):
        CALLS[kind](t, v)


def test_bad_arguments_raise():
    with pytest.raises(ValueError):
        measure.thd_dbc(T, V, float("nan"), 2)
    with pytest.raises(ValueError):
        measure.thd_dbc(T, V, FREQ, 2.5)
    with pytest.raises(ValueError):
        measure.settle_time(T, [V], 0.5, 0.01)
    with pytest.raises(ValueError):
        measure.settle_time(T, [], 0.01, 0.01)
    with pytest.raises(ValueError):
        measure.rise_time_to(T, V, 0.0, 1.5)
    with pytest.raises(ValueError):
        measure.linear_range(T, -np.abs(V), 0.05)
    with pytest.raises(ValueError):
        measure.rise_time_to(T, 0.0 * V, 0.0, 0.9)


# records

def scale_of(columns):
    scale = next(iter(columns.values()))
    return scale.real if np.iscomplexobj(scale) else scale


def test_record_thd_and_tone(tmp_path):
    t = uneven_time(4.5 / FREQ, 20000)
    v = distorted(t, {1: 0.5, 2: 0.005})
    path = tmp_path / "thd.dat"
    write_wrdata(path, ["time", "v(outp)", "vdiff"], [t, 1.5 + v / 2, v])

    _, columns = measure.read_wrdata(path)
    time = scale_of(columns)
    assert measure.thd_dbc(time, measure.column(columns, "vdiff"), FREQ, 4) == pytest.approx(-40.0, abs=0.01)
    assert measure.tone_amplitude(time, measure.column(columns, "V(OUTP)"), FREQ, 4) == pytest.approx(0.25, rel=1e-4)


def test_record_settle_two_signals(tmp_path):
    t = np.linspace(0.0, 40 * TAU, 4001)
    path = tmp_path / "wake.dat"
    write_wrdata(path, ["time", "outp", "outn"], [t, step(t, TAU, stop=1.6), step(t, 2 * TAU, stop=1.4)])
    _, columns = measure.read_wrdata(path)
    signals = [measure.column(columns, "outp"), measure.column(columns, "outn")]
    settle = measure.settle_time(scale_of(columns), signals, EDGE)
    assert settle == pytest.approx(2 * TAU * math.log(100), rel=2e-3)


def test_ngspice_records():
    _, columns = measure.read_wrdata(CASES / "rc_ac.dat")
    frequency = scale_of(columns)
    corner, peaking = measure.cutoff(frequency, measure.column(columns, "vdb(out)"))
    assert corner == pytest.approx(1 / (2 * math.pi * 1e-3), rel=1e-3)
    assert peaking == 0.0

    response = measure.column(columns, "v(out)", complex_ok=True)
    assert np.iscomplexobj(response)
    assert measure.cutoff(frequency, 20.0 * np.log10(np.abs(response))) == pytest.approx((corner, peaking), rel=1e-6)

    _, columns = measure.read_wrdata(CASES / "rc_step.dat")
    time = scale_of(columns)
    rise = measure.rise_time_to(time, measure.column(columns, "v(out)"), 1e-3, 0.9)
    assert rise == pytest.approx(1e-3 * math.log(10), rel=2e-3)
    signals = [measure.column(columns, "v(in)"), measure.column(columns, "v(out)")]
    assert measure.settle_time(time, signals, 1e-3) == pytest.approx(1e-3 * math.log(100), rel=2e-3)


@pytest.mark.parametrize("case", ["garbled.dat", "nan.dat", "nan_other.dat", "ragged.dat", "header_only.dat", "unordered.dat",
                                  "absent.dat"])
def test_bad_record_fails(case):
    with pytest.raises(ValueError):
        _, columns = measure.read_wrdata(CASES / case)
        measure.rise_time_to(scale_of(columns), measure.column(columns, "vdiff"), 0.0)


def test_bad_requests_fail():
    _, step_columns = measure.read_wrdata(CASES / "rc_step.dat")
    _, ac_columns = measure.read_wrdata(CASES / "rc_ac.dat")
    with pytest.raises(ValueError):
        measure.column(step_columns, "v(mid)")
    with pytest.raises(ValueError):
        measure.thd_dbc(scale_of(step_columns), measure.column(step_columns, "v(out)"), 50, 4)
    with pytest.raises(ValueError):
        measure.column(ac_columns, "v(out)")


def test_harmonic_levels_known_answer():
    t = np.linspace(0, 4 / FREQ, 8001)
    phase = 2 * math.pi * FREQ * t
    v = np.sin(phase) + 0.01 * np.sin(3 * phase) + 0.001 * np.cos(2 * phase)
    levels = measure.harmonic_levels_dbc(t, v, FREQ, 4, 5)
    assert levels[0] == pytest.approx(-60.0, abs=0.05)
    assert levels[1] == pytest.approx(-40.0, abs=0.05)
    assert levels[2] < -150 and levels[3] < -150


def test_harmonic_levels_reject_a_bad_order():
    t = np.linspace(0, 4 / FREQ, 8001)
    with pytest.raises(ValueError):
        measure.harmonic_levels_dbc(t, np.sin(2 * math.pi * FREQ * t), FREQ, 4, 1)


# ramp_gm

RAMP_TIME = np.linspace(1e-3, 18e-3, 3401)


def test_ramp_gm_known_slope():
    vin = -0.85 + (RAMP_TIME - 1e-3) * 100.0
    grid, gm = measure.ramp_gm(RAMP_TIME, vin, 160e-9 * vin + 2e-9, 1e-3, 5e-3, 0.8)
    assert grid[0] == pytest.approx(-0.8) and grid[-1] == pytest.approx(0.8) and grid.size == 321
    assert np.allclose(gm, 160e-9, rtol=1e-6)


def test_ramp_gm_of_a_short_ramp_fails():
    vin = -0.7 + (RAMP_TIME - 1e-3) * 90.0
    with pytest.raises(ValueError, match="cover"):
        measure.ramp_gm(RAMP_TIME, vin, 160e-9 * vin, 1e-3, 5e-3, 0.8)


def test_ramp_gm_of_a_falling_input_fails():
    vin = 0.85 - (RAMP_TIME - 1e-3) * 100.0
    with pytest.raises(ValueError, match="rise"):
        measure.ramp_gm(RAMP_TIME, vin, 160e-9 * vin, 1e-3, 5e-3, 0.8)


def test_ramp_gm_of_unequal_lengths_fails():
    with pytest.raises(ValueError, match="points"):
        measure.ramp_gm(RAMP_TIME, RAMP_TIME[:-1], RAMP_TIME, 1e-3, 5e-3, 0.8)
