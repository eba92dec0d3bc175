import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.glitch import settled_levels, step_excursions, worst

STEP = 1e-12


def walk(levels, bumps, hold=2e-9):
    """A walk through levels, each held for hold, with a bump (time after the step, size, width) on each step."""
    time = np.arange(0, hold * len(levels) + STEP / 2, STEP)
    values = np.full(time.size, float(levels[0]))
    for index, (level, (after, size, width)) in enumerate(zip(levels[1:], bumps), start=1):
        start = index * hold
        values[time > start] = level
        values += size * ((time > start + after) & (time <= start + after + width))
    ends = [hold * (index + 1) - 0.1e-9 for index in range(len(levels))]
    return time, values, ends


def test_levels_are_read_at_the_end_of_each_hold():
    time, values, ends = walk([1e-3, 2e-3, 1.5e-3], [(0.1e-9, 0, 0)] * 2)
    assert settled_levels(time, values, ends, 0.5e-9, 1e-7) == pytest.approx([1e-3, 2e-3, 1.5e-3])


def test_a_dip_under_a_step_up_is_its_size_below_the_level_before():
    time, values, ends = walk([1e-3, 2e-3], [(0.1e-9, -1.05e-3, 20e-12)])
    levels = settled_levels(time, values, ends, 0.5e-9, 1e-7)
    (excursion, when), = step_excursions(time, values, ends, levels)
    # 2 mA minus 1.05 mA lies 50 uA under the 1 mA before the step
    assert excursion == pytest.approx(-50e-6, abs=1e-9)
    assert when == pytest.approx(2e-9 + 0.1e-9, abs=2 * STEP)


def test_an_overshoot_of_a_step_down_is_its_size_above_the_level_before():
    time, values, ends = walk([2e-3, 1e-3], [(0.1e-9, 1.03e-3, 20e-12)])
    levels = settled_levels(time, values, ends, 0.5e-9, 1e-7)
    (excursion, _), = step_excursions(time, values, ends, levels)
    assert excursion == pytest.approx(30e-6, abs=1e-9)


def test_a_step_that_stays_between_its_levels_has_no_excursion():
    time, values, ends = walk([1e-3, 2e-3], [(0.1e-9, -0.5e-3, 20e-12)])
    levels = settled_levels(time, values, ends, 0.5e-9, 1e-7)
    assert step_excursions(time, values, ends, levels) == [(0.0, None)]


def test_the_larger_side_wins_within_a_step_in_either_order():
    for dip, bump in ((-40e-6, 25e-6), (-25e-6, 40e-6)):
        for dip_at, bump_at in ((2.1e-9, 2.5e-9), (2.5e-9, 2.1e-9)):
            time, values, ends = walk([1e-3, 2e-3], [(0.1e-9, 0, 0)])
            # below 1 mA by the dip, above 2 mA by the bump
            values = values + (dip - 1e-3) * ((time > dip_at) & (time <= dip_at + 20e-12))
            values = values + bump * ((time > bump_at) & (time <= bump_at + 20e-12))
            levels = settled_levels(time, values, ends, 0.5e-9, 1e-7)
            (excursion, when), = step_excursions(time, values, ends, levels)
            assert excursion == pytest.approx(dip if -dip > bump else bump, abs=1e-9)
            assert when == pytest.approx((dip_at if -dip > bump else bump_at) + STEP, abs=STEP / 2)


def test_the_worst_step_is_the_largest_in_either_order():
    assert worst([(-50e-6, 1e-9), (30e-6, 2e-9)]) == (0, pytest.approx(50e-6))
    assert worst([(30e-6, 2e-9), (-50e-6, 1e-9)]) == (1, pytest.approx(50e-6))
    assert worst([(20e-6, 1e-9), (-10e-6, 2e-9), (0.0, None)]) == (0, pytest.approx(20e-6))


def test_each_step_is_judged_against_its_own_levels():
    time, values, ends = walk([1e-3, 2e-3, 1e-3], [(0.1e-9, -1.02e-3, 20e-12), (0.1e-9, 1.07e-3, 20e-12)])
    levels = settled_levels(time, values, ends, 0.5e-9, 1e-7)
    results = step_excursions(time, values, ends, levels)
    assert [excursion for excursion, _ in results] == pytest.approx([-20e-6, 70e-6], abs=1e-9)


def test_a_hold_that_has_not_settled_fails():
    time, values, ends = walk([1e-3, 2e-3], [(1.6e-9, 1e-6, 0.2e-9)])
    with pytest.raises(MeasureError, match="settled"):
        settled_levels(time, values, ends, 0.5e-9, 0.5e-6)


def test_missing_or_garbled_inputs_fail():
    time, values, ends = walk([1e-3, 2e-3], [(0.1e-9, 0, 0)])
    levels = settled_levels(time, values, ends, 0.5e-9, 1e-7)
    garbled = values.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        settled_levels(time, garbled, ends, 0.5e-9, 1e-7)
    with pytest.raises(MeasureError):
        step_excursions(time, garbled, ends, levels)
    # a run that stops before the last hold ends
    with pytest.raises(MeasureError):
        settled_levels(time[:3000], values[:3000], ends, 0.5e-9, 1e-7)
    # a time axis that runs backwards
    with pytest.raises(MeasureError):
        settled_levels(time[::-1], values, ends, 0.5e-9, 1e-7)
    # holds out of order, a single hold, and fewer levels than holds
    with pytest.raises(MeasureError):
        settled_levels(time, values, ends[::-1], 0.5e-9, 1e-7)
    with pytest.raises(MeasureError):
        settled_levels(time, values, ends[:1], 0.5e-9, 1e-7)
    with pytest.raises(MeasureError):
        step_excursions(time, values, ends, levels[:1])
    with pytest.raises(MeasureError):
        step_excursions(time, values, ends, [1e-3, np.nan])
    # a step with no point of the run inside it
    with pytest.raises(MeasureError):
        step_excursions(time[::500], values[::500], [1.9e-9, 1.9e-9 + 0.1e-12], levels)
    with pytest.raises(MeasureError):
        worst([])
