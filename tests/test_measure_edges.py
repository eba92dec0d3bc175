"""Tests of the edge-rate and delay measurements on synthetic nets."""

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.edges import delay, transitions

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
