"""Measurements on ngspice records, called by benches/post.py.

Records are written by wrdata with wr_singlescale and wr_vecnames set. Any bad
input raises ValueError.
"""

import math

import numpy as np

HALF_POWER_DB = 10.0 * math.log10(2.0)
SAMPLES_PER_PERIOD = 2048
FINAL_FRACTION = 0.01


def _vector(name, values, minimum=2):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _scale(name, values, minimum=2):
    array = _vector(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _pair(scale_name, scale, name, values, minimum=2):
    scale = _scale(scale_name, scale, minimum)
    values = _vector(name, values, minimum)
    if values.size != scale.size:
        raise ValueError(f"{name} has {values.size} points, {scale_name} has {scale.size}")
    return scale, values


def _number(name, value, low=None, high=None):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    if low is not None and value <= low:
        raise ValueError(f"{name} must be above {low:g}")
    if high is not None and value > high:
        raise ValueError(f"{name} must be at most {high:g}")
    return value


def final_value(t, v):
    """Mean over the last 1% of the record's time span."""
    tail = t >= t[-1] - FINAL_FRACTION * (t[-1] - t[0])
    return float(np.mean(v[tail]))


def _crossing(t0, t1, e0, e1):
    """Time where a quantity linear between (t0, e0) and (t1, e1) is zero."""
    if e0 == e1:
        return t1
    return t0 + (t1 - t0) * e0 / (e0 - e1)


# spectral figures

def _harmonics(t, v, freq, periods, orders):
    t, v = _pair("t", t, "v", v)
    freq = _number("freq", freq, low=0.0)
    if periods is None or int(periods) != periods or periods < 1:
        raise ValueError("periods must be a whole number of at least 1")
    periods = int(periods)

    start = t[-1] - periods / freq
    if start < t[0]:
        raise ValueError(f"the record is shorter than {periods} periods of {freq:g} Hz")
    inside = np.count_nonzero(t >= start)
    if inside < 2 * max(orders) + 2:
        raise ValueError(f"only {inside} points in the last {periods} periods")

    # uneven ngspice steps are interpolated onto a grid that ends one step
    # before the last point, so the record holds whole periods exactly
    count = SAMPLES_PER_PERIOD * periods
    grid = start + np.arange(count) * (periods / freq) / count
    samples = np.interp(grid, t, v)
    phase = 2.0 * math.pi * freq * (grid - start)
    amplitudes = []
    for order in orders:
        cosine = 2.0 / count * np.dot(samples, np.cos(order * phase))
        sine = 2.0 / count * np.dot(samples, np.sin(order * phase))
        amplitudes.append(math.hypot(cosine, sine))
    return amplitudes


def thd_dbc(t, v, freq, periods):
    """THD over harmonics 2 to 9 in dBc, over the last whole periods."""
    amplitudes = _harmonics(t, v, freq, periods, range(1, 10))
    fundamental = amplitudes[0]
    if fundamental <= 0.0:
        raise ValueError(f"no component at {freq:g} Hz")
    distortion = math.sqrt(sum(a * a for a in amplitudes[1:]))
    return 20.0 * math.log10(max(distortion / fundamental, 1e-15))


def harmonic_levels_dbc(t, v, freq, periods, highest):
    """Level of each harmonic 2 to highest against the fundamental, in dBc."""
    if highest is None or int(highest) != highest or highest < 2:
        raise ValueError("highest must be a whole number of at least 2")
    amplitudes = _harmonics(t, v, freq, periods, range(1, int(highest) + 1))
    if amplitudes[0] <= 0.0:
        raise ValueError(f"no component at {freq:g} Hz")
    return [20.0 * math.log10(max(a / amplitudes[0], 1e-15)) for a in amplitudes[1:]]


def tone_amplitude(t, v, freq, periods):
    """Amplitude of the component at freq over the last whole periods."""
    return _harmonics(t, v, freq, periods, [1])[0]


def fitted_tone(t, v, freq, periods):
    """Amplitude of a sine at freq fitted with an offset to the points in the
    last whole periods, by least squares.

    The points may be few and unevenly spaced, such as an adc's samples,
    which tone_amplitude would interpolate.
    """
    t, v = _pair("t", t, "v", v, 4)
    freq = _number("freq", freq, low=0.0)
    if periods is None or int(periods) != periods or periods < 1:
        raise ValueError("periods must be a whole number of at least 1")

    start = t[-1] - periods / freq
    if start < t[0]:
        raise ValueError(f"the record is shorter than {periods} periods of {freq:g} Hz")
    inside = t > start
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"only {np.count_nonzero(inside)} points in the last {periods} periods")

    phase = 2.0 * math.pi * freq * (t[inside] - start)
    basis = np.column_stack([np.ones_like(phase), np.cos(phase), np.sin(phase)])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, v[inside], rcond=None)
    if rank < 3:
        raise ValueError(f"the points do not fix a sine at {freq:g} Hz")
    return float(math.hypot(coefficients[1], coefficients[2]))


# time-domain figures

def settle_time(t, signals, t_edge, tolerance=0.01, absolute=0.0):
    """Time from t_edge until every signal stays within its band about its final value.

    The band is tolerance times the final value, but never narrower than
    absolute, which sets the band of a signal that settles near zero. A
    signal still outside its band at the end of the record gives the whole
    record after the edge.
    """
    t = _scale("t", t, 3)
    if signals is None:
        raise ValueError("signals are missing")
    if isinstance(signals, np.ndarray) and signals.ndim == 1:
        signals = [signals]
    signals = [_vector(f"signal {k}", s, 3) for k, s in enumerate(signals)]
    if not signals:
        raise ValueError("signals are empty")
    t_edge = _number("t_edge", t_edge)
    tolerance = _number("tolerance", tolerance, low=0.0, high=1.0)
    absolute = _number("absolute", absolute)
    if absolute < 0.0:
        raise ValueError("absolute must not be negative")
    if not t[0] <= t_edge < t[-1]:
        raise ValueError("t_edge lies outside the record")

    after = np.nonzero(t >= t_edge)[0]
    latest = t_edge
    for k, s in enumerate(signals):
        if s.size != t.size:
            raise ValueError(f"signal {k} has {s.size} points, t has {t.size}")
        final = final_value(t, s)
        band = max(tolerance * abs(final), absolute)
        if band <= 0.0:
            raise ValueError(f"signal {k} settles at zero, give an absolute band")
        excess = np.abs(s[after] - final) - band
        outside = np.nonzero(excess > 0.0)[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == after.size - 1:
            return float(t[-1] - t_edge)
        i, j = after[last], after[last + 1]
        latest = max(latest, _crossing(t[i], t[j], excess[last], excess[last + 1]))
    return float(latest - t_edge)


def rise_time_to(t, v, t_edge, fraction=0.9):
    """Time from t_edge until v first reaches fraction of its final value."""
    t, v = _pair("t", t, "v", v, 3)
    t_edge = _number("t_edge", t_edge)
    fraction = _number("fraction", fraction, low=0.0, high=1.0)
    if not t[0] <= t_edge < t[-1]:
        raise ValueError("t_edge lies outside the record")

    final = final_value(t, v)
    if final == 0.0:
        raise ValueError("the final value is zero")
    level = fraction * final
    after = np.nonzero(t >= t_edge)[0]
    reached = np.nonzero(np.sign(final) * (v[after] - level) >= 0.0)[0]
    if reached.size == 0:
        raise ValueError("v never reaches the level")
    first = reached[0]
    if first == 0:
        return 0.0
    i, j = after[first - 1], after[first]
    return float(_crossing(t[i], t[j], v[i] - level, v[j] - level) - t_edge)


def crossings(t, v, level, rising=True):
    """Times at which v crosses level upwards (or downwards), interpolated."""
    t, v = _pair("t", t, "v", v)
    level = _number("level", level)
    above = v >= level
    if rising:
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    return np.array([_crossing(t[k], t[k + 1], v[k] - level, v[k + 1] - level) for k in steps])


# sweep figures

def linear_edges(x, g, drop=0.05):
    """Ends of the contiguous span about the peak of g where g stays within drop of the peak."""
    x = _vector("x", x, 3)
    g = _vector("g", g, 3)
    if g.size != x.size:
        raise ValueError(f"g has {g.size} points, x has {x.size}")
    steps = np.diff(x)
    if np.all(steps < 0):
        x, g = x[::-1], g[::-1]
    elif not np.all(steps > 0):
        raise ValueError("x is not strictly monotonic")
    drop = _number("drop", drop, low=0.0, high=1.0)

    peak = int(np.argmax(g))
    if g[peak] <= 0.0:
        raise ValueError("g has no positive peak")

    # a transconductance below zero means the sweep jumped between states
    if np.any(g < 0.0):
        raise ValueError("g goes negative, so the sweep left its operating point")
    excess = g - (1.0 - drop) * g[peak]

    low = peak
    while low > 0 and excess[low - 1] >= 0.0:
        low -= 1
    high = peak
    while high < g.size - 1 and excess[high + 1] >= 0.0:
        high += 1

    lower = x[0] if low == 0 else _crossing(x[low - 1], x[low], excess[low - 1], excess[low])
    upper = x[-1] if high == g.size - 1 else _crossing(x[high], x[high + 1], excess[high], excess[high + 1])
    return float(lower), float(upper)


def ramp_gm(time, vin, current, start, step, span):
    """Transconductance of a quasi-static input ramp that begins at start,
    taken from -span to span on a grid of step in the input: the grid and
    d(current)/d(vin)."""
    time = _vector("time", time, 3)
    vin = _vector("vin", vin, 3)
    current = _vector("current", current, 3)
    if not time.size == vin.size == current.size:
        raise ValueError(f"time, vin and current have {time.size}, {vin.size} and {current.size} points")
    ramp = time >= start
    vin, current = vin[ramp], current[ramp]
    if vin.size < 3 or not np.all(np.diff(vin) > 0):
        raise ValueError("the input does not rise through the ramp")
    if vin[0] > -span or vin[-1] < span:
        raise ValueError(f"the ramp from {vin[0]:g} to {vin[-1]:g} V does not cover {span:g} V either way")
    grid = np.linspace(-span, span, int(round(2 * span / step)) + 1)
    return grid, np.gradient(np.interp(grid, vin, current), grid)


def linear_range(x, g, drop=0.05):
    """Span of x over which g stays within drop of its peak, about the peak."""
    lower, upper = linear_edges(x, g, drop)
    return upper - lower


def cutoff(f, mag_db):
    """-3 dB frequency against the lowest-frequency gain, and the peaking in dB."""
    f, mag_db = _pair("f", f, "mag_db", mag_db, 2)
    if f[0] <= 0.0:
        raise ValueError("f must be positive")

    reference = mag_db[0]
    level = reference - HALF_POWER_DB
    below = np.nonzero(mag_db < level)[0]
    if below.size == 0:
        raise ValueError("the response never falls 3 dB below its low-frequency gain")
    k = below[0]
    logs = np.log10(f)
    corner = 10.0 ** _crossing(logs[k - 1], logs[k], mag_db[k - 1] - level, mag_db[k] - level)
    peaking = max(float(np.max(mag_db) - reference), 0.0)
    return float(corner), peaking


# records

def read_wrdata(path):
    """{name: column} of a wrdata file; a complex vector becomes one complex column."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds non-finite values")

    # ngspice names a complex vector twice, real part first
    columns = {}
    k = 0
    while k < len(names):
        name = names[k].lower()
        if name in columns:
            raise ValueError(f"{path}: {names[k]} appears twice")
        if k + 1 < len(names) and names[k + 1].lower() == name:
            columns[name] = table[:, k] + 1j * table[:, k + 1]
            k += 2
        else:
            columns[name] = table[:, k]
            k += 1
    return names[0].lower(), columns


def column(columns, name, complex_ok=False):
    key = name.lower()
    if key not in columns:
        raise ValueError(f"no column {name}")
    column = columns[key]
    if np.iscomplexobj(column) and not complex_ok:
        raise ValueError(f"{name} is complex")
    return column
