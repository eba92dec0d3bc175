"""Edge rates and delays of the lane's inner nets."""

from dataclasses import dataclass

import numpy as np

from pavdrive.measure import MeasureError
from pavdrive.measure.waveform import checked, positive
from pavdrive.measure.windows import crossings


@dataclass(frozen=True)
class Edges:
    rise: float
    fall: float
    edges: int
    runts: int
    low: float
    high: float


def _window(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    return time[inside], signal[inside]


def _levels(signal):
    low, high = np.percentile(signal, [2, 98])
    if high - low <= 0:
        raise MeasureError("the net does not move in the window")
    return float(low), float(high)


def transitions(time, signal, start, stop):
    """Mean 20-80% rise and fall times from start to stop, against the net's own settled levels.

    The levels are the 2nd and 98th percentiles of the net in the window. A swing that passes
    the middle but turns back before the far level is a runt: it is counted, and left out of the
    means.
    """
    time, signal = checked(time, signal)
    time, signal = _window(time, signal, start, stop)
    low, high = _levels(signal)
    events = []
    for name, fraction in (("low", 0.2), ("mid", 0.5), ("high", 0.8)):
        level = low + fraction * (high - low)
        for rising in (True, False):
            events += [(moment, name, rising) for moment in crossings(time, signal, level, rising)]
    events.sort()

    rises, falls, runts = [], [], 0
    armed = None  # direction, start time, past the middle
    for moment, name, rising in events:
        if name == "low" and rising:
            armed = ("rise", moment, False)
        elif name == "high" and not rising:
            armed = ("fall", moment, False)
        elif name == "mid" and armed:
            if armed[0] == ("rise" if rising else "fall"):
                armed = (armed[0], armed[1], True)
            elif armed[2]:
                runts += 1
                armed = None
        elif name == "high" and armed and armed[0] == "rise":
            rises.append(moment - armed[1])
            armed = None
        elif name == "low" and armed and armed[0] == "fall":
            falls.append(moment - armed[1])
            armed = None
    if not rises or not falls:
        raise MeasureError("no whole rising and falling edge in the window")
    return Edges(float(np.mean(rises)), float(np.mean(falls)), len(rises) + len(falls), runts, low, high)


def delay(time, first, second, start, stop, within):
    """Mean time from each mid-swing crossing of first to the next mid-swing crossing of second.

    A crossing of first with none of second within the given time is left out. Each net's middle
    is taken from its own levels in the window.
    """
    time, first, second = checked(time, first, second)
    within = positive(within, "within")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    time, first, second = time[inside], first[inside], second[inside]
    found = []
    later = crossings(time, second, sum(_levels(second)) / 2)
    for moment in crossings(time, first, sum(_levels(first)) / 2):
        after = later[(later > moment) & (later <= moment + within)]
        if after.size:
            found.append(after[0] - moment)
    if not found:
        raise MeasureError("no crossing of the second net follows one of the first")
    return float(np.mean(found)), len(found)
