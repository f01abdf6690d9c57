"""Waveform and sweep measurements used by the hulref benches."""

import math

import numpy as np

# Allows a window end that lands on the last sample within rounding
END_SLACK = 1e-9


def _series(t, v):
    if t is None or v is None:
        raise ValueError("missing time or value data")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value data must be one-dimensional")
    if len(t) != len(v):
        raise ValueError(f"length mismatch: {len(t)} times, {len(v)} values")
    if len(t) < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _window(t, period, start, periods):
    period = _positive(period, "period")
    start = _finite(start, "start")
    if start < t[0]:
        raise ValueError(f"window start {start} is before the first sample {t[0]}")
    if periods is None:
        count = math.floor((t[-1] - start) / period + END_SLACK)
    else:
        if int(periods) != periods:
            raise ValueError(f"periods must be a whole number, got {periods}")
        count = int(periods)
    if count < 1:
        raise ValueError("the data hold less than one whole period after the start")
    end = start + count * period
    if end > t[-1]:
        if end - t[-1] > END_SLACK * period:
            raise ValueError(f"window end {end} is after the last sample {t[-1]}")
        end = t[-1]
    return start, end


def _cumulative(t, v):
    steps = np.diff(t) * (v[1:] + v[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def _integral_at(t, v, cumulative, x):
    """Trapezoidal integral from t[0] to each x, interpolating v linearly."""
    x = np.asarray(x, dtype=float)
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
    value_x = np.interp(x, t, v)
    return cumulative[index] + (x - t[index]) * (v[index] + value_x) / 2


def chopped_average(t, v, period, start, periods=None):
    """Mean of v over whole chopper periods from start.

    With periods=None the window holds as many whole periods as fit before
    the last sample.
    """
    t, v = _series(t, v)
    start, end = _window(t, period, start, periods)
    cumulative = _cumulative(t, v)
    area = _integral_at(t, v, cumulative, [start, end])
    return float((area[1] - area[0]) / (end - start))


def ripple_pp(t, v, period, start, periods=None):
    """Peak-to-peak of v over the same whole-period window as chopped_average."""
    t, v = _series(t, v)
    start, end = _window(t, period, start, periods)
    inside = v[(t > start) & (t < end)]
    ends = np.interp([start, end], t, v)
    values = np.concatenate((inside, ends))
    return float(values.max() - values.min())


def moving_average(t, v, period):
    """Trailing one-period average of v.

    Returns (times, averages) for the samples at or after t[0] + period only,
    because earlier samples have no full period behind them.
    """
    t, v = _series(t, v)
    period = _positive(period, "period")
    keep = t >= t[0] + period * (1 - END_SLACK)
    times = t[keep]
    if len(times) == 0:
        raise ValueError("the data span less than one period")
    cumulative = _cumulative(t, v)
    back = np.maximum(times - period, t[0])
    averages = (cumulative[keep] - _integral_at(t, v, cumulative, back)) / period
    return times, averages


def settling_time(t, v, final, tol_frac, start, period):
    """Time from start until the one-period moving average of v stays in band.

    The band is final +/- tol_frac*|final|. Returns None when the last moving
    average is outside the band, and 0.0 when it settled before start.
    """
    final = _finite(final, "final")
    tol_frac = _positive(tol_frac, "tol_frac")
    start = _finite(start, "start")
    times, averages = moving_average(t, v, period)
    band = tol_frac * abs(final)
    if band == 0:
        raise ValueError("zero tolerance band")
    error = np.abs(averages - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        instant = times[0]
    elif outside[-1] == len(times) - 1:
        return None
    else:
        # Interpolate where the average enters the band for good
        last = outside[-1]
        before, after = error[last], error[last + 1]
        fraction = (before - band) / (before - after)
        instant = times[last] + fraction * (times[last + 1] - times[last])
    return float(max(instant - start, 0.0))


def _values(values, name="values"):
    if values is None:
        raise ValueError(f"missing {name}")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise ValueError(f"{name} must be a non-empty list")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"non-finite entry in {name}")
    return values


def box_tc_ppm(temps, values):
    """Box-method temperature coefficient in ppm/C."""
    temps = _values(temps, "temperatures")
    values = _values(values)
    if len(temps) != len(values):
        raise ValueError(f"length mismatch: {len(temps)} temperatures, {len(values)} values")
    if len(np.unique(temps)) < 2:
        raise ValueError("fewer than two distinct temperatures")
    mean = values.mean()
    if mean == 0:
        raise ValueError("mean value is zero")
    span = temps.max() - temps.min()
    return float((values.max() - values.min()) / (mean * span) * 1e6)


def worst_abs_error_pct(values, nominal):
    """Largest |v - nominal| as a percentage of nominal."""
    values = _values(values)
    nominal = _finite(nominal, "nominal")
    if nominal == 0:
        raise ValueError("nominal is zero")
    return float(np.max(np.abs(values - nominal)) / abs(nominal) * 100)
