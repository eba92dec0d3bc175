"""Jitter budget of the lane at 1e-12: measured terms from the model, allocations for the rest."""

import math
from dataclasses import dataclass

UI_PS = 62.5
PHASE_PERIOD_UI = 4
Q_1E12 = 14.07
RJ_PS_RMS = 0.3

# Terms that no model run measures, as the architecture allocates them
ALLOCATIONS = (
    ("quadrature error after buffers", 0.03),
    ("mux and predriver data-dependent jitter", 0.04),
    ("supply and crosstalk", 0.02),
)


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Budget:
    rows: tuple
    total_ui: float
    rj_ps_rms: float


def _finite(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise BudgetError(f"{name} is not a finite number")
    return value


def duty_ui(residue_i_pct, residue_q_pct):
    """Peak-to-peak spread of the four slot edges from both pairs' duty residues, in UI.

    A pair's duty error moves the rising edge of its second phase by that share of the
    quarter-rate period, so the edges sit at 0, 0, dI and dQ and the spread is
    max(0, dI, dQ) - min(0, dI, dQ). Residues of opposite signs add.
    """
    shifts = [0.0, _finite(residue_i_pct, "the I residue") / 100, _finite(residue_q_pct, "the Q residue") / 100]
    return (max(shifts) - min(shifts)) * PHASE_PERIOD_UI


def worst_duty(residues):
    """The seed whose I and Q residues spread the slot edges most: (seed, I, Q, UI).

    residues maps each seed, one chip, to its signed (I, Q) pair residues in percent.
    """
    if not residues:
        raise BudgetError("no seeds to take the duty residues from")
    worst = None
    for seed, pair in residues.items():
        try:
            residue_i, residue_q = pair
        except (TypeError, ValueError):
            raise BudgetError(f"seed {seed}: {pair!r} is not an I and a Q residue") from None
        spread = duty_ui(residue_i, residue_q)
        if worst is None or spread > worst[3]:
            worst = (seed, float(residue_i), float(residue_q), spread)
    return worst


def isi_ui(eye_width_ui):
    """Closure of the model eye at its mid-level threshold, in UI."""
    width = _finite(eye_width_ui, "the eye width")
    if not 0 < width <= 1:
        raise BudgetError(f"eye width {width} UI lies outside 0 to 1")
    return 1 - width


def random_ui(rj_ps_rms=RJ_PS_RMS):
    rj = _finite(rj_ps_rms, "the random jitter")
    if rj < 0:
        raise BudgetError("random jitter must not be negative")
    return rj * Q_1E12 / UI_PS


def estimate(residue_i_pct, residue_q_pct, eye_width_ui, rj_ps_rms=RJ_PS_RMS):
    """Total jitter at 1e-12: the deterministic terms added peak to peak, plus 14.07 sigma."""
    rows = [("duty residue, I and Q with their signs", duty_ui(residue_i_pct, residue_q_pct),
             "transistors with mismatch, worst seed"),
            ("junction ISI (1 - model eye width)", isi_ui(eye_width_ui), "model eye")]
    rows += [(name, value, "allocation") for name, value in ALLOCATIONS]
    rows.append((f"random, {rj_ps_rms:g} ps rms x {Q_1E12} at 1e-12", random_ui(rj_ps_rms), "assumed"))
    return Budget(tuple(rows), sum(value for _, value, _ in rows), float(rj_ps_rms))


def report(budget, residue_i_pct, residue_q_pct):
    lines = ["jitter estimate at 1e-12 (model, not a measured error rate):",
             f"  duty residues I {residue_i_pct:+.3f}%, Q {residue_q_pct:+.3f}% of the quarter-rate period"]
    lines += [f"  {name:<48} {value:.4f} UI  ({source})" for name, value, source in budget.rows]
    lines.append(f"  {'total':<48} {budget.total_ui:.4f} UI")
    return lines
