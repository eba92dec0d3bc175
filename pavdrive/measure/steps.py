"""Figures of a DAC code step: a waveform against runs held at the codes, and the code transfer."""

import numpy as np

from pavdrive.measure import MeasureError
from pavdrive.measure.waveform import checked, positive


def smoothed(time, values, width, start, stop, step):
    """values on a uniform grid from start to stop, each point the mean over the width before it.

    A boxcar of one UI takes the data edges' spikes out of a supply or tail current, so that a
    step run and a held run can be compared point by point although their time steps differ.
    """
    time, values = checked(time, values)
    width = positive(width, "the averaging width")
    step = positive(step, "the grid step")
    if not start < stop:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start - width < time[0] - 1e-18 or stop > time[-1] + 1e-18:
        raise MeasureError(f"window {start - width:g} to {stop:g} s lies outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    span = max(int(round(width / step)), 1)
    grid = start - span * step + step * np.arange(int(round((stop - start) / step)) + span + 1)
    sampled = np.interp(grid, time, values)
    total = np.concatenate(([0.0], np.cumsum(sampled)))
    means = (total[span + 1:] - total[1:-span]) / span
    return grid[span:], means


def disturbance(grid, run, held, band):
    """Largest deviation of run from held, with its time, and the time until it stays within band.

    The three arrays share the grid, whose first point is the step. The deviation keeps its sign
    (run minus held). The recovery is 0 when the run never leaves the band, and an error when it
    is still outside at the end of the grid.
    """
    grid, run, held = checked(grid, run, held)
    band = positive(band, "the band")
    deviation = run - held
    worst = int(np.argmax(np.abs(deviation)))
    outside = np.abs(deviation) > band
    if outside[-1]:
        raise MeasureError(f"still {deviation[-1]:.4g} from the held run at the end of the window, "
                           f"outside the band of {band:g}")
    recovery = 0.0
    if outside.any():
        # the crossing back inside, between the last point outside and the next one
        last = int(np.flatnonzero(outside)[-1])
        error_out, error_in = abs(deviation[last]), abs(deviation[last + 1])
        share = (error_out - band) / (error_out - error_in) if error_out != error_in else 0.0
        recovery = float(grid[last] + share * (grid[last + 1] - grid[last]) - grid[0])
    return float(deviation[worst]), float(grid[worst] - grid[0]), recovery


def excursion(grid, run, held_before, held_after, band=None):
    """Largest distance of run outside the range between the runs held at the two codes.

    A clean step moves from one held run to the other and never leaves the range between them.
    The sign says whether the run went above (positive) or below (negative) that range. With a
    band, the time from the first grid point until the run stays within band of the range comes
    second (0 when it never leaves it, an error when it is still outside at the end).
    """
    grid, run, held_before, held_after = checked(grid, run, held_before, held_after)
    low = np.minimum(held_before, held_after)
    high = np.maximum(held_before, held_after)
    above = np.maximum(run - high, 0.0)
    below = np.maximum(low - run, 0.0)
    worst = float(above.max()) if above.max() >= below.max() else float(-below.max())
    if band is None:
        return worst
    outside = np.maximum(above, below)
    return worst, disturbance(grid, outside, np.zeros(grid.size), band)[2]


def transfer(currents):
    """Endpoint LSB, smallest step, worst DNL and INL (in LSB) of a DAC's currents at codes 0 to N.

    A step that is not positive makes the transfer non-monotonic; that is reported, not raised.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 3:
        raise MeasureError("the transfer needs a current at three codes or more")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("the transfer holds NaN or infinity")
    codes = np.arange(currents.size)
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if not lsb > 0:
        raise MeasureError("the full-scale current is not above the code-0 current")
    steps = np.diff(currents)
    dnl = steps / lsb - 1
    inl = (currents - currents[0]) / lsb - codes
    return {
        "lsb": float(lsb),
        "min_step": float(steps.min()),
        "min_step_code": int(np.argmin(steps)) + 1,
        "dnl": float(dnl[np.argmax(np.abs(dnl))]),
        "inl": float(inl[np.argmax(np.abs(inl))]),
        "monotonic": bool(np.all(steps > 0)),
    }
