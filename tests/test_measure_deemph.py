"""De-emphasis from the four static junction levels, and the staircase over codes."""

import math

import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.deemph import Staircase, deemphasis_db, settled_level, staircase, worst


def levels(peak_high, peak_low, settled_high, settled_low):
    return {"peak_high": peak_high, "peak_low": peak_low, "settled_high": settled_high, "settled_low": settled_low}


def test_known_answer_eight_of_32_on_post():
    # 32 segments of 0.25 mA, 8 on post: peak 8 mA, settled 4 mA around a 5.5 mA mean
    assert deemphasis_db(levels(9.5, 1.5, 7.5, 3.5)) == pytest.approx(6.0206, abs=1e-4)


def test_code_zero_is_zero_db():
    assert deemphasis_db(levels(7.5, 3.5, 7.5, 3.5)) == 0.0


def test_swapped_peak_and_settled_change_the_sign():
    assert deemphasis_db(levels(7.5, 3.5, 9.5, 1.5)) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("bad", [
    levels(1.5, 9.5, 7.5, 3.5),          # junction follows the inverse of main
    levels(9.5, 1.5, 3.5, 7.5),
    levels(5.5, 5.5, 7.5, 3.5),          # no peak swing
])
def test_a_junction_that_does_not_follow_main_fails(bad):
    with pytest.raises(MeasureError, match="does not follow"):
        deemphasis_db(bad)


@pytest.mark.parametrize("bad, message", [
    ({"peak_high": 9.5, "peak_low": 1.5, "settled_high": 7.5}, "no settled_low"),
    (levels(9.5, 1.5, "abc", 3.5), "not a number"),
    (levels(9.5, float("nan"), 7.5, 3.5), "nan"),
    (levels(9.5, 1.5, None, 3.5), "not a number"),
])
def test_missing_or_garbled_levels_fail(bad, message):
    with pytest.raises(MeasureError, match=message):
        deemphasis_db(bad)


IDEAL = {code: 20 * math.log10(32 / (32 - 2 * code)) for code in range(11)}


def test_ideal_staircase():
    result = staircase(IDEAL)
    assert result.steps == 10 and result.reversals == 0
    assert result.low_db == 0.0
    assert result.high_db == pytest.approx(8.5194, abs=1e-4)


def test_a_flat_step_is_a_reversal_and_ends_the_count():
    values = {**IDEAL, 6: IDEAL[5]}
    result = staircase(values)
    assert result.reversals == 1 and result.steps == 5


def test_a_falling_step_late_in_the_range():
    values = {**IDEAL, 10: IDEAL[8]}
    result = staircase(values)
    assert result.reversals == 1 and result.steps == 9


def test_low_figure_is_a_magnitude():
    assert staircase({**IDEAL, 0: -0.03}).low_db == pytest.approx(0.03)


@pytest.mark.parametrize("bad, message", [
    ({0: 0.0}, "at least two"),
    ({0: 0.0, 1: 0.5, 3: 1.5}, "not consecutive"),
    ({0: 0.0, 1: float("nan")}, "no de-emphasis"),
    ({0: 0.0, 1: "0.5"}, "no de-emphasis"),
])
def test_garbled_staircases_fail(bad, message):
    with pytest.raises(MeasureError, match=message):
        staircase(bad)


def test_worst_over_seeds_in_both_orders():
    good = Staircase(0.01, 8.4, 10, 0)
    bad = Staircase(0.04, 8.1, 7, 2)
    for order in ([good, bad], [bad, good]):
        assert worst(order) == Staircase(0.04, 8.1, 7, 2)


def test_worst_takes_each_figure_on_its_own():
    first = Staircase(0.04, 8.4, 10, 0)
    second = Staircase(0.01, 8.1, 9, 1)
    for order in ([first, second], [second, first]):
        assert worst(order) == Staircase(0.04, 8.1, 9, 1)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


def test_a_settled_level_is_the_end_sample():
    assert settled_level(3.6851e-3, 3.6852e-3, 1e-7) == 3.6852e-3
    assert settled_level(3.6852e-3, 3.6851e-3, 1e-7) == 3.6851e-3


def test_a_level_still_moving_fails_either_way():
    for middle, end in ((3.6850e-3, 3.6852e-3), (3.6852e-3, 3.6850e-3)):
        with pytest.raises(MeasureError, match="not settled"):
            settled_level(middle, end, 1e-7)


@pytest.mark.parametrize("middle, end, tolerance, message", [
    (None, 3.6e-3, 1e-7, "middle sample is not a number"),
    (3.6e-3, "3.6e-3", 1e-7, "end sample is not a number"),
    (3.6e-3, float("nan"), 1e-7, "end sample is not a number"),
    (3.6e-3, 3.6e-3, 0, "tolerance must be positive"),
])
def test_garbled_samples_fail(middle, end, tolerance, message):
    with pytest.raises(MeasureError, match=message):
        settled_level(middle, end, tolerance)
