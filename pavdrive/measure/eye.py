"""Eye height and width of the laser junction current."""

from dataclasses import dataclass

import numpy as np

from pavdrive.measure import MeasureError
from pavdrive.measure.bits import sent_bits
from pavdrive.measure.waveform import checked, plateau, positive, whole_units, widest_run

GRID_STEP = 0.25e-12
TRIAL_CENTRES = 8


@dataclass(frozen=True)
class EyeResult:
    height: float
    width_ui: float
    centre_ui: float
    threshold: float


def _fold(folded, bits, latency, centre):
    """Eye of the folded samples, each labelled with the bit whose UI is centred on centre."""
    units, steps = folded.shape
    phases = np.arange(steps) / steps
    shift = np.where(phases < centre - 0.5, -1, np.where(phases >= centre + 0.5, 1, 0))
    index = np.arange(units)[:, None] + shift[None, :] - latency
    valid = (index >= 0) & (index < bits.size)
    labels = np.where(valid, bits[np.clip(index, 0, bits.size - 1)], -1)
    ones = labels == 1
    zeros = labels == 0
    if not (ones.any(axis=0).all() and zeros.any(axis=0).all()):
        raise MeasureError("the window holds too few sent bits for an eye at every phase")

    high = np.where(ones, folded, np.inf).min(axis=0)
    low = np.where(zeros, folded, -np.inf).max(axis=0)
    opening = high - low
    best = int(round(plateau(opening))) % steps
    threshold = (folded[ones[:, best], best].mean() + folded[zeros[:, best], best].mean()) / 2
    start, length = widest_run((high > threshold) & (low < threshold))
    if length:
        middle = ((start + (length - 1) / 2) / steps) % 1.0
    else:
        middle = best / steps
    return EyeResult(float(opening[best]), length / steps, float(middle), float(threshold))


def measure(time, signal, ui, start, stop, bits, latency_bits, phase_hint=None):
    """Fold the junction current over one UI and measure its eye against the bits sent."""
    time, signal = checked(time, signal)
    bits = sent_bits(bits)
    ui = positive(ui, "ui")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} is empty or outside the waveform")
    if int(latency_bits) != latency_bits or latency_bits < 0:
        raise MeasureError("latency_bits must be a whole number, 0 or more")
    units = whole_units(stop - start, ui)
    if units < 2:
        raise MeasureError("the eye window holds fewer than two whole UIs")

    # Uniform grid, whole UIs from start
    steps = max(64, int(round(ui / GRID_STEP)))
    grid = start + np.arange(units * steps) * (ui / steps)
    folded = np.interp(grid, time, signal).reshape(units, steps)

    # Without a hint, trial centres pick the one whose UI boundary falls in the crossings,
    # which is the one with the widest eye, and the eye is folded again about its middle.
    if phase_hint is not None:
        return _fold(folded, bits, int(latency_bits), float(phase_hint) % 1.0)
    trials = [_fold(folded, bits, int(latency_bits), index / TRIAL_CENTRES)
              for index in range(TRIAL_CENTRES)]
    best = max(trials, key=lambda trial: (trial.width_ui, trial.height))
    return _fold(folded, bits, int(latency_bits), best.centre_ui)


def disagreement_pct(model, lane):
    """How far a model's eye figure lies from the transistor lane's, in % of the lane's.

    A closed lane eye (zero or less) has no scale of its own, so the difference is taken in % of
    the model's figure, which is 100% or more whenever the model shows an open eye. When both
    eyes are closed the figures say nothing about agreement, and 100% is returned.
    """
    values = []
    for name, value in (("model", model), ("lane", lane)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise MeasureError(f"the {name} eye figure {value!r} is not a number")
        if not np.isfinite(value):
            raise MeasureError(f"the {name} eye figure is {value}")
        values.append(float(value))
    model, lane = values
    if lane > 0:
        return 100 * abs(model - lane) / lane
    if model > 0:
        return 100 * (model - lane) / model
    return 100.0
