"""Tests of the energy per bit."""

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.energy import per_bit

UI = 62.5e-12


def test_two_steady_supplies():
    # 0.7 V at 10 mA and 2.9 V at 11 mA: 38.9 mW for 62.5 ps
    time = np.linspace(0, 10e-9, 101)
    core = (np.full_like(time, 0.7), np.full_like(time, -10e-3))
    anode = (np.full_like(time, 2.9), np.full_like(time, -11e-3))
    assert per_bit(time, [core, anode], 1e-9, 9e-9, UI) == pytest.approx(38.9e-3 * UI, rel=1e-12)

    # A source that takes power back counts against the others
    core = (core[0], -core[1])
    assert per_bit(time, [core, anode], 1e-9, 9e-9, UI) == pytest.approx(24.9e-3 * UI, rel=1e-12)


def test_uneven_steps_and_window_between_points():
    # Current ramps from 0 to -20 mA over 0 to 2 ns at a steady 1 V, so the power is
    # 10 mW/ns times t. From 0.5 to 1.5 ns that is 10 pJ over 16 UI.
    time = np.array([0.0, 0.3e-9, 0.4e-9, 1.1e-9, 1.7e-9, 2e-9])
    current = -10e-3 * time / 1e-9
    supply = (np.ones_like(time), current)
    assert per_bit(time, [supply], 0.5e-9, 1.5e-9, UI) == pytest.approx(10e-12 / 16, rel=1e-12)


@pytest.mark.parametrize("change", ["reversed", "equal", "no_points", "outside", "nan",
                                    "no_supplies", "mismatch", "ui"])
def test_bad_input_raises(change):
    time = np.array([0.0, 1e-9, 2e-9])
    supplies = [(np.full(3, 0.7), np.full(3, -1e-3))]
    start, stop, ui = 0.0, 2e-9, UI
    if change == "reversed":
        start, stop = stop, start
    elif change == "equal":
        stop = start
    elif change == "no_points":
        start, stop = 1.2e-9, 1.8e-9
    elif change == "outside":
        stop = 3e-9
    elif change == "nan":
        supplies[0][1][1] = np.nan
    elif change == "no_supplies":
        supplies = []
    elif change == "mismatch":
        supplies = [(np.full(2, 0.7), np.full(3, -1e-3))]
    elif change == "ui":
        ui = 0.0
    with pytest.raises(MeasureError):
        per_bit(time, supplies, start, stop, ui)
