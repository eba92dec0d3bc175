"""Tests of the jitter budget's arithmetic."""

import pytest

from pavdrive import budget


@pytest.mark.parametrize("first, second", [(0.5, -0.5), (-0.5, 0.5)])
def test_opposite_residues_add(first, second):
    # 1% of the 4 UI quarter-rate period
    assert budget.duty_ui(first, second) == pytest.approx(0.04)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5), (-0.5, -0.3), (-0.3, -0.5)])
def test_residues_of_one_sign_give_the_larger(first, second):
    assert budget.duty_ui(first, second) == pytest.approx(0.02)


def test_random_term():
    assert budget.random_ui(0.3) == pytest.approx(0.3 * 14.07 / 62.5)
    assert budget.random_ui(0.6) == pytest.approx(2 * budget.random_ui(0.3))


def test_total_by_hand():
    # duty 0.04, ISI 0.12, allocations 0.09, random 0.06754
    estimate = budget.estimate(0.5, -0.5, 0.88, 0.3)
    assert estimate.total_ui == pytest.approx(0.04 + 0.12 + 0.03 + 0.04 + 0.02 + 0.3 * 14.07 / 62.5)
    assert estimate.rj_ps_rms == 0.3
    assert len(estimate.rows) == 6
    assert len(budget.report(estimate, 0.5, -0.5)) == 9


@pytest.mark.parametrize("arguments", [(float("nan"), 0.0, 0.9), (0.0, 0.0, 1.2), (0.0, 0.0, 0.0),
                                       (0.0, 0.0, float("inf")), ("garbled", 0.0, 0.9)])
def test_bad_inputs_fail(arguments):
    with pytest.raises((budget.BudgetError, ValueError)):
        budget.estimate(*arguments)


def test_negative_random_jitter_fails():
    with pytest.raises(budget.BudgetError):
        budget.random_ui(-0.1)
