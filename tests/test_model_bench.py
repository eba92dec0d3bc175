"""Tests of the model bench's own small measurements and its stimulus."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402


@pytest.mark.parametrize("rise, fall, expected", [
    (0.60e-9, 0.725e-9, 0.5),
    # fall before rise: the high time wraps over the period
    (0.70e-9, 0.5975e-9, 0.59),
    (0.60e-9, 0.6975e-9, 0.39),
])
def test_high_fraction(rise, fall, expected):
    assert model.high_fraction(rise, fall) == pytest.approx(expected)


@pytest.mark.parametrize("rise, fall", [(-1, 0.7e-9), (0.6e-9, -1)])
def test_missing_dcc_edge_fails(rise, fall):
    with pytest.raises(model.BenchError):
        model.high_fraction(rise, fall)


def test_pulse_pattern_places():
    bits, places = model.pulse_pattern()
    assert len(bits) == model.IDLE_RELEASE_BITS + model.SETTLE_BITS + model.SPAN_BITS + model.FIT_BITS \
        + model.CHECK_BITS + 4
    assert places["check_from"] - places["fit_from"] == model.FIT_BITS
    # the fitted bits are ordinary data with their whole history on the line
    fitted = bits[places["fit_from"] - model.SPAN_BITS:places["check_from"]]
    assert 0 < sum(fitted) < len(fitted)
