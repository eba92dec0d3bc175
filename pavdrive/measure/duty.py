"""Figures of the duty detector: filter ripple, settling and gain, comparator offset and delay."""

import math

import numpy as np
from scipy.interpolate import CubicSpline

from pavdrive.measure import MeasureError


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("time and values must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"too few points between {start:g} and {stop:g} s")
    return time[inside], values[inside]


def peak_to_peak(time, values, start, stop, detrend=False):
    """Largest minus smallest value inside the window.

    With detrend, a least-squares line through the window is taken off first, so the last
    microvolts of a slow settling tail do not count as ripple.
    """
    when, part = _window(time, values, start, stop)
    if detrend:
        span = when - when[0]
        slope, offset = np.polyfit(span, part, 1)
        part = part - (slope * span + offset)
    return float(part.max() - part.min())


def mean(time, values, start, stop):
    """Time average over the window (trapezoids, so uneven steps count by their length)."""
    when, part = _window(time, values, start, stop)
    return float(np.trapezoid(part, when) / (when[-1] - when[0]))


def settling_time(time, values, step_time, before, after, fraction=1 / 32):
    """Time from the step until the waveform stays within fraction of the step of its end value.

    before and after are the settled values either side of the step.
    """
    step = after - before
    if not abs(step) > 0:
        raise MeasureError("the step has no size")
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction {fraction} outside 0 to 1")
    when, part = _window(time, values, step_time, np.asarray(time)[-1])
    outside = np.abs(part - after) > fraction * abs(step)
    if not outside[0]:
        raise MeasureError("the waveform is already settled at the step")
    if outside[-1]:
        raise MeasureError("the waveform has not settled by the end of the run")
    last = int(np.flatnonzero(outside)[-1])
    # the crossing back inside, between the last sample outside and the next one
    limit = fraction * abs(step)
    error_out = abs(part[last] - after)
    error_in = abs(part[last + 1] - after)
    share = (error_out - limit) / (error_out - error_in) if error_out != error_in else 0.0
    return float(when[last] + share * (when[last + 1] - when[last]) - step_time)


def gain_per_percent(low_duty_pct, low_value, high_duty_pct, high_value):
    """Slope of the detector output over duty, in the value's unit per percent of duty."""
    if high_duty_pct == low_duty_pct:
        raise MeasureError("the two duties are equal")
    for value in (low_duty_pct, low_value, high_duty_pct, high_value):
        if not math.isfinite(value):
            raise MeasureError("a gain input is not a finite number")
    return (high_value - low_value) / (high_duty_pct - low_duty_pct)


def crossing(time, values, level, rising, after=None):
    """First time after `after` that the waveform crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError("time and values must be vectors of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds NaN or infinity")
    above = values > level
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        hits = hits[time[hits + 1] > after]
    if not len(hits):
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:g}" +
                           (f" after {after:g} s" if after is not None else ""))
    index = int(hits[0])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def delay(time, start_values, end_values, level, start_rising, end_rising, after=None):
    """Time from one waveform's crossing of level to the next crossing of another."""
    start = crossing(time, start_values, level, start_rising, after)
    end = crossing(time, end_values, level, end_rising, start)
    return end - start


def threshold(decide, low, high, steps):
    """Input at which a monotonic decision turns from False to True, by bisection.

    decide(value) returns True when the output is high. decide(low) must be False and
    decide(high) True, so a threshold outside the range is an error, never a bound.
    """
    if not low < high:
        raise MeasureError(f"search range {low:g} to {high:g} is empty")
    if steps < 1:
        raise MeasureError("the search needs at least one step")
    if decide(low) is not False:
        raise MeasureError(f"the decision is already high at {low:g}: threshold below the range")
    if decide(high) is not True:
        raise MeasureError(f"the decision is still low at {high:g}: threshold above the range")
    for _ in range(steps):
        middle = (low + high) / 2
        outcome = decide(middle)
        if outcome is True:
            high = middle
        elif outcome is False:
            low = middle
        else:
            raise MeasureError(f"decision at {middle:g} is {outcome!r}, not True or False")
    return (low + high) / 2


def worst_magnitude(values):
    """Largest magnitude of a list of figures, with its value and place."""
    values = list(values)
    if not values:
        raise MeasureError("no values")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("a value is not a finite number")
    place = max(range(len(values)), key=lambda index: abs(values[index]))
    return abs(values[place]), values[place], place


def duty_cycle(time, values, level, period, after=0.0, tolerance=0.01):
    """High fraction of the first whole period after `after`, and the time that period starts.

    The period runs from the first edge after `after` to the next edge in the same direction,
    which must come one period later within tolerance of a period, so a clock at the wrong rate
    or a waveform without edges fails.
    """
    if not period > 0:
        raise MeasureError(f"period {period:g} is not positive")
    time = np.asarray(time, dtype=float)
    _window(time, values, time[0], time[-1])
    try:
        rise = crossing(time, values, level, True, after)
    except MeasureError:
        rise = math.inf
    try:
        fall = crossing(time, values, level, False, after)
    except MeasureError:
        fall = math.inf
    if math.isinf(rise) and math.isinf(fall):
        raise MeasureError(f"no edge through {level:g} after {after:g} s")
    rising = rise < fall
    start = rise if rising else fall
    middle = crossing(time, values, level, not rising, start)
    end = crossing(time, values, level, rising, middle)
    if abs(end - start - period) > tolerance * period:
        raise MeasureError(f"edges {end - start:.4g} s apart, not one period of {period:.4g} s")
    high = middle - start if rising else end - middle
    return high / period, start


def _spline_crossing(spline, time, values, level, rising, after):
    """crossing() refined on the spline's piece between the two samples either side."""
    estimate = crossing(time, values, level, rising, after)
    index = int(np.searchsorted(time, estimate, side="right")) - 1
    index = min(max(index, 0), len(time) - 2)
    low, high = time[index], time[index + 1]
    roots = [root for root in spline.solve(level, extrapolate=False)
             if low <= root <= high and (after is None or root > after)]
    if not roots:
        raise MeasureError(f"the spline does not cross {level:g} between {low:g} and {high:g} s")
    return float(min(roots, key=lambda root: abs(root - estimate)))


def smooth_period(time, values, level, period, after=0.0, tolerance=0.01):
    """High fraction, start and mean of the first whole period after `after`, from a cubic spline.

    duty_cycle() draws straight lines between the samples, which at a 2 ps step reads a clock
    edge up to 0.02% of the period off. A cubic spline through the same samples places the edges
    and takes the mean over exactly one period, and reads a 2 ps run like a 1 ps one.
    """
    if not period > 0:
        raise MeasureError(f"period {period:g} is not positive")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    _window(time, values, time[0], time[-1])
    spline = CubicSpline(time, values)
    edges = []
    for rising in (True, False):
        try:
            edges.append((_spline_crossing(spline, time, values, level, rising, after), rising))
        except MeasureError:
            pass
    if not edges:
        raise MeasureError(f"no edge through {level:g} after {after:g} s")
    start, rising = min(edges)
    middle = _spline_crossing(spline, time, values, level, not rising, start)
    end = _spline_crossing(spline, time, values, level, rising, middle)
    if abs(end - start - period) > tolerance * period:
        raise MeasureError(f"edges {end - start:.4g} s apart, not one period of {period:.4g} s")
    if start + period > time[-1]:
        raise MeasureError(f"the period from {start:g} s runs past the end of the run")
    high = middle - start if rising else end - middle
    return high / period, start, float(spline.integrate(start, start + period) / period)


def error_pct(duty_fraction):
    """Signed duty error in percent of the period: positive when high for more than half."""
    if not (math.isfinite(duty_fraction) and 0 < duty_fraction < 1):
        raise MeasureError(f"duty {duty_fraction!r} is not a fraction between 0 and 1")
    return 100 * (duty_fraction - 0.5)


def logic_level(value, vdd, margin=0.1):
    """True for a high level, False for a low one; anything in between fails."""
    if not (math.isfinite(value) and vdd > 0):
        raise MeasureError(f"level {value!r} at supply {vdd!r} cannot be judged")
    if value > (1 - margin) * vdd:
        return True
    if value < margin * vdd:
        return False
    raise MeasureError(f"{value:.4g} V is no logic level at a {vdd:g} V supply")
