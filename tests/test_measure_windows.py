"""Tests of the register setup and hold windows on synthetic clocks and data."""

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.windows import Window, tightest, window

STEP = 0.1e-12
PERIOD = 250e-12
EDGE = 10e-12


def square(time, rise, period):
    """A 50% clock of 0 to 1 whose rising midpoints fall at rise + k * period."""
    phase = (time - rise + EDGE / 2) % period
    up = np.clip(phase / EDGE, 0, 1)
    down = np.clip((phase - period / 2) / EDGE, 0, 1)
    return up - down


def steps(time, changes):
    """Data from 0 that toggle with EDGE-long ramps centred on the given times."""
    state = np.zeros_like(time)
    for index, change in enumerate(sorted(changes)):
        ramp = np.clip((time - change + EDGE / 2) / EDGE, 0, 1)
        state = state + (ramp if index % 2 == 0 else -ramp)
    return state


TIME = np.arange(0, 2e-9, STEP)
CLOCK = square(TIME, 100e-12, PERIOD)


def test_known_answer():
    # Edges at 100, 350, ... ps. Data change 60 ps before the edge at 600 and 35 ps after it,
    # and 90 ps before the edge at 1100.
    data = steps(TIME, [540e-12, 635e-12, 1010e-12])
    result = window(TIME, CLOCK, data, 0.5, 0.0, 1.9e-9, PERIOD)
    assert result.setup == pytest.approx(60e-12, abs=0.2e-12)
    assert result.hold == pytest.approx(35e-12, abs=0.2e-12)
    assert result.setup_at == pytest.approx(600e-12, abs=0.2e-12)
    assert result.hold_at == pytest.approx(600e-12, abs=0.2e-12)


def test_falling_edges_do_not_count():
    # Against the inverted clock the rising edges fall at 225, 475, 725, 975, ... ps: setup 90 ps
    # (635 to 725) and hold 35 ps (975 to 1010).
    data = steps(TIME, [540e-12, 635e-12, 1010e-12])
    result = window(TIME, 1 - CLOCK, data, 0.5, 0.0, 1.9e-9, PERIOD)
    assert result.setup == pytest.approx(90e-12, abs=0.2e-12)
    assert result.hold == pytest.approx(35e-12, abs=0.2e-12)
    assert result.hold_at == pytest.approx(975e-12, abs=0.2e-12)


def test_sparse_changes():
    # From 540 ps the next edges are 600 (setup 60 ps) and, for hold, 350 (190 ps); the change
    # at 1500 ps gives 150 ps of hold after 1350.
    data = steps(TIME, [540e-12, 1500e-12])
    result = window(TIME, CLOCK, data, 0.5, 0.0, 1.9e-9, PERIOD)
    assert result.setup == pytest.approx(60e-12, abs=0.2e-12)
    assert result.hold == pytest.approx(150e-12, abs=0.2e-12)


def test_tightest_in_both_orders():
    early = Window(50e-12, 90e-12, 0.0, 0.0, 3)
    late = Window(80e-12, 20e-12, 0.0, 0.0, 3)
    for windows in ({"a": early, "b": late}, {"b": late, "a": early}):
        (setup, setup_name), (hold, hold_name) = tightest(windows)
        assert (setup, setup_name) == (50e-12, "a")
        assert (hold, hold_name) == (20e-12, "b")


@pytest.mark.parametrize("change", [
    lambda t, c, d: (t, c, d[:-1]),
    lambda t, c, d: (t, c, np.where(t > 1e-9, np.nan, d)),
    lambda t, c, d: (t, np.zeros_like(c), d),
    lambda t, c, d: (t, c, np.zeros_like(d)),
])
def test_garbled_input_fails(change):
    time, clock, data = change(TIME, CLOCK, steps(TIME, [540e-12]))
    with pytest.raises(MeasureError):
        window(time, clock, data, 0.5, 0.0, 1.9e-9, PERIOD)


def test_window_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        window(TIME, CLOCK, steps(TIME, [540e-12]), 0.5, 0.0, 3e-9, PERIOD)
    with pytest.raises(MeasureError):
        tightest({})
