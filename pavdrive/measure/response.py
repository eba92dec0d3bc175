"""Parameters of the real-number model from block waveforms: filter poles, pulse responses, tables."""

import math

import numpy as np
from scipy.optimize import least_squares

from pavdrive.measure import MeasureError
from pavdrive.measure.waveform import checked, positive

FIT_POINTS = 800
FIT_RESIDUAL_MAX = 0.02


def two_pole_step(time, tau1, tau2):
    """Unit step response of two real poles, zero before time 0."""
    time = np.clip(np.asarray(time, dtype=float), 0, None)
    tau1, tau2 = max(tau1, tau2), min(tau1, tau2)
    if tau2 <= 0:
        raise MeasureError("time constants must be positive")
    # Near equal poles the difference form loses its digits, so the double-pole limit is used.
    if tau1 - tau2 < 1e-6 * tau1:
        tau = (tau1 + tau2) / 2
        return 1 - (1 + time / tau) * np.exp(-time / tau)
    return 1 - (tau1 * np.exp(-time / tau1) - tau2 * np.exp(-time / tau2)) / (tau1 - tau2)


def fit_two_poles(time, values, step_time, before, after):
    """Two real poles whose step response fits the waveform from step_time on.

    before and after are the settled levels either side of the step, known from the stimulus, so
    a run far shorter than the settling still fixes both poles. Returns (tau1, tau2, residual)
    with tau1 the larger and residual the rms misfit as a share of the step.
    """
    time, values = checked(time, values)
    step = after - before
    if not (math.isfinite(step) and abs(step) > 0):
        raise MeasureError("the step has no size")
    after_step = time > step_time
    if np.count_nonzero(after_step) < 20:
        raise MeasureError("too few points after the step")
    span = time[after_step][-1] - step_time
    grid = step_time + np.linspace(0, span, FIT_POINTS + 1)[1:]
    share = (np.interp(grid, time, values) - before) / step
    elapsed = grid - step_time
    if share[-1] < 0.05:
        raise MeasureError("the waveform has not moved a twentieth of its step by the end of the run")

    def misfit(logs):
        return two_pole_step(elapsed, math.exp(logs[0]), math.exp(logs[1])) - share

    # Starts from one dominant pole to two equal ones, the best kept. The bounds let a pole run to
    # a thousand times the run's length, far beyond any settling the run can hint at.
    bounds = (np.log([span * 1e-4] * 2), np.log([span * 1e3] * 2))
    best = None
    for ratio in (0.05, 0.3, 1.0):
        guess = span / 3
        start = np.log([guess, guess * ratio])
        found = least_squares(misfit, start, bounds=bounds, method="trf", x_scale=1.0)
        if best is None or found.cost < best.cost:
            best = found
    tau1, tau2 = sorted(np.exp(best.x), reverse=True)
    residual = float(np.sqrt(np.mean(best.fun ** 2)))
    if not (math.isfinite(tau1) and math.isfinite(tau2)) or residual > FIT_RESIDUAL_MAX:
        raise MeasureError(f"two poles do not fit the step (rms misfit {residual:.3g} of the step)")
    return float(tau1), float(tau2), residual


def settling_from_poles(tau1, tau2, fraction=1 / 32):
    """Time after a step until two real poles stay within fraction of the step of its end."""
    tau1 = positive(tau1, "tau1")
    tau2 = positive(tau2, "tau2")
    if not 0 < fraction < 1:
        raise MeasureError(f"fraction {fraction} outside 0 to 1")
    low, high = 0.0, 200 * max(tau1, tau2)
    # The response of real poles rises monotonically, so bisection finds the one crossing.
    for _ in range(200):
        middle = (low + high) / 2
        if 1 - two_pole_step(middle, tau1, tau2) > fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bit_samples(time, signal, start, ui, bits, steps):
    """The signal at steps points a UI over bits UIs from start."""
    time, signal = checked(time, signal)
    ui = positive(ui, "ui")
    if int(bits) != bits or bits < 1 or int(steps) != steps or steps < 1:
        raise MeasureError("bits and steps must be whole numbers, 1 or more")
    grid = start + np.arange(bits * steps) * (ui / steps)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"{bits} UI from {start:g} s lie outside the run")
    return np.interp(grid, time, signal)


def superpose(baseline, pulse, bits, steps):
    """Baseline plus the pulse response of every one, sampled steps points a UI."""
    pulse = np.asarray(pulse, dtype=float)
    bits = np.asarray(bits)
    if int(steps) != steps or steps < 1 or pulse.ndim != 1 or pulse.size % steps or pulse.size == 0:
        raise MeasureError("the pulse response must hold whole UIs of steps samples")
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a list of 0 and 1")
    if not (math.isfinite(baseline) and np.all(np.isfinite(pulse))):
        raise MeasureError("the baseline or pulse response is not finite")
    output = np.full(bits.size * steps + pulse.size, float(baseline))
    for index in np.flatnonzero(bits == 1):
        output[index * steps:index * steps + pulse.size] += pulse
    return output[:bits.size * steps]


def table_from_points(codes, values, size=64):
    """Values at every code from 0 to size - 1, linear between the measured codes.

    The measured codes must include both ends, so nothing is extrapolated.
    """
    codes = [int(code) for code in codes]
    values = [float(value) for value in values]
    if len(codes) != len(values) or len(codes) < 2:
        raise MeasureError("need at least two codes with a value each")
    if sorted(set(codes)) != codes:
        raise MeasureError("codes must rise without repeats")
    if codes[0] != 0 or codes[-1] != size - 1:
        raise MeasureError(f"the measured codes must span 0 to {size - 1}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a measured value is not finite")
    return [float(value) for value in np.interp(np.arange(size), codes, values)]


def fit_pulse(samples, bits, first, span, steps):
    """Baseline and pulse response that best explain a waveform driven by known bits.

    samples holds steps points a UI over the UIs first, first + 1, ... of bits, where bit n starts
    at UI n. Each phase of the UI is fitted on its own by least squares to
    baseline + sum over k < span of bits[n - k] p_k, and the baselines of the phases are averaged.
    Returns (baseline, pulse, rms misfit).
    """
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    if int(span) != span or span < 1 or int(steps) != steps or steps < 1:
        raise MeasureError("span and steps must be whole numbers, 1 or more")
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a list of 0 and 1")
    if samples.ndim != 1 or samples.size == 0 or samples.size % steps or not np.all(np.isfinite(samples)):
        raise MeasureError("samples must be finite and hold whole UIs")
    units = samples.size // steps
    if first < span - 1 or first + units > bits.size:
        raise MeasureError("the bits do not cover the fitted UIs and their history")
    if units < 2 * (span + 1):
        raise MeasureError(f"{units} UIs are too few to fit {span} UI of pulse response")

    rows = np.array([[1.0] + [float(bits[unit - age]) for age in range(span)]
                     for unit in range(first, first + units)])
    if np.linalg.matrix_rank(rows) < span + 1:
        raise MeasureError("the bits do not tell the pulse response's UIs apart")
    folded = samples.reshape(units, steps)
    solution, *_ = np.linalg.lstsq(rows, folded, rcond=None)
    pulse = solution[1:].reshape(-1)
    baseline = float(solution[0].mean())
    misfit = float(np.sqrt(np.mean((rows @ solution - folded) ** 2)))
    return baseline, pulse, misfit
