"""Tests of the edge-rate and delay measurements on synthetic nets."""

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.edges import bit_edges, delay, transitions

STEP = 0.05e-12
TIME = np.arange(0, 2e-9, STEP)


def ramps(time, steps, rise, fall):
    """0 to 1 V, with linear ramps of the given 0-100% times starting at each (time, up) step."""
    level = np.zeros_like(time)
    for moment, up in steps:
        width = rise if up else fall
        share = np.clip((time - moment) / width, 0, 1)
        level = np.where(time >= moment, (share if up else 1 - share), level)
    return level


def test_rise_and_fall_known_answer():
    # 20 to 80% of a 30 ps ramp is 18 ps, of a 50 ps ramp 30 ps: not swapped, not doubled
    net = ramps(TIME, [(200e-12, True), (600e-12, False), (1000e-12, True), (1400e-12, False)], 30e-12, 50e-12)
    result = transitions(TIME, net, 100e-12, 1.9e-9)
    assert result.rise == pytest.approx(18e-12, abs=0.2e-12)
    assert result.fall == pytest.approx(30e-12, abs=0.2e-12)
    assert (result.edges, result.runts) == (4, 0)


def test_a_runt_is_counted_and_left_out():
    net = ramps(TIME, [(200e-12, True), (600e-12, False), (1000e-12, True), (1400e-12, False)], 30e-12, 50e-12)
    # a pulse to 0.65 V that turns back: past the middle, short of 80%
    runt = np.clip(1 - np.abs(TIME - 1700e-12) / 40e-12, 0, 1) * 0.65
    result = transitions(TIME, net + runt, 100e-12, 1.9e-9)
    assert result.runts == 1
    assert result.rise == pytest.approx(18e-12, abs=0.2e-12)


def test_delay_known_answer_and_order():
    first = ramps(TIME, [(200e-12, True), (600e-12, False), (1000e-12, True)], 20e-12, 20e-12)
    second = ramps(TIME, [(235e-12, True), (655e-12, False), (1035e-12, True)], 20e-12, 20e-12)
    mean, count = delay(TIME, first, second, 100e-12, 1.9e-9, 100e-12)
    assert mean == pytest.approx((35 + 55 + 35) / 3 * 1e-12, abs=0.2e-12)
    assert count == 3
    # the other way round nothing follows within 100 ps except the next step, 345 ps on
    with pytest.raises(MeasureError):
        delay(TIME, second, first, 100e-12, 1.9e-9, 100e-12)


@pytest.mark.parametrize("net", [np.zeros_like(TIME), np.where(TIME > 1e-9, np.nan, 0.0), np.zeros(10)])
def test_garbled_or_dead_net_fails(net):
    with pytest.raises(MeasureError):
        transitions(TIME, net, 100e-12, 1.9e-9)


def test_window_outside_the_waveform_fails():
    net = ramps(TIME, [(200e-12, True), (600e-12, False)], 30e-12, 30e-12)
    with pytest.raises(MeasureError):
        transitions(TIME, net, 100e-12, 3e-9)
    with pytest.raises(MeasureError):
        delay(TIME, net, net, 100e-12, 1.9e-9, -1.0)


UI = 62.5e-12


def line(bits, rises, falls, high=1.0):
    """NRZ bits from 0 to high, each edge a linear ramp of its own 0-100% time centred on its boundary."""
    rises, falls = iter(rises), iter(falls)
    points = [(0.0, bits[0] * high)]
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        width = next(rises) if bits[index] else next(falls)
        boundary = index * UI
        points += [(boundary - width / 2, bits[index - 1] * high), (boundary + width / 2, bits[index] * high)]
    points.append((len(bits) * UI, bits[-1] * high))
    time = np.arange(0, len(bits) * UI, STEP)
    return time, np.interp(time, *zip(*points))


BITS = [0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0]


def test_bit_edges_known_answer():
    # 20 to 80% of a 30 ps ramp is 18 ps and of a 50 ps ramp 30 ps, whatever the swing
    time, net = line(BITS, [30e-12] * 3, [50e-12] * 3, high=4e-3)
    result = bit_edges(time, net, BITS, UI, 0.0, 0, 0.5)
    assert result.rise == pytest.approx(18e-12, abs=0.1e-12)
    assert result.fall == pytest.approx(30e-12, abs=0.1e-12)
    assert (result.rises, result.falls, result.partial) == (3, 3, 0)
    assert (result.low, result.high) == pytest.approx((0.0, 4e-3))


@pytest.mark.parametrize("rises", [[20e-12, 40e-12, 30e-12], [30e-12, 40e-12, 20e-12]])
def test_bit_edges_slowest_in_either_order(rises):
    time, net = line(BITS, rises, [50e-12, 25e-12, 35e-12])
    result = bit_edges(time, net, BITS, UI, 0.0, 0, 0.5)
    assert result.slowest_rise == pytest.approx(24e-12, abs=0.1e-12)
    assert result.slowest_fall == pytest.approx(30e-12, abs=0.1e-12)
    assert result.rise == pytest.approx(18e-12, abs=0.1e-12)


def test_bit_edges_latency_and_phase_place_the_samples():
    # The same line seen two bits late: sampled one UI early, bit 0 would read the previous edge
    time, net = line([0, 0] + BITS, [30e-12] * 3, [50e-12] * 3)
    result = bit_edges(time, net, BITS, UI, 0.0, 2, 0.5)
    assert (result.rise, result.fall) == pytest.approx((18e-12, 30e-12), abs=0.1e-12)


def test_bit_edges_partial_transition_is_left_out():
    bits = [0, 1, 1, 1, 0, 1, 0, 1, 1, 1, 0]
    time, net = line(bits, [30e-12] * 3, [30e-12] * 3)
    # the lone one at bit 5 reaches only 0.7 of the swing
    net = np.where((time > 4.5 * UI) & (time < 6.5 * UI), np.minimum(net, 0.7), net)
    result = bit_edges(time, net, bits, UI, 0.0, 0, 0.5)
    assert result.partial == 2
    assert (result.rises, result.falls) == (2, 2)


@pytest.mark.parametrize("change", ["nan", "no_transition", "not_a_bit", "phase", "latency", "start", "ui"])
def test_bit_edges_bad_input_fails(change):
    time, net = line(BITS, [30e-12] * 3, [50e-12] * 3)
    sent, start, latency, phase, ui = list(BITS), 0.0, 0, 0.5, UI
    if change == "nan":
        net[100] = np.nan
    elif change == "no_transition":
        sent = [1] * len(BITS)
    elif change == "not_a_bit":
        sent[3] = 2
    elif change == "phase":
        phase = 1.5
    elif change == "latency":
        latency = -1
    elif change == "start":
        start = time[-1] + UI
    elif change == "ui":
        ui = 0.0
    with pytest.raises(MeasureError):
        bit_edges(time, net, sent, ui, start, latency, phase)
