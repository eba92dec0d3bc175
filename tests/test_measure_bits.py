"""Tests of the bit comparison on synthetic junction currents."""

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.bits import compare

UI = 62.5e-12
LATENCY = 5
DELAY = 18.875e-12
CENTRE = (DELAY + 33.125e-12) / UI


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def nrz(bits, start, end, rise=30e-12, isi=0.5e-3, high=7e-3, low=3e-3, previous=None,
        offsets=None):
    """Junction current for bits, bit k flat from start + k UI + rise / 2.

    Edges are linear ramps of full width rise centred on the UI boundary, and each bit
    carries isi times the sign of the bit before it (none before bit 0 unless previous
    is given). The curve is sampled on an uneven grid that holds every corner of it.
    """
    signs = 2 * np.asarray(bits, dtype=float) - 1
    levels = (high + low) / 2 + (high - low) / 2 * signs
    levels[1:] += isi * signs[:-1]
    if previous is not None:
        levels[0] += isi * (2 * previous - 1)
    for index, offset in (offsets or {}).items():
        levels[index] += offset
    idle = (high + low) / 2

    # Corners of the piecewise linear curve
    boundaries = start + np.arange(len(bits) + 1) * UI
    before = np.concatenate(([idle], levels))
    after = np.concatenate((levels, [idle]))
    corners = np.column_stack((boundaries - rise / 2, boundaries + rise / 2)).ravel()
    values = np.column_stack((before, after)).ravel()
    corners = np.concatenate(([0.0], corners, [end]))
    values = np.concatenate(([idle], values, [idle]))

    # Uneven steps between 0.2 and 1 ps, as ngspice would take them
    steps = np.random.default_rng(7).uniform(0.2e-12, 1e-12, int(end / 0.2e-12) + 10)
    grid = np.cumsum(np.concatenate(([0.0], steps)))
    time = np.union1d(grid[grid < end], corners[corners <= end])
    return time, np.interp(time, corners, values)


def test_known_answer():
    sent = prbs7(200)
    time, current = nrz(sent, LATENCY * UI + DELAY, (LATENCY + 203) * UI)
    result = compare(time, current, sent, UI, 0.0)
    assert result.errors == 0
    assert result.compared == 200
    assert result.latency_bits == LATENCY

    # Every crossing falls 0 to 3.75 ps after a boundary, so the widest error-free run
    # is centred 33.125 ps after it
    assert result.phase_ui == pytest.approx(CENTRE, abs=0.01)

    # The flat levels carry 0.5 mA times the sign of the bit before (none before bit 0)
    signs = 2 * np.array(sent) - 1
    before = np.concatenate(([0], signs[:-1]))
    ones = np.array(sent) == 1
    expected = 5e-3 + 0.5e-3 * (before[ones].mean() + before[~ones].mean()) / 2
    assert result.threshold == pytest.approx(expected, abs=1e-9)


def test_delay_moves_latency():
    sent = prbs7(200)
    time, current = nrz(sent, (LATENCY + 7) * UI + DELAY, (LATENCY + 210) * UI)
    result = compare(time, current, sent, UI, 0.0)
    assert (result.errors, result.latency_bits) == (0, LATENCY + 7)
    assert result.phase_ui == pytest.approx(CENTRE, abs=0.01)

    # Half a UI more crosses into the next latency
    time, current = nrz(sent, (LATENCY + 0.5) * UI + DELAY, (LATENCY + 210) * UI)
    result = compare(time, current, sent, UI, 0.0)
    assert (result.errors, result.latency_bits) == (0, LATENCY + 1)
    assert result.phase_ui == pytest.approx(CENTRE - 0.5, abs=0.01)


def test_inverted_signal_gives_errors():
    sent = prbs7(200)
    time, current = nrz(sent, LATENCY * UI + DELAY, (LATENCY + 203) * UI, high=3e-3, low=7e-3)
    result = compare(time, current, sent, UI, 0.0)
    assert result.compared >= 150
    assert result.errors > 0.2 * result.compared


@pytest.mark.parametrize("wrong", [[12], [180], [12, 180]])
def test_single_bit_errors(wrong):
    sent = prbs7(200)
    drawn = list(sent)
    for index in wrong:
        drawn[index] ^= 1
    time, current = nrz(drawn, LATENCY * UI + DELAY, (LATENCY + 203) * UI)
    result = compare(time, current, sent, UI, 0.0)
    assert (result.errors, result.latency_bits, result.compared) == (len(wrong), LATENCY, 200)


def test_compares_only_whole_bits():
    # The waveform ends 150.6 UI after start, so 150 UIs are whole and 145 hold sent bits
    sent = prbs7(200)
    time, current = nrz(sent, LATENCY * UI + DELAY, 150.6 * UI)
    result = compare(time, current, sent, UI, 0.0)
    assert (result.compared, result.errors, result.latency_bits) == (145, 0, LATENCY)


def test_start_skips_early_bits():
    sent = prbs7(200)
    time, current = nrz(sent, LATENCY * UI + DELAY, (LATENCY + 203) * UI)
    result = compare(time, current, sent[3:], UI, 3 * UI)
    assert (result.errors, result.latency_bits, result.compared) == (0, LATENCY, 197)


@pytest.mark.parametrize("change", ["nan", "backwards", "short", "no_bits", "bad_bits",
                                    "late_start", "one_level", "mismatch"])
def test_bad_input_raises(change):
    sent = prbs7(200)
    time, current = nrz(sent, LATENCY * UI + DELAY, (LATENCY + 203) * UI)
    start = 0.0
    if change == "nan":
        current[500] = np.nan
    elif change == "backwards":
        time[500] = time[400]
    elif change == "short":
        time, current = time[:20], current[:20]
    elif change == "no_bits":
        sent = []
    elif change == "bad_bits":
        sent[3] = 2
    elif change == "late_start":
        start = time[-1] + UI
    elif change == "one_level":
        sent = [1] * 200
    elif change == "mismatch":
        current = current[:-1]
    with pytest.raises(MeasureError):
        compare(time, current, sent, UI, start)
