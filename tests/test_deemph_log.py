"""The deemph bench takes a level only from an operating point that converged."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def bench():
    spec = importlib.util.spec_from_file_location("deemph_bench", ROOT / "benches" / "deemph.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOG = """Circuit: pavdrive de-emphasis, seed 5
begin 4 peak_high
Note: Dynamic gmin stepping completed
level 4 peak_high 0.00750704
begin 4 peak_low
Warning: True gmin stepping failed
Error: Transient op failed, timestep too small
level 4 peak_low 0.0037493
begin 4 settled_high
level 4 settled_high nan
begin 4 settled_low
level 4 settled_low 0.0048
"""


def test_only_clean_points_are_taken():
    assert bench().levels_of(LOG, "log") == {(4, "peak_high"): 0.00750704, (4, "settled_low"): 0.0048}


@pytest.mark.parametrize("text", ["Circuit: x\nError: unknown subckt outstage\nbegin 0 peak_high\nlevel 0 peak_high 1e-3\n",
                                  "Circuit: x\nno points at all\n"])
def test_a_run_that_breaks_before_its_points_fails(text):
    module = bench()
    with pytest.raises(module.BenchError):
        module.levels_of(text, "log")
