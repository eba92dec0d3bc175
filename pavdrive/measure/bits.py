"""Bit comparison at the laser junction."""

import math
from dataclasses import dataclass

import numpy as np

from pavdrive.measure import MeasureError
from pavdrive.measure.waveform import checked, plateau, positive, whole_units

PHASES_PER_UI = 128


@dataclass(frozen=True)
class BitResult:
    compared: int
    errors: int
    latency_bits: int
    phase_ui: float
    threshold: float


def sent_bits(sent):
    bits = np.asarray(sent)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("no sent bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("sent bits must be 0 or 1")
    return bits.astype(np.int8)


def compare(time, signal, sent, ui, start, max_latency_bits=64):
    """Slice the junction current once a UI and count the bits that differ from sent."""
    time, signal = checked(time, signal)
    bits = sent_bits(sent)
    ui = positive(ui, "ui")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start} lies outside the waveform")
    if int(max_latency_bits) != max_latency_bits or max_latency_bits < 0:
        raise MeasureError("max_latency_bits must be a whole number, 0 or more")
    units = whole_units(time[-1] - start, ui)
    if units < 1:
        raise MeasureError("the waveform holds no whole UI after start")

    # Samples at every phase of every UI
    phases = np.arange(PHASES_PER_UI) / PHASES_PER_UI
    offsets = np.arange(units) * ui
    samples = np.interp(start + offsets[None, :] + phases[:, None] * ui, time, signal)

    # Errors against delay, with latency and phase on one axis so that an eye that
    # straddles a UI boundary stays in one piece
    latencies = int(max_latency_bits) + 1
    errors = np.full((latencies, PHASES_PER_UI), np.iinfo(np.int64).max)
    compared = np.zeros(latencies, dtype=int)
    for latency in range(latencies):
        stop = min(units, latency + bits.size)
        if stop <= latency:
            break
        labels = bits[:stop - latency] == 1
        if labels.all() or not labels.any():
            continue
        window = samples[:, latency:stop]
        threshold = (window[:, labels].mean(axis=1) + window[:, ~labels].mean(axis=1)) / 2
        errors[latency] = np.count_nonzero((window > threshold[:, None]) != labels, axis=1)
        compared[latency] = labels.size
    if not compared.any():
        raise MeasureError("no latency gives both ones and zeros inside the waveform")

    # We sample at the middle of the widest run of delays with the fewest errors. Larger
    # latencies compare fewer bits, so the fewest errors are taken as a fraction and
    # rounded back to a count at each latency.
    valid = compared > 0
    fraction = np.min(errors[valid].min(axis=1) / compared[valid])
    allowed = np.round(fraction * compared)
    best = np.where(valid[:, None], errors <= allowed[:, None], False)
    delay = plateau(best.ravel().astype(float), circular=False) / PHASES_PER_UI
    latency = math.floor(delay)
    phase = delay - latency

    # Slice at the mid-level threshold
    stop = min(units, latency + bits.size)
    labels = bits[:stop - latency] == 1
    centred = np.interp(start + offsets[latency:stop] + phase * ui, time, signal)
    threshold = (centred[labels].mean() + centred[~labels].mean()) / 2
    wrong = int(np.count_nonzero((centred > threshold) != labels))
    return BitResult(int(labels.size), wrong, latency, float(phase), float(threshold))
