"""Supply energy per transmitted bit."""

import numpy as np

from pavdrive.measure import MeasureError
from pavdrive.measure.waveform import checked, positive


def per_bit(time, supplies, start, stop, ui):
    """Energy in joules that the supplies deliver per UI over the window start to stop.

    Currents are ngspice branch currents of the sources, positive into the + terminal,
    so a source delivering power reports a negative current.
    """
    ui = positive(ui, "ui")
    supplies = list(supplies)
    if not supplies:
        raise MeasureError("no supplies")
    start, stop = float(start), float(stop)
    if not stop > start:
        raise MeasureError(f"stop {stop} is not after start {start}")

    power = None
    for voltage, current in supplies:
        time, voltage, current = checked(time, voltage, current)
        delivered = -voltage * current
        power = delivered if power is None else power + delivered
    if not (time[0] <= start and stop <= time[-1]):
        raise MeasureError(f"window {start} to {stop} lies outside the waveform")
    inside = (time > start) & (time < stop)
    if not inside.any():
        raise MeasureError("no time point lies inside the window")

    # Trapezoids over the window, the end points interpolated
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, power)], power[inside],
                             [np.interp(stop, time, power)]))
    energy = float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))
    return energy / ((stop - start) / ui)
