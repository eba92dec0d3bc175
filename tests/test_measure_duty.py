"""Tests of the duty detector's figures on waveforms with known answers."""

import math

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure import duty

STEP = 1e-12


def sine(amplitude=50e-6, period=250e-12, stop=20e-9, ramp=0.0):
    time = np.arange(0, stop + STEP / 2, STEP)
    return time, 0.35 + ramp * time + amplitude * np.sin(2 * math.pi * time / period)


def settle(before, after, tau, step_at=10e-9, stop=200e-9):
    time = np.arange(0, stop, 10e-12)
    values = np.where(time < step_at, before,
                      after + (before - after) * np.exp(-np.clip(time - step_at, 0, None) / tau))
    return time, values


def test_peak_to_peak_of_a_sine():
    time, values = sine()
    assert duty.peak_to_peak(time, values, 5e-9, 15e-9) == pytest.approx(100e-6, rel=1e-3)


def test_detrend_removes_a_slow_tail_only():
    # 1 mV over 10 ns under the 100 uV ripple reads as more than 1 mV without the fit
    time, values = sine(ramp=1e-3 / 10e-9)
    assert duty.peak_to_peak(time, values, 5e-9, 15e-9) > 1e-3
    assert duty.peak_to_peak(time, values, 5e-9, 15e-9, detrend=True) == pytest.approx(100e-6, rel=0.03)


def test_mean_of_a_clock():
    # 45% high at 0.7 V, uneven steps
    time = np.sort(np.concatenate([np.linspace(0, 25e-9, 30001), np.linspace(3e-9, 4e-9, 777)]))
    time = np.unique(time)
    values = np.where((time % 250e-12) < 112.5e-12, 0.7, 0.0)
    assert duty.mean(time, values, 0, 25e-9) == pytest.approx(0.315, abs=0.5e-3)


@pytest.mark.parametrize("before, after", [(-70e-3, 70e-3), (70e-3, -70e-3)])
def test_settling_of_one_pole_either_direction(before, after):
    # one pole of 10 ns reaches 1/32 of its step after 10 ns times ln 32
    time, values = settle(before, after, 10e-9)
    assert duty.settling_time(time, values, 10e-9, before, after) == pytest.approx(
        10e-9 * math.log(32), rel=1e-3)


def test_settling_of_two_equal_poles():
    # (1 + x) exp(-x) = 1/32 at x = 5.3063
    tau = 7e-9
    time = np.arange(0, 200e-9, 10e-12)
    shifted = np.clip(time - 10e-9, 0, None) / tau
    values = 0.1 * (1 - (1 + shifted) * np.exp(-shifted))
    assert duty.settling_time(time, values, 10e-9, 0.0, 0.1) == pytest.approx(5.3063 * tau, rel=1e-3)


def test_settling_fails_when_the_run_ends_early():
    time, values = settle(0.0, 0.1, 40e-9, stop=60e-9)
    with pytest.raises(MeasureError, match="not settled"):
        duty.settling_time(time, values, 10e-9, 0.0, 0.1)


def test_settling_fails_without_a_step():
    time, values = settle(0.1, 0.1, 10e-9)
    with pytest.raises(MeasureError, match="no size"):
        duty.settling_time(time, values, 10e-9, 0.1, 0.1)


def test_gain_known_answer_and_sign():
    assert duty.gain_per_percent(45, -70e-3, 55, 70e-3) == pytest.approx(14e-3)
    assert duty.gain_per_percent(55, 70e-3, 45, -70e-3) == pytest.approx(14e-3)
    assert duty.gain_per_percent(45, 70e-3, 55, -70e-3) == pytest.approx(-14e-3)
    with pytest.raises(MeasureError):
        duty.gain_per_percent(50, 0.0, 50, 0.1)
    with pytest.raises(MeasureError):
        duty.gain_per_percent(45, float("nan"), 55, 0.1)


def test_delay_between_edges():
    time = np.arange(0, 2e-9, 1e-12)
    clock = np.clip((time - 0.2e-9) / 15e-12, 0, 1) * 0.7
    falling = 0.7 - np.clip((time - 0.3e-9) / 10e-12, 0, 1) * 0.7
    rising = 0.7 - falling
    # clock at 0.35 V at 207.5 ps, out at 0.35 V at 305 ps
    assert duty.delay(time, clock, rising, 0.35, True, True) == pytest.approx(97.5e-12, abs=1e-15)
    assert duty.delay(time, clock, falling, 0.35, True, False) == pytest.approx(97.5e-12, abs=1e-15)
    with pytest.raises(MeasureError, match="no rising"):
        duty.delay(time, clock, falling, 0.35, True, True)


def test_crossing_refuses_garbled_input():
    with pytest.raises(MeasureError):
        duty.crossing([0, 1, 2], [0, 1], 0.5, True)
    with pytest.raises(MeasureError):
        duty.crossing([0, 1, 2], [0, float("nan"), 1], 0.5, True)


@pytest.mark.parametrize("offset", [3.3e-3, -12.7e-3])
def test_threshold_finds_the_offset(offset):
    calls = []

    def decide(value):
        calls.append(value)
        return value > offset

    found = duty.threshold(decide, -40e-3, 40e-3, 10)
    assert found == pytest.approx(offset, abs=80e-3 / 2 ** 10)
    assert len(calls) == 12


def test_threshold_outside_the_range_fails():
    with pytest.raises(MeasureError, match="above the range"):
        duty.threshold(lambda value: value > 50e-3, -40e-3, 40e-3, 10)
    with pytest.raises(MeasureError, match="below the range"):
        duty.threshold(lambda value: value > -50e-3, -40e-3, 40e-3, 10)


def test_threshold_refuses_a_non_decision():
    with pytest.raises(MeasureError):
        duty.threshold(lambda value: None, -40e-3, 40e-3, 10)
    with pytest.raises(MeasureError):
        duty.threshold(lambda value: value > 0, 40e-3, -40e-3, 10)


@pytest.mark.parametrize("values", [[1e-3, -3e-3, 2e-3], [2e-3, -3e-3, 1e-3], [-3e-3, 2e-3, 1e-3]])
def test_worst_magnitude_in_any_order(values):
    magnitude, value, place = duty.worst_magnitude(values)
    assert magnitude == pytest.approx(3e-3)
    assert value == pytest.approx(-3e-3)
    assert values[place] == value


def test_worst_magnitude_refuses_empty_or_garbled():
    with pytest.raises(MeasureError):
        duty.worst_magnitude([])
    with pytest.raises(MeasureError):
        duty.worst_magnitude([1e-3, float("nan")])


@pytest.mark.parametrize("time, values", [
    ([0, 1e-9, 1e-9, 2e-9, 3e-9, 4e-9], [0] * 6),
    ([0, 1e-9, 2e-9, 3e-9, 4e-9], [0] * 4),
    ([0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 0, float("inf"), 0, 0]),
])
def test_window_refuses_garbled_waveforms(time, values):
    with pytest.raises(MeasureError):
        duty.peak_to_peak(time, values, 0, 4e-9)


def test_window_outside_the_run_fails():
    time, values = sine(stop=10e-9)
    with pytest.raises(MeasureError, match="outside"):
        duty.mean(time, values, 5e-9, 15e-9)
