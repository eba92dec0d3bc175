"""Tests of the model's parameter measurements on waveforms with known answers."""

import math

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure import response


def two_pole_wave(tau1, tau2, before=-70e-3, after=70e-3, step_at=3e-9, stop=33e-9):
    time = np.arange(0, stop, 1e-12)
    share = response.two_pole_step(time - step_at, tau1, tau2)
    return time, before + (after - before) * share


def test_two_pole_step_known_values():
    # equal poles: 1 - (1 + x) exp(-x); distinct poles at t = tau1 = 2 tau2: 1 - (2/e - 1/e^2)
    assert response.two_pole_step(7e-9, 7e-9, 7e-9) == pytest.approx(1 - 2 * math.exp(-1), rel=1e-9)
    assert response.two_pole_step(10e-9, 10e-9, 5e-9) == pytest.approx(1 - (2 / math.e - math.exp(-2)), rel=1e-9)
    assert response.two_pole_step(-1e-9, 10e-9, 5e-9) == 0


@pytest.mark.parametrize("tau1, tau2", [(10e-9, 4.5e-9), (20e-9, 9e-9), (7.2e-9, 7.2e-9)])
def test_fit_recovers_the_poles(tau1, tau2):
    time, values = two_pole_wave(tau1, tau2)
    found1, found2, misfit = response.fit_two_poles(time, values, 3e-9, -70e-3, 70e-3)
    assert found1 == pytest.approx(tau1, rel=0.02)
    assert found2 == pytest.approx(tau2, rel=0.02)
    assert misfit < 1e-3


def test_fit_of_a_falling_step_with_ripple():
    time, values = two_pole_wave(10e-9, 4e-9, before=70e-3, after=-70e-3)
    values = values + 30e-6 * np.sin(2 * math.pi * time / 250e-12)
    found1, found2, _ = response.fit_two_poles(time, values, 3e-9, 70e-3, -70e-3)
    assert found1 == pytest.approx(10e-9, rel=0.02)
    assert found2 == pytest.approx(4e-9, rel=0.05)


def test_slow_filter_gives_a_finite_settling_beyond_the_run():
    # a first pole ten times too slow: 30 ns of run, settling near 260 ns
    time, values = two_pole_wave(72e-9, 5e-9)
    tau1, tau2, _ = response.fit_two_poles(time, values, 3e-9, -70e-3, 70e-3)
    settling = response.settling_from_poles(tau1, tau2)
    assert settling == pytest.approx(response.settling_from_poles(72e-9, 5e-9), rel=0.03)
    assert 200e-9 < settling < 400e-9


@pytest.mark.parametrize("tau1, tau2", [(7e-9, 7e-9), (7e-9, 7.0000001e-9)])
def test_settling_of_equal_poles(tau1, tau2):
    # (1 + x) exp(-x) = 1/32 at x = 5.3063
    assert response.settling_from_poles(tau1, tau2) == pytest.approx(5.3063 * 7e-9, rel=1e-3)


def test_settling_of_one_dominant_pole_either_order():
    expected = 10e-9 * math.log(32)
    assert response.settling_from_poles(10e-9, 1e-13) == pytest.approx(expected, rel=1e-3)
    assert response.settling_from_poles(1e-13, 10e-9) == pytest.approx(expected, rel=1e-3)


def test_fit_refuses_bad_input():
    time, values = two_pole_wave(10e-9, 4e-9)
    with pytest.raises(MeasureError):
        response.fit_two_poles(time, values, 3e-9, 0.1, 0.1)
    garbled = values.copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasureError):
        response.fit_two_poles(time, garbled, 3e-9, -70e-3, 70e-3)
    with pytest.raises(MeasureError):
        response.fit_two_poles(time, np.full_like(time, -70e-3), 3e-9, -70e-3, 70e-3)
    with pytest.raises(MeasureError):
        response.fit_two_poles(time[:10], values[:10], 3e-9, -70e-3, 70e-3)
    # a straight ramp is no two-pole step
    ramp = np.clip((time - 3e-9) / 30e-9, 0, None) * 0.14 - 70e-3
    with pytest.raises(MeasureError):
        response.fit_two_poles(time, ramp, 3e-9, -70e-3, 70e-3)


def test_superpose_by_hand():
    # two samples a UI, a two-UI pulse [1, 2, 3, 4] on 10
    pulse = [1.0, 2.0, 3.0, 4.0]
    assert list(response.superpose(10.0, pulse, [1, 0, 1, 1], 2)) == [11, 12, 13, 14, 11, 12, 14, 16]
    assert list(response.superpose(10.0, pulse, [0, 0], 2)) == [10, 10, 10, 10]


def test_superpose_refuses_bad_input():
    with pytest.raises(MeasureError):
        response.superpose(10.0, [1.0, 2.0, 3.0], [1, 0], 2)
    with pytest.raises(MeasureError):
        response.superpose(10.0, [1.0, 2.0], [1, 2], 2)
    with pytest.raises(MeasureError):
        response.superpose(float("nan"), [1.0, 2.0], [1, 0], 2)
    with pytest.raises(MeasureError):
        response.superpose(10.0, [1.0, 2.0], [], 2)


def test_table_between_measured_codes():
    table = response.table_from_points([0, 32, 63], [0.40, 0.50, 0.60])
    assert len(table) == 64
    assert table[16] == pytest.approx(0.45)
    assert table[32] == pytest.approx(0.50)
    assert table[63] == pytest.approx(0.60)
    with pytest.raises(MeasureError):
        response.table_from_points([0, 32], [0.4, 0.5])
    with pytest.raises(MeasureError):
        response.table_from_points([0, 40, 32, 63], [0.4, 0.52, 0.5, 0.6])
    with pytest.raises(MeasureError):
        response.table_from_points([0, 32, 63], [0.4, float("nan"), 0.6])


def test_fit_pulse_recovers_a_known_response():
    from pavdrive import stimulus
    bits = stimulus.prbs7(200)
    steps = 4
    pulse = np.array([0.0, 0.5, 1.0, 2.0, 2.5, 2.0, 1.0, 0.5, -0.4, -0.3, -0.2, -0.1, 0.1, 0.05, 0.0, 0.0])
    wave = response.superpose(4.0, pulse, bits, steps)
    baseline, found, misfit = response.fit_pulse(wave[40 * steps:180 * steps], bits, 40, 4, steps)
    assert baseline == pytest.approx(4.0, abs=1e-9)
    assert found == pytest.approx(pulse, abs=1e-9)
    assert misfit < 1e-9
    # a pulse twice as large is found twice as large
    wave = response.superpose(4.0, 2 * pulse, bits, steps)
    assert response.fit_pulse(wave[40 * steps:180 * steps], bits, 40, 4, steps)[1] == pytest.approx(2 * pulse)


def test_fit_pulse_refuses_bad_input():
    from pavdrive import stimulus
    bits = stimulus.prbs7(200)
    wave = response.superpose(4.0, [1.0, 2.0, 3.0, 4.0], bits, 2)
    with pytest.raises(MeasureError):
        response.fit_pulse(wave[:100], bits, 0, 2, 2)
    with pytest.raises(MeasureError):
        response.fit_pulse(wave[20:24], bits, 10, 2, 2)
    with pytest.raises(MeasureError):
        response.fit_pulse(wave[20:120], [1] * 200, 10, 2, 2)
    garbled = wave[20:120].copy()
    garbled[7] = np.nan
    with pytest.raises(MeasureError):
        response.fit_pulse(garbled, bits, 10, 2, 2)


def test_bit_samples_of_a_ramp():
    # 1 mA per UI, two samples a UI from UI 3: 3.0, 3.5, 4.0, 4.5
    ui = 62.5e-12
    time = np.linspace(0, 10 * ui, 1001)
    samples = response.bit_samples(time, time / ui, 3 * ui, ui, 2, 2)
    assert samples == pytest.approx([3.0, 3.5, 4.0, 4.5])
    with pytest.raises(MeasureError):
        response.bit_samples(time, time / ui, 9 * ui, ui, 2, 2)
    with pytest.raises(MeasureError):
        response.bit_samples(time, time / ui, 3 * ui, ui, 0, 2)
