"""Tests of the model bench's own small measurements and its stimulus."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import duty as duty_bench  # noqa: E402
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


CELLS = """.subckt dutyfilt ckp ckn avgp avgn vss
R1p ckp midp {36k *rscale}
.ends
.subckt dutycmp inp inn swap clk out vdd vss
Nin_a int_a ga tail vss nmos_slvt l=20n nfin=12 m=1 delvtrand={agauss(0, 0.01/sqrt((12)*(1)), 1)}
.ends
"""


def test_subckt_text_takes_one_whole_cell():
    assert duty_bench.subckt_text(CELLS, "dutycmp") == CELLS.split(".ends\n", 1)[1]
    assert duty_bench.subckt_text(CELLS, "dutyfilt").startswith(".subckt dutyfilt ckp")


def test_a_missing_subckt_fails():
    with pytest.raises(duty_bench.BenchError, match="no subckt dutycmp_drawn"):
        duty_bench.subckt_text(CELLS, "dutycmp_drawn")


def test_comparator_deck_feeds_the_filter_and_clocks_once():
    text = duty_bench.comparator_deck("h.spice", "cells.spice", 3, "q", 1)
    assert "Xcomparator avgp avgn swap clk out vdd 0 dutycmp_drawn" in text
    assert "Xsync out vdd 0 logic_input_drawn" in text
    assert "Vinp inp_source 0 {inp}" in text and "Rinp inp_source ckp 100" in text
    assert "Vswap swap_source 0 {swapped*vdd}" in text
    # the comparator clock of the duty bench's decision runs, 50 ps after the start
    assert "Vclk clk_source 0 PULSE(0 {vdd} 4.25e-11 1.5e-11 1.5e-11 1e-09 2e-09)" in text
    assert "agauss" not in text and ".options seed" not in text
