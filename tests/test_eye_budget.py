import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
sys.path.insert(0, str(ROOT / "benches"))

import eye_budget  # noqa: E402
from pavdrive.bench import BenchError  # noqa: E402

NETLIST = """.subckt predrv inp inn idle outp outn vbias vdd vss mult=1
R1 vdd outn {6.25k/mult *rscale}
R2 vdd outp {6.25k/mult *rscale}
.ends
.subckt term pada padb ct vss
R1 pada ct {87.5 *rscale}
R2 padb ct {87.5 *rscale}
C1 ct vss {4p *cscale}
.ends
"""


def test_resistors_of_one_cell_change_and_the_others_stay():
    text = eye_budget.with_resistors(NETLIST, "term", "75")
    assert "R1 pada ct {75 *rscale}" in text and "R2 padb ct {75 *rscale}" in text
    assert "{6.25k/mult *rscale}" in text
    held = eye_budget.with_resistors(NETLIST, "predrv", "6.25k/mult", scale="1.15")
    assert "R1 vdd outn {6.25k/mult *1.15}" in held and "{87.5 *rscale}" in held


def test_a_cell_without_scaled_resistors_or_missing_fails():
    with pytest.raises(BenchError):
        eye_budget.with_resistors(NETLIST.replace("*rscale", "*2"), "term", "75")
    with pytest.raises(BenchError):
        eye_budget.with_resistors(NETLIST, "vcasc", "1k")


def test_steered_currents_follow_main_and_the_inverted_post_bit():
    pad_a, pad_b = eye_budget.steered_currents([0, 1, 1, 0, 0], 3, 32.0)
    # a new one carries all 32 units, a held one 29, a new zero 3 and a held zero none
    assert pad_a == [3.0, 32.0, 29.0, 0.0, 3.0]
    assert [a + b for a, b in zip(pad_a, pad_b)] == [32.0] * 5
    assert eye_budget.steered_currents([1, 0], 0, 8.0)[0] == [8.0, 0.0]
    with pytest.raises(BenchError):
        eye_budget.steered_currents([1, 0], 11, 8.0)


def test_current_pwl_ramps_each_change_about_its_time():
    text = eye_budget.current_pwl([1.0, 1.0, 3.0], 100e-12, 50e-12, 10e-12)
    numbers = [float(word) for word in text.replace("PWL(", "").replace(")", "").replace("+", "").split()]
    assert numbers == pytest.approx([0.0, 1.0, 145e-12, 1.0, 155e-12, 3.0])
    with pytest.raises(BenchError):
        eye_budget.current_pwl([1.0, 2.0], 100e-12, 50e-12, 60e-12)


def test_junction_eye_of_a_known_wave():
    bits = [int(bit) for bit in np.random.default_rng(3).integers(0, 2, 200)]
    time = np.arange(0, eye_budget.FIRST_CHANGE + len(bits) * eye_budget.UI, 0.5e-12)
    levels = [1.0 + 2.0 * bit for bit in bits]
    index = np.clip(np.floor((time - eye_budget.FIRST_CHANGE) / eye_budget.UI).astype(int) + 1, 0, len(bits) - 1)
    signal = np.array(levels)[index]
    height, errors = eye_budget.junction_eye(time, signal, bits, 16)
    assert errors == 0
    assert height == pytest.approx(2.0, abs=0.05)


def test_a_share_run_that_prints_no_share_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(eye_budget.simulate, "run", lambda deck, raw=None: ("share_low 0.4\n", 0.0))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(BenchError):
        eye_budget.share(tmp_path, header, ".subckt term pada padb ct vss\n.ends", 11e-3)
