"""Glitch of a DAC walked through a list of codes, each code held until its output settles."""

import numpy as np

from pavdrive.measure import MeasureError
from pavdrive.measure.waveform import checked, positive


def settled_levels(time, values, ends, span, drift):
    """The value at each hold's end, and an error where it still moved by more than drift in the span before.

    Every end must lie inside the run, after the span from its start, and after the end before it.
    """
    time, values = checked(time, values)
    span = positive(span, "the settling span")
    drift = positive(drift, "the allowed drift")
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 1 or ends.size < 2:
        raise MeasureError("a walk needs the ends of at least two holds")
    if not np.all(np.isfinite(ends)):
        raise MeasureError("a hold's end is NaN or infinity")
    if np.any(np.diff(ends) <= span):
        raise MeasureError("the holds are not in order, or one is shorter than the settling span")
    if ends[0] - span < time[0] or ends[-1] > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the holds run from {ends[0] - span:g} to {ends[-1]:g} s, outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    levels = np.interp(ends, time, values)
    for index, end in enumerate(ends):
        inside = (time >= end - span) & (time <= end)
        moved = np.ptp(np.concatenate((values[inside], np.interp([end - span, end], time, values))))
        if moved > drift:
            raise MeasureError(f"hold {index} moved by {moved:.4g} in its last {span:g} s, more than {drift:g}:"
                               " it has not settled")
    return levels


def step_excursions(time, values, ends, levels):
    """Signed excursion and its time for each step between holds.

    Step i runs from the end of hold i to the end of hold i + 1, and its settled values are
    levels[i] and levels[i + 1]. The excursion is the largest distance of values outside the range
    between them: positive above it, negative below, 0 inside it. Where both sides tie, above wins.
    """
    time, values = checked(time, values)
    ends = np.asarray(ends, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if ends.ndim != 1 or ends.shape != levels.shape or ends.size < 2:
        raise MeasureError(f"{ends.size} hold ends against {levels.size} levels")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(levels))):
        raise MeasureError("a hold's end or level is NaN or infinity")
    if np.any(np.diff(ends) <= 0):
        raise MeasureError("the holds' ends are not in order")
    results = []
    for index in range(ends.size - 1):
        start, stop = ends[index], ends[index + 1]
        inside = (time > start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"step {index + 1} ({start:g} to {stop:g} s) has fewer than two points of the run")
        low, high = sorted(levels[index:index + 2])
        above = values[inside] - high
        below = low - values[inside]
        step_time = time[inside]
        if max(above.max(), below.max()) <= 0:
            results.append((0.0, None))
        elif above.max() >= below.max():
            worst = int(np.argmax(above))
            results.append((float(above[worst]), float(step_time[worst])))
        else:
            worst = int(np.argmax(below))
            results.append((-float(below[worst]), float(step_time[worst])))
    return results


def worst(excursions):
    """(index, magnitude) of the largest excursion by size, the first where several tie."""
    sizes = [abs(excursion) for excursion, _ in excursions]
    if not sizes:
        raise MeasureError("no step to judge")
    index = int(np.argmax(sizes))
    return index, sizes[index]
