"""Post-cursor de-emphasis from the settled junction current of the four main/post combinations."""

import math
from dataclasses import dataclass

from pavdrive.measure import MeasureError

# (main, post) held at each level: a peak is main's new bit while post still holds the previous one
COMBINATIONS = {
    "peak_high": (1, 0),
    "peak_low": (0, 1),
    "settled_high": (1, 1),
    "settled_low": (0, 0),
}


@dataclass(frozen=True)
class Staircase:
    low_db: float
    high_db: float
    steps: int
    reversals: int


def _level(levels, name):
    try:
        value = levels[name]
    except KeyError:
        raise MeasureError(f"no {name} level") from None
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"the {name} level is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"the {name} level is {value}")
    return value


def settled_level(middle, end, tolerance):
    """The level at the end of a hold, once the last part of the hold has moved it by at most tolerance."""
    values = []
    for name, value in (("middle", middle), ("end", end)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"the {name} sample is not a number: {value!r}")
        values.append(float(value))
    if not tolerance > 0:
        raise MeasureError(f"the settling tolerance must be positive, not {tolerance!r}")
    if abs(values[1] - values[0]) > tolerance:
        raise MeasureError(f"not settled: {values[0]:.6g} A then {values[1]:.6g} A, "
                           f"more than {tolerance:.3g} A apart")
    return values[1]


def deemphasis_db(levels):
    """20 log10(peak swing / settled swing) from the four junction currents of one code."""
    peak = _level(levels, "peak_high") - _level(levels, "peak_low")
    settled = _level(levels, "settled_high") - _level(levels, "settled_low")
    if peak <= 0 or settled <= 0:
        raise MeasureError(f"the junction does not follow main: peak swing {peak:.4g}, settled swing {settled:.4g}")
    return 20 * math.log10(peak / settled)


def staircase(by_code):
    """Figures of one seed from {code: dB} over consecutive codes.

    low_db is the magnitude at the lowest code, which should be 0 dB. A step is a code step
    whose de-emphasis rises; steps counts them from the lowest code up to the first that does
    not, and reversals counts every code step that does not rise.
    """
    if len(by_code) < 2:
        raise MeasureError("a staircase needs at least two codes")
    codes = sorted(by_code)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"the codes are not consecutive: {codes}")
    values = []
    for code in codes:
        value = by_code[code]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"code {code} has no de-emphasis: {value!r}")
        values.append(float(value))
    rising = [after > before for before, after in zip(values, values[1:])]
    steps = rising.index(False) if False in rising else len(rising)
    return Staircase(abs(values[0]), values[-1], steps, rising.count(False))


def worst(staircases):
    """The worst of each figure over seeds: the largest low, the smallest high and step count, the most reversals."""
    staircases = list(staircases)
    if not staircases:
        raise MeasureError("no seed to take the worst of")
    return Staircase(max(one.low_db for one in staircases), min(one.high_db for one in staircases),
                     min(one.steps for one in staircases), max(one.reversals for one in staircases))
