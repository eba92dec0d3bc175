import math

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.steps import disturbance, excursion, smoothed, transfer

UI = 62.5e-12


def dip(depth, tau, band):
    """A run that dips by depth at t = 0 and recovers with tau, against a flat held run."""
    grid = np.arange(0, 20 * tau, tau / 200)
    held = np.full(grid.size, 5e-3)
    return grid, held - depth * np.exp(-grid / tau), held, band


def test_smoothing_removes_a_square_wave_of_one_ui():
    time = np.arange(0, 4e-9, 0.5e-12)
    square = 1e-3 * (1 + 0.1 * np.sign(np.sin(2 * math.pi * time / UI)))
    grid, means = smoothed(time, square, UI, 1e-9, 3e-9, 0.5e-12)
    assert grid[0] == pytest.approx(1e-9)
    assert grid[-1] == pytest.approx(3e-9)
    assert np.max(np.abs(means - 1e-3)) < 2e-6


def test_smoothing_keeps_a_slow_ramp_and_lags_it_by_half_the_width():
    time = np.arange(0, 4e-9, 1e-12)
    ramp = time * 1e6
    grid, means = smoothed(time, ramp, 100e-12, 1e-9, 2e-9, 1e-12)
    assert np.allclose(means, (grid - 49.5e-12) * 1e6, atol=1e-9)


def test_smoothing_refuses_a_window_outside_the_run():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        smoothed(time, time, UI, 0.01e-9, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        smoothed(time, time, UI, 1e-9, 3e-9, 1e-12)
    with pytest.raises(MeasureError):
        smoothed(time, time[:-1], UI, 1e-9, 1.5e-9, 1e-12)


def test_recovery_of_an_exponential_dip():
    grid, run, held, band = dip(400e-6, 0.5e-9, 20e-6)
    peak, when, recovery = disturbance(grid, run, held, band)
    assert peak == pytest.approx(-400e-6)
    assert when == 0
    assert recovery == pytest.approx(0.5e-9 * math.log(400 / 20), rel=1e-3)


def test_the_sign_follows_the_order_of_the_runs():
    grid, run, held, band = dip(400e-6, 0.5e-9, 20e-6)
    peak, _, recovery = disturbance(grid, held, run, band)
    assert peak == pytest.approx(400e-6)
    assert recovery == pytest.approx(0.5e-9 * math.log(20), rel=1e-3)


def test_a_larger_of_two_bumps_is_the_peak_in_either_order():
    grid = np.arange(0, 4e-9, 1e-12)
    held = np.zeros(grid.size)
    first = 100e-6 * np.exp(-((grid - 0.5e-9) / 0.1e-9) ** 2)
    second = -300e-6 * np.exp(-((grid - 1.5e-9) / 0.1e-9) ** 2)
    assert disturbance(grid, first + second, held, 10e-6)[:2] == pytest.approx((-300e-6, 1.5e-9))
    assert disturbance(grid, -first - second, held, 10e-6)[:2] == pytest.approx((300e-6, 1.5e-9))
    assert disturbance(grid, 3 * first + second / 3, held, 10e-6)[:2] == pytest.approx((300e-6, 0.5e-9))


def test_a_run_inside_the_band_recovers_at_once():
    grid, run, held, _ = dip(10e-6, 0.5e-9, 20e-6)
    assert disturbance(grid, run, held, 20e-6)[2] == 0


def test_a_run_that_has_not_recovered_fails():
    grid, run, held, band = dip(400e-6, 5e-9, 20e-6)
    with pytest.raises(MeasureError):
        disturbance(grid[:200], run[:200], held[:200], band)


def test_garbled_runs_fail():
    grid, run, held, band = dip(400e-6, 0.5e-9, 20e-6)
    broken = run.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        disturbance(grid, broken, held, band)
    with pytest.raises(MeasureError):
        disturbance(grid, run[:-1], held, band)
    with pytest.raises(MeasureError):
        disturbance(grid, run, held, 0)


def test_excursion_of_a_step_that_first_goes_the_wrong_way():
    grid = np.arange(0, 4e-9, 1e-12)
    before = np.full(grid.size, 7.5e-3)
    after = np.full(grid.size, 8.4e-3)
    clean = after - 0.9e-3 * np.exp(-grid / 0.2e-9)
    assert excursion(grid, clean, before, after) == 0
    wrong = clean - 0.8e-3 * np.exp(-((grid - 0.3e-9) / 0.2e-9) ** 2)
    assert excursion(grid, wrong, before, after) == pytest.approx(-(7.5e-3 - wrong.min()))
    assert excursion(grid, wrong, after, before) == pytest.approx(-(7.5e-3 - wrong.min()))
    over = clean + 1.2e-3 * np.exp(-((grid - 1e-9) / 0.2e-9) ** 2)
    assert excursion(grid, over, before, after) == pytest.approx(over.max() - 8.4e-3)


def test_recovery_back_into_the_range_of_the_held_runs():
    grid = np.arange(0, 4e-9, 1e-12)
    before = np.full(grid.size, 11.0e-3)
    after = np.full(grid.size, 10.5e-3)
    run = after - 700e-6 * np.exp(-grid / 0.5e-9)
    worst, recovery = excursion(grid, run, before, after, 55e-6)
    assert worst == pytest.approx(-700e-6)
    assert recovery == pytest.approx(0.5e-9 * math.log(700 / 55), rel=1e-3)
    assert excursion(grid, run, after, before, 55e-6) == pytest.approx((-700e-6, recovery), rel=1e-6)
    assert excursion(grid, -run, -before, -after, 55e-6) == pytest.approx((700e-6, recovery), rel=1e-6)
    inside = before - 0.5e-3 * (1 - np.exp(-grid / 0.5e-9))
    assert excursion(grid, inside, before, after, 55e-6) == (0, 0)
    with pytest.raises(MeasureError):
        excursion(grid[:500], run[:500] - 1e-3, before[:500], after[:500], 55e-6)


def test_transfer_of_a_straight_dac():
    figures = transfer(47.6e-6 * np.arange(64) + 2e-6)
    assert figures["lsb"] == pytest.approx(47.6e-6)
    assert figures["min_step"] == pytest.approx(47.6e-6)
    assert figures["dnl"] == pytest.approx(0, abs=1e-9)
    assert figures["inl"] == pytest.approx(0, abs=1e-9)
    assert figures["monotonic"]


def test_transfer_of_a_dac_whose_msb_is_short_by_two_lsb():
    codes = np.arange(64)
    currents = 50e-6 * (codes - 2 * (codes >= 32))
    figures = transfer(currents)
    lsb = currents[-1] / 63
    assert figures["lsb"] == pytest.approx(lsb)
    assert figures["min_step_code"] == 32
    assert figures["min_step"] == pytest.approx(-50e-6)
    assert figures["dnl"] == pytest.approx(-50e-6 / lsb - 1)
    assert abs(figures["inl"]) == pytest.approx(31 * 50e-6 / lsb - 31)
    assert not figures["monotonic"]


def test_transfer_scales_with_the_current():
    single = transfer(47.6e-6 * np.arange(64))
    double = transfer(2 * 47.6e-6 * np.arange(64))
    assert double["lsb"] == pytest.approx(2 * single["lsb"])


def test_transfer_refuses_a_falling_or_garbled_dac():
    with pytest.raises(MeasureError):
        transfer(47.6e-6 * np.arange(64)[::-1])
    with pytest.raises(MeasureError):
        transfer([1e-6, float("nan"), 3e-6, 4e-6])
    with pytest.raises(MeasureError):
        transfer([1e-6, 2e-6])
