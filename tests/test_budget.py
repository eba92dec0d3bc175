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


# duty term over the seeds

def test_worst_duty_known_answer():
    # 0.3% and -0.2% put the slot edges 0.5% of the 4 UI period apart
    seed, residue_i, residue_q, spread = budget.worst_duty({7: (0.3, -0.2)})
    assert (seed, residue_i, residue_q) == (7, 0.3, -0.2)
    assert spread == pytest.approx(0.02)


def test_opposite_signs_outweigh_larger_residues_of_one_sign():
    # one sign: 0.4% spread; opposite signs: 0.5% spread although each residue is smaller
    residues = {1: (0.4, 0.3), 2: (0.25, -0.25)}
    assert budget.worst_duty(residues)[0] == 2
    assert budget.worst_duty(residues)[3] == pytest.approx(0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_seed_in_either_order(order):
    residues = dict(list({1: (0.1, -0.1), 2: (-0.3, 0.2), 3: (0.2, 0.0)}.items())[::order])
    seed, residue_i, residue_q, spread = budget.worst_duty(residues)
    assert (seed, residue_i, residue_q) == (2, -0.3, 0.2)
    assert spread == pytest.approx(0.02)


@pytest.mark.parametrize("residues", [{}, {1: (0.1,)}, {1: 0.1}, {1: (0.1, "garbled")}, {1: (float("nan"), 0.1)},
                                      {1: (0.1, 0.2, 0.3)}])
def test_garbled_residues_fail(residues):
    with pytest.raises(ValueError):
        budget.worst_duty(residues)
