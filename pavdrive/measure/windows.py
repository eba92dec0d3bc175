"""Setup and hold windows of the serializer's registers, read from the lane's waveforms."""

from dataclasses import dataclass

import numpy as np

from pavdrive.measure import MeasureError
from pavdrive.measure.waveform import checked, positive


@dataclass(frozen=True)
class Window:
    setup: float
    hold: float
    setup_at: float
    hold_at: float
    edges: int


def crossings(time, signal, level, rising=None):
    """Every crossing of level by linear interpolation, either way or in one direction."""
    above = signal > level
    if rising is None:
        hits = np.flatnonzero(above[:-1] != above[1:])
    elif rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - signal[hits]) / (signal[hits + 1] - signal[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def window(time, clock, data, level, start, stop, period):
    """Tightest setup and hold of one register over the rising clock edges from start to stop.

    Setup runs from the last data crossing before an edge to the edge, hold from the edge to the
    next data crossing. A crossing further than one clock period from the edge does not count, so
    an edge whose data stays put limits neither window.
    """
    time, clock, data = checked(time, clock, data)
    level = float(level)
    period = positive(period, "period")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    edges = crossings(time, clock, level, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise MeasureError("no rising clock edge in the window")
    changes = crossings(time, data, level)
    if changes.size == 0:
        raise MeasureError("the data never cross the level")

    setup, setup_at, hold, hold_at = np.inf, None, np.inf, None
    for edge in edges:
        before = changes[(changes <= edge) & (changes > edge - period)]
        after = changes[(changes > edge) & (changes < edge + period)]
        if before.size and edge - before[-1] < setup:
            setup, setup_at = edge - before[-1], edge
        if after.size and after[0] - edge < hold:
            hold, hold_at = after[0] - edge, edge
    if setup_at is None or hold_at is None:
        raise MeasureError("the data never change within a clock period of an edge")
    return Window(float(setup), float(hold), float(setup_at), float(hold_at), int(edges.size))


def tightest(windows):
    """Smallest setup and smallest hold over several named windows, with the names that set them."""
    if not windows:
        raise MeasureError("no window to take the tightest of")
    setup_name = min(windows, key=lambda name: windows[name].setup)
    hold_name = min(windows, key=lambda name: windows[name].hold)
    return (windows[setup_name].setup, setup_name), (windows[hold_name].hold, hold_name)
