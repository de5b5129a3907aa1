# ------------------------------------------------------------------------------
# measure.py -- filter measurements from ngspice output
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """Simulator output or a measurement request that cannot be evaluated."""


WINDOW_TOLERANCE   = 1e-6                   # relative, whole periods and span
MIN_POINTS_PERIOD  = 64                     # resampled points per tone period
HALF_POWER_DB      = -10.0 * math.log10(2.0)
AC_SCALE_NAME      = "frequency"


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(name, data, length, dtype):
    try:
        array = np.asarray(data, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} has {array.size} points, expected {length}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


def _real_vector(name, data, length=None):
    if np.iscomplexobj(data):
        raise MeasureError(f"{name} must be real")
    return _vector(name, data, length, float)


def _complex_vector(name, data, length=None):
    return _vector(name, data, length, complex)


def _increasing(name, data, minimum_points=2):
    array = _real_vector(name, data)
    if array.size < minimum_points:
        raise MeasureError(f"{name} needs at least {minimum_points} points")
    if np.any(np.diff(array) <= 0.0):
        raise MeasureError(f"{name} is not strictly increasing")
    return array


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not a number") from error
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0.0:
        raise MeasureError(f"{name} must be positive")
    return number


def _db(magnitude):
    return 20.0 * np.log10(magnitude)


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns the scale under its header name and every vector in columns.
    In an AC file a complex vector fills two adjacent columns of the same
    name (real, imaginary) and comes back complex.
    """
    path = Path(path)
    if isinstance(columns, str):
        columns = [columns]

    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0][1]
    if all(_is_number(token) for token in header):
        raise MeasureError(f"{path} has no header line (wr_vecnames not set)")
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data rows")

    # numeric table
    table = np.empty((len(lines) - 1, len(header)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, "
                               f"header names {len(header)}")
        try:
            table[row] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: non-numeric field") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a non-finite value")

    scale_name = header[0]
    scale = table[:, 0].copy()
    if np.any(np.diff(scale) <= 0.0):
        raise MeasureError(f"{path}: scale {scale_name} is not strictly increasing")

    # Only AC output carries complex pairs. A transient vector written twice
    # in a row must stay real, so pairing is keyed to the scale name.
    paired = scale_name == AC_SCALE_NAME
    vectors = {}
    index = 1
    while index < len(header):
        name = header[index]
        if paired and index + 1 < len(header) and header[index + 1] == name:
            vectors.setdefault(name, table[:, index] + 1j * table[:, index + 1])
            index += 2
        else:
            vectors.setdefault(name, table[:, index].copy())
            index += 1

    # requested vectors
    result = {scale_name: scale}
    for name in columns:
        if name == scale_name:
            continue
        if name not in vectors:
            raise MeasureError(f"{path} has no vector {name}")
        result[name] = vectors[name]
    return result


# ------------------------------------------------------------------------------
# Tone amplitude
# ------------------------------------------------------------------------------

def tone_amplitude(t, y, freq, t_start, t_stop, points=4096):
    """Peak amplitude of the tone at freq over [t_start, t_stop]."""
    t = _increasing("t", t)
    y = _real_vector("y", y, t.size)
    freq = _positive("freq", freq)
    t_start = _finite("t_start", t_start)
    t_stop = _finite("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasureError("t_stop must be later than t_start")

    span = t_stop - t_start
    slack = WINDOW_TOLERANCE * span
    if t[0] > t_start + slack or t[-1] < t_stop - slack:
        raise MeasureError(f"t covers {t[0]:g} to {t[-1]:g} s, "
                           f"window is {t_start:g} to {t_stop:g} s")

    periods = freq * span
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > WINDOW_TOLERANCE * periods:
        raise MeasureError(f"window holds {periods:.6f} periods of "
                           f"{freq:g} Hz, not a whole number")

    if isinstance(points, bool) or not isinstance(points, (int, np.integer)):
        raise MeasureError("points must be an integer")
    points = int(points)
    if points < MIN_POINTS_PERIOD * whole:
        raise MeasureError(f"{points} points give fewer than "
                           f"{MIN_POINTS_PERIOD} per period of {freq:g} Hz")

    # The grid stops one step short of t_stop and the bin index is the whole
    # period count, so every other whole-period tone falls exactly on a null.
    step = np.arange(points)
    grid = t_start + span * step / points
    samples = np.interp(grid, t, y)
    kernel = np.exp(-2j * np.pi * whole * step / points)
    return 2.0 * abs(np.dot(samples, kernel)) / points


def tone_ratio_db(t, y, f_ref, f_other, t_start, t_stop, points=4096):
    """20 log10 of A(f_ref) / A(f_other) in one window."""
    reference = tone_amplitude(t, y, f_ref, t_start, t_stop, points)
    other = tone_amplitude(t, y, f_other, t_start, t_stop, points)
    if reference == 0.0 or other == 0.0:
        raise MeasureError("tone amplitude is zero, ratio undefined")
    return float(_db(reference / other))


def hd3_dbc(t, y, f0, t_start, t_stop, points=4096):
    """Third harmonic relative to the fundamental in dBc."""
    f0 = _positive("f0", f0)
    return -tone_ratio_db(t, y, f0, 3.0 * f0, t_start, t_stop, points)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def _response(freq, h):
    freq = _increasing("freq", freq)
    if freq[0] <= 0.0:
        raise MeasureError("freq must be positive for log interpolation")
    gain = np.abs(_complex_vector("h", h, freq.size))
    if np.any(gain == 0.0):
        raise MeasureError("h has a zero gain, dB undefined")
    return freq, gain


def _log_crossing(f_low, f_high, level_low, level_high, target):
    fraction = (target - level_low) / (level_high - level_low)
    return fraction, f_low * (f_high / f_low) ** fraction


def f3db(freq, h, reference=None):
    """First -3 dB frequency of a low-pass response."""
    freq, gain = _response(freq, h)
    if reference is None:
        reference = gain[0]
    else:
        reference = _positive("reference", reference)

    level = _db(gain / reference)
    if level[0] < HALF_POWER_DB:
        raise MeasureError(f"gain is {level[0]:.2f} dB at the lowest "
                           f"frequency, already below -3 dB")
    below = np.flatnonzero(level <= HALF_POWER_DB)
    if below.size == 0:
        raise MeasureError("gain never falls to -3 dB")
    index = below[0]
    if index == 0:
        return float(freq[0])
    _, crossing = _log_crossing(freq[index - 1], freq[index],
                                level[index - 1], level[index], HALF_POWER_DB)
    return float(crossing)


def gain_db_at(freq, h, f):
    """Gain in dB at f, interpolated in log frequency."""
    freq, gain = _response(freq, h)
    f = _finite("f", f)
    if f < freq[0] or f > freq[-1]:
        raise MeasureError(f"{f:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log(f), np.log(freq), _db(gain)))


def attenuation_db(freq, h, f):
    """Passband gain at the lowest frequency minus the gain at f, in dB."""
    freq, gain = _response(freq, h)
    return float(_db(gain[0])) - gain_db_at(freq, gain, f)


# ------------------------------------------------------------------------------
# Group delay and spectra
# ------------------------------------------------------------------------------

PHASE_STEP_MAX = math.pi / 2.0              # rad between adjacent points


def group_delay(freq, h):
    """Group delay in seconds at every point of an AC response, -d(phase)/d(omega)."""
    freq, _ = _response(freq, h)
    if freq.size < 3:
        raise MeasureError("freq needs at least 3 points for a group delay")
    phase = np.unwrap(np.angle(_complex_vector("h", h, freq.size)))

    # Unwrapping cannot tell a fast phase from an aliased one, so a sweep this coarse is refused.
    step = np.max(np.abs(np.diff(phase)))
    if step > PHASE_STEP_MAX:
        raise MeasureError(f"phase moves {step:.2f} rad between points, the sweep is too coarse")
    return -np.gradient(phase, 2.0 * np.pi * freq, edge_order=2)


def value_at(freq, values, f):
    """A real curve at f, interpolated in log frequency."""
    freq = _increasing("freq", freq)
    if freq[0] <= 0.0:
        raise MeasureError("freq must be positive for log interpolation")
    values = _real_vector("values", values, freq.size)
    f = _finite("f", f)
    if f < freq[0] or f > freq[-1]:
        raise MeasureError(f"{f:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log(f), np.log(freq), values))


def peak(freq, values):
    """Frequency and value of the largest point of a real curve."""
    freq = _increasing("freq", freq, minimum_points=1)
    values = _real_vector("values", values, freq.size)
    index = int(np.argmax(values))
    return float(freq[index]), float(values[index])


def integrated_rms(freq, density, f_low, f_high):
    """RMS of a density in units per root hertz over f_low to f_high, trapezoidal in power."""
    freq = _increasing("freq", freq)
    if freq[0] <= 0.0:
        raise MeasureError("freq must be positive for log interpolation")
    density = _real_vector("density", density, freq.size)
    if np.any(density < 0.0):
        raise MeasureError("density holds a negative value")
    f_low = _positive("f_low", f_low)
    f_high = _positive("f_high", f_high)
    if f_high <= f_low:
        raise MeasureError("f_high must be above f_low")
    if f_low < freq[0] or f_high > freq[-1]:
        raise MeasureError(f"band {f_low:g} to {f_high:g} Hz is outside {freq[0]:g} to {freq[-1]:g} Hz")

    inside = (freq > f_low) & (freq < f_high)
    band = np.concatenate(([f_low], freq[inside], [f_high]))
    power = np.concatenate(([value_at(freq, density, f_low)], density[inside],
                            [value_at(freq, density, f_high)])) ** 2
    return float(math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    try:
        tv = np.asarray(tv, dtype=complex)
        ti = np.asarray(ti, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError("tv and ti must be numeric") from error
    if tv.shape != ti.shape:
        raise MeasureError(f"tv has shape {tv.shape}, ti has {ti.shape}")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("tv or ti holds a non-finite value")

    denominator = tv + ti + 2.0
    if np.any(denominator == 0.0):
        raise MeasureError("tv + ti + 2 is zero")
    loop = (tv * ti - 1.0) / denominator
    return complex(loop) if loop.ndim == 0 else loop


def phase_margin(freq, T):
    """Phase margin in degrees at the first unity-gain crossing of T."""
    freq = _increasing("freq", freq)
    if freq[0] <= 0.0:
        raise MeasureError("freq must be positive for log interpolation")
    loop = _complex_vector("T", T, freq.size)
    magnitude = np.abs(loop)
    if np.any(magnitude == 0.0):
        raise MeasureError("T has a zero magnitude, dB undefined")

    if magnitude[0] < 1.0:
        raise MeasureError("no loop gain")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90.0:
        raise MeasureError(f"T phase is {phase[0]:.1f} deg at the lowest "
                           f"frequency, expected near 0 (sign of T)")

    below = np.flatnonzero(magnitude < 1.0)
    if below.size == 0:
        raise MeasureError("|T| never falls below 1")
    index = below[0]
    level = _db(magnitude[index - 1:index + 1])
    fraction, _ = _log_crossing(freq[index - 1], freq[index],
                                level[0], level[1], 0.0)
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180.0 + crossing_phase)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(t, y, final, tolerance, t_from):
    """Time from t_from until y last leaves final +/- tolerance."""
    t = _increasing("t", t)
    y = _real_vector("y", y, t.size)
    final = _finite("final", final)
    tolerance = _positive("tolerance", tolerance)
    t_from = _finite("t_from", t_from)
    if t_from < t[0] or t_from >= t[-1]:
        raise MeasureError(f"t_from {t_from:g} s is outside the run")

    start = np.searchsorted(t, t_from, side="right")
    times = np.concatenate(([t_from], t[start:]))
    values = np.concatenate(([np.interp(t_from, t, y)], y[start:]))

    excess = np.abs(values - final) - tolerance
    outside = np.flatnonzero(excess > 0.0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1:
        raise MeasureError("not settled within the run")

    # band entry between the last outside sample and the next one
    t_out, t_in = times[last], times[last + 1]
    e_out, e_in = excess[last], excess[last + 1]
    crossing = t_out + (t_in - t_out) * e_out / (e_out - e_in)
    return float(crossing - t_from)


# ------------------------------------------------------------------------------
# Averages
# ------------------------------------------------------------------------------

def window_mean(t, y, t_start, t_stop):
    """Time average of y over the window, trapezoidal on the simulator's own steps."""
    t = _increasing("t", t)
    y = _real_vector("y", y, t.size)
    t_start = _finite("t_start", t_start)
    t_stop = _finite("t_stop", t_stop)
    if t_stop <= t_start:
        raise MeasureError("the window must end after it starts")
    if t_start < t[0] or t_stop > t[-1] * (1.0 + WINDOW_TOLERANCE):
        raise MeasureError("the window is not covered by the run")
    t_stop = min(t_stop, t[-1])

    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

def nearest_code(codes, values, target):
    """Code whose value is nearest target, the lower code on a tie."""
    codes = list(codes)
    values = _real_vector("values", values)
    if not codes or values.size == 0:
        raise MeasureError("codes and values must not be empty")
    if len(codes) != values.size:
        raise MeasureError(f"{len(codes)} codes but {values.size} values")
    target = _finite("target", target)

    distance = np.abs(values - target)
    best = 0
    for index in range(1, len(codes)):
        if distance[index] < distance[best] or (
                distance[index] == distance[best] and codes[index] < codes[best]):
            best = index
    return codes[best]


def worst(values, limit_min=None, limit_max=None):
    """Value with the least margin to the given limits."""
    values = _real_vector("values", values)
    if values.size == 0:
        raise MeasureError("values must not be empty")
    if limit_min is None and limit_max is None:
        raise MeasureError("give limit_min, limit_max or both")

    margin = np.full(values.size, np.inf)
    if limit_min is not None:
        limit_min = _finite("limit_min", limit_min)
        margin = np.minimum(margin, values - limit_min)
    if limit_max is not None:
        limit_max = _finite("limit_max", limit_max)
        margin = np.minimum(margin, limit_max - values)
    if limit_min is not None and limit_max is not None and limit_min > limit_max:
        raise MeasureError("limit_min is above limit_max")
    return float(values[np.argmin(margin)])


# ------------------------------------------------------------------------------
# Large-signal linearity
# ------------------------------------------------------------------------------

def intercept_amplitude(a_in, a_fundamental, a_im3):
    """Input third-order intercept, in the units of a_in, from one two-tone run.

    With each tone at a_in, the output holds each fundamental at a_fundamental
    and each third-order product at a_im3; the intercept is where the two
    extrapolate to equal size, a_in * sqrt(a_fundamental / a_im3).
    """
    a_in = _positive("a_in", a_in)
    a_fundamental = _positive("a_fundamental", a_fundamental)
    a_im3 = _positive("a_im3", a_im3)
    if a_im3 >= a_fundamental:
        raise MeasureError("the third-order product is not below the fundamental")
    return float(a_in * math.sqrt(a_fundamental / a_im3))


def compression_point(a_in, gains, small_signal, drop_db=1.0):
    """Input amplitude at which the gain has fallen drop_db below small_signal.

    a_in rises strictly; gains are the fundamental's output over input at each
    amplitude. The crossing is interpolated in dB against log amplitude
    between the two amplitudes around it.
    """
    a_in = _increasing("a_in", a_in)
    if a_in[0] <= 0.0:
        raise MeasureError("amplitudes must be positive")
    gains = _real_vector("gains", gains, a_in.size)
    if np.any(gains <= 0.0):
        raise MeasureError("gains must be positive")
    small_signal = _positive("small_signal", small_signal)
    drop_db = _positive("drop_db", drop_db)
    level = _db(gains / small_signal)
    if level[0] <= -drop_db:
        raise MeasureError(f"the gain is already {-level[0]:.2f} dB down at the least amplitude")
    below = np.flatnonzero(level <= -drop_db)
    if below.size == 0:
        raise MeasureError(f"the gain falls by only {-level.min():.2f} dB up to the greatest amplitude")
    index = below[0]
    _, crossing = _log_crossing(a_in[index - 1], a_in[index], level[index - 1], level[index], -drop_db)
    return float(crossing)


# ------------------------------------------------------------------------------
# Edges and windows
# ------------------------------------------------------------------------------

def first_crossing(t, y, level, rising=True):
    """Time at which y first crosses level in the given direction, interpolated."""
    t = _increasing("t", t)
    y = _real_vector("y", y, t.size)
    level = _finite("level", level)
    above = y > level if rising else y < level
    after = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    if after.size == 0:
        raise MeasureError(f"y never crosses {level:g} {'upwards' if rising else 'downwards'}")
    index = after[0]
    t0, t1, y0, y1 = t[index - 1], t[index], y[index - 1], y[index]
    return float(t0 + (t1 - t0) * (level - y0) / (y1 - y0))


def largest_window_mean(t, y, t_start, t_stop, span):
    """Largest mean of y over any window of length span inside t_start..t_stop, in steps of span/4."""
    t_start = _finite("t_start", t_start)
    t_stop = _finite("t_stop", t_stop)
    span = _positive("span", span)
    if t_stop - t_start < span:
        raise MeasureError("the interval is shorter than one window")
    starts = np.arange(t_start, t_stop - span * (1.0 - WINDOW_TOLERANCE), span / 4.0)
    return max(window_mean(t, y, start, start + span) for start in starts)
