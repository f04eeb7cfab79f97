"""Figures from transient records: the complex amplitude of a tone, and settling."""

import math

import numpy as np

from .errors import MeasureError, NotSettledError, finite_vector


def _record(t, v, what):
    t = finite_vector(t, "time")
    v = finite_vector(v, what)
    if t.shape != v.shape:
        raise MeasureError(f"time has {t.size} points, {what} {v.size}")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    return t, v


def fundamental(t, v, freq, t_start, t_stop):
    """Complex peak amplitude A of the tone at freq: v ~ Re(A exp(j 2 pi freq t)).

    A = (2 / T) integral of v(t) exp(-j w t) dt over the largest whole number of
    cycles from t_start that fits before t_stop, T their length. v is taken as
    piecewise linear between its (non-uniform) time points and each piece is
    integrated exactly. The phase refers to t = 0, as a SIN source's does.
    """
    t, v = _record(t, v, "signal")
    if not freq > 0:
        raise MeasureError(f"frequency {freq} is not positive")
    period = 1.0 / freq
    slack = 1e-6 * period
    if t[0] > t_start + slack or t[-1] < t_stop - slack:
        raise MeasureError(f"data span {t[0]:g} to {t[-1]:g} s, do not cover "
                           f"the window {t_start:g} to {t_stop:g} s")
    cycles = math.floor((t_stop - t_start) * freq + 1e-9)
    if cycles < 1:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s holds less than one "
                           f"cycle of {freq:g} Hz")
    t_end = t_start + cycles * period
    inner = (t > t_start) & (t < t_end)
    tw = np.concatenate(([t_start], t[inner], [t_end]))
    vw = np.concatenate(([np.interp(t_start, t, v)], v[inner], [np.interp(t_end, t, v)]))

    w = 2.0 * math.pi * freq
    t0, t1 = tw[:-1], tw[1:]
    v0, v1 = vw[:-1], vw[1:]
    h = t1 - t0
    keep = h > 0
    t0, t1, v0, v1, h = t0[keep], t1[keep], v0[keep], v1[keep], h[keep]
    e0, e1 = np.exp(-1j * w * t0), np.exp(-1j * w * t1)
    slope = (v1 - v0) / h
    # integral over [t0, t1] of (v0 + slope (t - t0)) exp(-j w t) dt
    pieces = 1j * (v1 * e1 - v0 * e0) / w + slope * (e1 - e0) / w ** 2
    return complex(2.0 / (cycles * period) * pieces.sum())


def settling_time(t, signals, t_ref, targets, tolerance=0.02):
    """Time after t_ref from which every signal stays within tolerance * |target|
    of its target up to the end of the record.

    signals maps names to arrays on t, targets the same names to the started
    operating point. The entry into the band is interpolated linearly. A signal
    that ends outside its band raises NotSettledError.
    """
    t = finite_vector(t, "time")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    if not signals:
        raise MeasureError("no signals to settle")
    missing = sorted(set(signals) ^ set(targets))
    if missing:
        raise MeasureError(f"signals and targets differ in {', '.join(missing)}")
    if not tolerance > 0:
        raise MeasureError("tolerance must be positive")
    if not t[0] <= t_ref < t[-1]:
        raise MeasureError(f"t_ref {t_ref:g} s is outside the record {t[0]:g} to {t[-1]:g} s")

    after = t > t_ref
    times = np.concatenate(([t_ref], t[after]))
    settled = t_ref
    unsettled = []
    for name, values in signals.items():
        try:
            target = float(targets[name])
        except (TypeError, ValueError):
            raise MeasureError(f"target of {name} is {targets[name]!r}, not a number") from None
        if target == 0 or not math.isfinite(target):
            raise MeasureError(f"target of {name} is {target}; it must be finite and not zero")
        _, values = _record(t, values, f"signal {name}")
        error = np.concatenate(([np.interp(t_ref, t, values)], values[after])) - target
        band = tolerance * abs(target)
        if abs(error[-1]) > band:
            unsettled.append(f"{name} ends at {values[-1]:.4g}, {abs(error[-1]) / abs(target):.3g} "
                             f"of its target {target:.4g} away (tolerance {tolerance:g})")
            continue
        settled = max(settled, _band_entry(times, error, -band, band))
    if unsettled:
        raise NotSettledError("not settled: " + "; ".join(unsettled))
    return settled - t_ref


def _band_entry(times, values, low, high):
    """Time of the last entry into [low, high] of values that end inside it,
    interpolated linearly; times[0] if they never leave it."""
    outside = np.flatnonzero((values < low) | (values > high))
    if not outside.size:
        return float(times[0])
    i = int(outside[-1])
    edge = high if values[i] > high else low
    return float(times[i] + (edge - values[i]) / (values[i + 1] - values[i]) * (times[i + 1] - times[i]))


def time_in_band(t, v, low, high, t_ref):
    """Time after t_ref from which v stays within [low, high] up to the end of
    the record, the entry interpolated linearly. A record that ends outside the
    band raises NotSettledError."""
    t, v = _record(t, v, "signal")
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} is empty")
    if not t[0] <= t_ref < t[-1]:
        raise MeasureError(f"t_ref {t_ref:g} s is outside the record {t[0]:g} to {t[-1]:g} s")
    after = t > t_ref
    times = np.concatenate(([t_ref], t[after]))
    values = np.concatenate(([np.interp(t_ref, t, v)], v[after]))
    if not low <= values[-1] <= high:
        raise NotSettledError(f"not settled: ends at {values[-1]:.4g}, outside {low:.4g} to {high:.4g}")
    return _band_entry(times, values, low, high) - t_ref


def tone_envelope(t, v, freq, start, stop, width):
    """Amplitude of the tone at freq in windows of `width` that slide from start
    to stop by a quarter of their width. Returns the window ends and the peak
    amplitudes, so a change shows at the end of the first window that holds it."""
    if not width > 0 or not stop - start >= width:
        raise MeasureError(f"no window of {width:g} s fits from {start:g} to {stop:g} s")
    count = int((stop - start - width) / (width / 4) + 1e-9) + 1
    ends = start + width + np.arange(count) * width / 4
    amplitudes = np.array([abs(fundamental(t, v, freq, end - width, end)) for end in ends])
    return ends, amplitudes
