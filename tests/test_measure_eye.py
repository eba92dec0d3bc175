"""Tests of the eye measurement on synthetic junction currents."""

import numpy as np
import pytest

from pavdrive.measure import MeasureError
from pavdrive.measure.bits import compare
from pavdrive.measure.eye import disagreement_pct, measure
from test_measure_bits import CENTRE, DELAY, LATENCY, UI, nrz, prbs7

# Every pair of bits appears equally often in this word, so with whole words in the
# window the mean levels are exactly 7 and 3 mA and the threshold is 5 mA.
WORD = [0, 0, 0, 1, 0, 1, 1, 1]
WORDS = 32


def eye_of(isi=0.5e-3, offsets=None, hint=CENTRE, words=WORDS):
    bits = WORD * (words + 2)
    time, current = nrz(bits, LATENCY * UI + DELAY, (LATENCY + len(bits) + 1) * UI, isi=isi,
                        previous=WORD[-1], offsets=offsets)
    stop = (LATENCY + 8 * words) * UI + DELAY / 2
    return measure(time, current, UI, 0.0, stop, bits, LATENCY, phase_hint=hint)


@pytest.mark.parametrize("hint", [CENTRE, None])
def test_known_answer(hint):
    # Flat levels 7.5, 6.5, 3.5 and 2.5 mA give 3 mA. Every 5 mA crossing falls 0 or
    # 3.75 ps after a boundary, and the grid sits 0.125 ps off the boundaries, so the
    # open phases are 3.875 to 62.375 ps after a boundary: 235 of 250 points.
    result = eye_of(hint=hint)
    assert result.height == pytest.approx(3.0e-3, abs=1e-12)
    assert result.threshold == pytest.approx(5.0e-3, abs=1e-12)
    assert result.width_ui == pytest.approx(235 / 250, abs=1e-9)
    assert result.centre_ui == pytest.approx(CENTRE, abs=1e-9)


def test_closed_eye():
    # Bit 11 is a one between zeros, drawn 4 mA low at 2.5 mA against zeros at 3.5 mA
    result = eye_of(offsets={11: -4.0e-3})
    assert result.height == pytest.approx(-1.0e-3, abs=1e-12)
    assert result.width_ui == 0


@pytest.mark.parametrize("early, late", [(-1.0e-3, -0.6e-3), (-0.6e-3, -1.0e-3)])
def test_worst_one_in_either_order(early, late):
    # Bits 11 and 251 are ones after a zero (6.5 mA), and the lower of the two sets the eye
    assert WORD[11 % 8] == 1 and WORD[10 % 8] == 0 and WORD[251 % 8] == 1
    result = eye_of(offsets={11: early, 251: late})
    assert result.height == pytest.approx(6.5e-3 - 1.0e-3 - 3.5e-3, abs=1e-12)


@pytest.mark.parametrize("early, late", [(0.8e-3, 0.4e-3), (0.4e-3, 0.8e-3)])
def test_worst_zero_in_either_order(early, late):
    # Bits 12 and 252 are zeros after a one (3.5 mA)
    assert WORD[12 % 8] == 0 and WORD[11 % 8] == 1
    result = eye_of(offsets={12: early, 252: late})
    assert result.height == pytest.approx(6.5e-3 - 3.5e-3 - 0.8e-3, abs=1e-12)


def test_after_compare_on_prbs():
    sent = prbs7(300)
    time, current = nrz(sent, LATENCY * UI + DELAY, (LATENCY + 302) * UI)
    bits = compare(time, current, sent, UI, 0.0)
    eye = measure(time, current, UI, 0.0, (LATENCY + 300) * UI, sent, bits.latency_bits,
                  phase_hint=bits.phase_ui)
    assert eye.height == pytest.approx(3.0e-3, abs=1e-12)
    assert eye.width_ui == pytest.approx(0.94, abs=0.01)
    assert eye.centre_ui == pytest.approx(bits.phase_ui, abs=0.01)


def test_wrong_latency_closes_eye():
    result = measure(*nrz(prbs7(300), LATENCY * UI + DELAY, (LATENCY + 302) * UI), UI, 0.0,
                     (LATENCY + 300) * UI, prbs7(300), LATENCY + 1, phase_hint=CENTRE)
    assert result.height < -0.3e-3
    assert result.width_ui == 0


@pytest.mark.parametrize("change", ["nan", "reversed_window", "outside", "too_short",
                                    "no_bits", "latency_past_bits"])
def test_bad_input_raises(change):
    bits = WORD * 10
    time, current = nrz(bits, LATENCY * UI + DELAY, (LATENCY + 81) * UI)
    start, stop, latency = 0.0, (LATENCY + 80) * UI, LATENCY
    if change == "nan":
        current[300] = np.nan
    elif change == "reversed_window":
        start, stop = stop, start
    elif change == "outside":
        stop = time[-1] + UI
    elif change == "too_short":
        stop = start + 1.5 * UI
    elif change == "no_bits":
        bits = []
    elif change == "latency_past_bits":
        latency = 200
    with pytest.raises(MeasureError):
        measure(time, current, UI, start, stop, bits, latency)


def test_disagreement_known_answer_in_both_orders():
    # 1.925 against 1.909 is 0.016 / 1.909; swapped the lane's figure is the larger one
    assert disagreement_pct(1.925, 1.909) == pytest.approx(0.83814, abs=1e-4)
    assert disagreement_pct(1.909, 1.925) == pytest.approx(0.83117, abs=1e-4)
    assert disagreement_pct(0.5, 1.0) == pytest.approx(50.0)
    assert disagreement_pct(2.0, 1.0) == pytest.approx(100.0)


def test_disagreement_on_a_closed_lane_eye_fails_the_row():
    # the slow lane with wire loads doubled: closed lane eye, open model eye
    assert disagreement_pct(0.692, 0.0) == pytest.approx(100.0)
    assert disagreement_pct(1.9249, -1.8355) == pytest.approx(195.355, abs=1e-3)
    assert disagreement_pct(-0.5, -1.8) == pytest.approx(100.0)
    assert disagreement_pct(0.0, 0.0) == pytest.approx(100.0)


@pytest.mark.parametrize("model, lane", [(float("nan"), 1.0), (1.0, float("inf")), (None, 1.0), ("1.9", 1.9),
                                         (True, 1.0)])
def test_disagreement_refuses_a_garbled_figure(model, lane):
    with pytest.raises(MeasureError):
        disagreement_pct(model, lane)
