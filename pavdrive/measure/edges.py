"""Edge rates and delays of the lane's inner nets."""

from dataclasses import dataclass

import numpy as np

from pavdrive.measure import MeasureError
from pavdrive.measure.bits import sent_bits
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


@dataclass(frozen=True)
class BitEdges:
    rise: float
    fall: float
    slowest_rise: float
    slowest_fall: float
    rises: int
    falls: int
    partial: int
    low: float
    high: float


def _passage(time, signal, begin, end, near, far, rising):
    """Time from the last crossing of near to the first crossing of far, both between begin and end."""
    first = max(int(np.searchsorted(time, begin)) - 1, 0)
    last = min(int(np.searchsorted(time, end)) + 1, time.size)
    time, signal = time[first:last], signal[first:last]
    arrivals = crossings(time, signal, far, rising)
    arrivals = arrivals[(arrivals >= begin) & (arrivals <= end)]
    if not arrivals.size:
        return None
    departures = crossings(time, signal, near, rising)
    departures = departures[(departures >= begin) & (departures <= arrivals[0])]
    if not departures.size:
        return None
    return float(arrivals[0] - departures[-1])


def bit_edges(time, signal, sent, ui, start, latency_bits, phase_ui):
    """20-80% rise and fall times of every transition of the sent bits, mean and slowest.

    Bit k is sampled at start + (latency_bits + k + phase_ui) UI, as the bit comparison places it,
    and the levels are the means of the ones and of the zeros there. A transition is timed between
    the samples of its two bits. One that does not pass both levels there is partial: it is
    counted, and left out.
    """
    time, signal = checked(time, signal)
    bits = sent_bits(sent)
    ui = positive(ui, "ui")
    if int(latency_bits) != latency_bits or latency_bits < 0:
        raise MeasureError("latency_bits must be a whole number, 0 or more")
    if not 0 <= phase_ui < 1:
        raise MeasureError(f"phase {phase_ui} UI lies outside 0 to 1")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} lies outside the waveform")

    samples = start + (int(latency_bits) + np.arange(bits.size) + float(phase_ui)) * ui
    count = int(np.count_nonzero(samples <= time[-1]))
    samples, bits = samples[:count], bits[:count]
    levels = np.interp(samples, time, signal)
    if bits.all() or not bits.any():
        raise MeasureError("the sampled bits hold no transition")
    low, high = float(levels[bits == 0].mean()), float(levels[bits == 1].mean())
    if not high > low:
        raise MeasureError(f"the ones' level {high:g} is not above the zeros' level {low:g}")
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)

    rises, falls, partial = [], [], 0
    for index in np.flatnonzero(bits[1:] != bits[:-1]) + 1:
        rising = bool(bits[index])
        near, far = (lower, upper) if rising else (upper, lower)
        passage = _passage(time, signal, samples[index - 1], samples[index], near, far, rising)
        if passage is None:
            partial += 1
        else:
            (rises if rising else falls).append(passage)
    if not rises or not falls:
        raise MeasureError("no whole rising and falling transition between the samples")
    return BitEdges(float(np.mean(rises)), float(np.mean(falls)), max(rises), max(falls), len(rises), len(falls),
                    partial, low, high)
