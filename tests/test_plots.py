"""The datasheet plots' readings of the run's logs and the bathtub's shape."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pavdrive.run_folder import RunError, budget

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet" / "run"

SCAN = """information: seed 1, settled swing at code 0 3.2723 mA, dB by code 0.000 0.548 1.136 1.758 2.432 3.175 \
3.997 4.902 5.926 7.080 8.423, 10 steps, 0 reversals, 6.8 CPU s
information: seed 3 failed under solver setting 1 of 4
information: seed 3, settled swing at code 0 3.2437 mA, dB by code -0.000 0.552 1.137 1.763 2.443 3.191 \
4.010 4.921 5.943 7.104 8.442, 10 steps, 0 reversals, 38.6 CPU s
information: 20 log10(32/(32-2k)) by code 0.000 0.561 1.160 1.804 2.499 3.255 4.082 4.998 6.021 7.180 8.519
high_db = 8.4230
"""


def plots():
    spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deemph_scan_known_answer():
    seeds, formula = plots().deemph_scan(SCAN)
    assert sorted(seeds) == [1, 3]
    assert seeds[3][0] == 0.0 and seeds[3][10] == 8.442 and seeds[1][4] == 2.432
    assert formula[10] == 8.519


@pytest.mark.parametrize("change", [("7.080 8.423", "7.080"), ("20 log10", "twenty log10"), ("2.432", "2.4x2")])
def test_deemph_scan_short_or_garbled_fails(change):
    module = plots()
    with pytest.raises((module.PlotError, RunError)):
        module.deemph_scan(SCAN.replace(*change))


def test_bathtub_opens_as_the_estimate():
    module = plots()
    deterministic, sigma, total = module.budget_split(CASE, "slow")
    assert deterministic == pytest.approx(0.3057 - 0.0675, abs=1e-9)
    assert sigma == pytest.approx(0.3 / 62.5)
    assert module.opening(deterministic, sigma, 1e-12) == pytest.approx(1 - total, abs=2e-3)

    # symmetric about the middle, 0.5 at the crossings, and 1e-12 where the estimate puts it
    phase = np.array([0.0, 0.3, 0.7, 1.0])
    curve = module.bathtub_curve(deterministic, sigma, phase)
    assert curve[0] == curve[3] == 0.5
    assert curve[1] == pytest.approx(curve[2], rel=1e-9)
    edge = deterministic / 2 + 7.0345 * sigma
    assert math.log10(module.bathtub_curve(deterministic, sigma, np.array([edge]))[0]) == pytest.approx(-12, abs=0.01)


def test_a_garbled_estimate_fails(tmp_path):
    folder = tmp_path / "duty" / "slow"
    folder.mkdir(parents=True)
    text = (CASE / "duty" / "slow" / "command.log").read_text()
    (folder / "command.log").write_text(text.replace("0.1320 UI", "0.13x0 UI"))
    with pytest.raises(RunError):
        budget(tmp_path, "slow")
    (folder / "command.log").write_text(text.replace("0.1320 UI", "0.2320 UI"))
    with pytest.raises(RunError, match="do not add up"):
        budget(tmp_path, "slow")


def test_training_searches_need_all_four():
    module = plots()
    trace = [dict(pair=pair, orientation=orientation, code=32, decision=0)
             for pair in ("i", "q") for orientation in ("straight", "swapped")]
    assert len(module.searches(trace)) == 4
    with pytest.raises(module.PlotError):
        module.searches(trace[:3])
