"""Checks and helpers shared by the waveform measurements."""

import math

import numpy as np

from pavdrive.measure import MeasureError


def checked(time, *signals):
    """The time axis and signals as float arrays, or an error if any is unusable."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("the time axis needs at least two points")
    if not np.all(np.isfinite(time)):
        raise MeasureError("the time axis holds NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time axis runs backwards")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal, dtype=float)
        if signal.shape != time.shape:
            raise MeasureError(f"a signal has {signal.size} points, the time axis {time.size}")
        if not np.all(np.isfinite(signal)):
            raise MeasureError("a signal holds NaN or infinity")
        arrays.append(signal)
    return (time, *arrays)


def positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} must be a positive number, not {value}")
    return value


def whole_units(span, ui):
    """Number of whole UIs in span, forgiving the rounding of a span built from UIs."""
    return int(math.floor(span / ui + 1e-6))


def widest_run(mask, circular=True):
    """Start and length of the longest run of True in mask, the first if several tie."""
    mask = np.asarray(mask, dtype=bool)
    size = mask.size
    if mask.all():
        return 0, size
    if not mask.any():
        return 0, 0

    # Rotate a circular mask to start just after a False, so that no run wraps
    shift = int(np.argmin(mask)) + 1 if circular else 0
    rolled = np.roll(mask, -shift)
    edges = np.diff(np.concatenate(([0], rolled.astype(np.int8), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1)
    best = int(np.argmax(stops - starts))
    return (int(starts[best]) + shift) % size, int(stops[best] - starts[best])


def plateau(values, circular=True):
    """Index, possibly fractional, at the middle of the widest run of values at their maximum."""
    values = np.asarray(values, dtype=float)
    finite = values[np.isfinite(values)]
    if finite.size == 0:
        raise MeasureError("no finite value to take the maximum of")
    peak = finite.max()
    tolerance = 1e-9 * max(abs(peak), np.ptp(finite), np.finfo(float).tiny)
    start, length = widest_run(values >= peak - tolerance, circular)
    return start + (length - 1) / 2
