"""Crossed-corner decks: corner lines replaced, own includes made absolute, nothing else."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import crossed  # noqa: E402
from pavdrive import kit  # noqa: E402

DECK = """bench title
.include ../../build/kit/models_TT.inc
.param vdd=0.70 vanode=2.9 rscale=1.0 cscale=1.0 wire_scale=2
.temp 25
.include ../../build/cells/dcc.spice
.param period=250p
.end
"""


def test_ff_hot_low_supply():
    text = crossed.corner_deck(DECK, Path("/project/benches/blocks"), crossed.CROSSINGS["ff_hot_low"])
    assert f".include {kit.models('FF')}" in text
    assert ".param vdd=0.665 vanode=3.045 rscale=0.85 cscale=0.85 wire_scale=2" in text
    assert ".temp 85" in text
    assert ".include /project/build/cells/dcc.spice" in text
    assert ".param period=250p" in text
    assert text.startswith("bench title\n")


def test_slow_cold():
    text = crossed.corner_deck(DECK, Path("/p/b"), crossed.CROSSINGS["ss_cold"])
    assert "7nm_SS.pm" in text and ".temp 0\n" in text and "vdd=0.665" in text


@pytest.mark.parametrize("drop", [".temp 25\n", ".param vdd=0.70 vanode=2.9 rscale=1.0 cscale=1.0 wire_scale=2\n",
                                  ".include ../../build/kit/models_TT.inc\n"])
def test_deck_without_corner_lines_fails(drop):
    with pytest.raises(crossed.BenchError):
        crossed.corner_deck(DECK.replace(drop, ""), Path("/p"), crossed.CROSSINGS["ss_cold"])


def test_stack_crossings_hold_the_stress_row_at_every_process():
    # vdd 0.665 V, vanode 3.045 V, rscale 1.15 at 0 and 85 C, each process with its own cscale
    stack = {name: values for name, values in crossed.CROSSINGS.items() if "_stack_" in name}
    assert sorted((values["process"], values["temp"], values["cscale"]) for values in stack.values()) == [
        ("FF", 0, 0.85), ("FF", 85, 0.85), ("SS", 0, 1.15), ("SS", 85, 1.15), ("TT", 0, 1.0), ("TT", 85, 1.0)]
    assert {(values["vdd"], values["vanode"], values["rscale"]) for values in stack.values()} == {(0.665, 3.045, 1.15)}
