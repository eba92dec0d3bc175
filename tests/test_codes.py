"""The logic's code rules and the outstage bench's choice of the low-level codes."""

import importlib.util
from pathlib import Path

import pytest

from pavdrive.codes import bias_code, bits, clamp_code

ROOT = Path(__file__).resolve().parent.parent


def outstage():
    spec = importlib.util.spec_from_file_location("outstage_bench", ROOT / "benches" / "outstage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_clamp_bites_at_post_code_zero_only():
    # 61/63 of 11 mA at a 0.37 share is 3.94 mA; 62/63 would be 4.01 mA
    assert clamp_code(0) == 61
    assert [clamp_code(code) for code in range(1, 11)] == [63] * 10


def test_bias_follows_the_mean_target():
    assert bias_code(63) == 0
    assert bias_code(61) == 4
    assert bias_code(0) == 63
    assert bias_code(32, mean_ma=3.0) == 4


@pytest.mark.parametrize("call", [lambda: clamp_code(11), lambda: bits("mod", 64), lambda: bits("tap", -1)])
def test_out_of_range_codes_fail(call):
    with pytest.raises(ValueError):
        call()


def test_bits_most_significant_first():
    assert bits("tap", 10) == [("tap3", 1), ("tap2", 0), ("tap1", 1), ("tap0", 0)]


def test_low_level_codes_lower_the_modulation():
    bench = outstage()
    # 3.679 mA at code 61: 3.5 mA needs 58.03 codes, so 59
    assert bench.low_level_codes({(61, 0): 3.679, (61, 16): 4.41}, 61) == (59, 0)


def test_low_level_codes_raise_the_bias_under_the_limit():
    bench = outstage()
    # 3.40 mA at the clamp and 0.046 mA a bias code: three codes reach 3.538 mA
    assert bench.low_level_codes({(61, 0): 3.40, (61, 16): 4.136}, 61) == (61, 3)


@pytest.mark.parametrize("levels", [{(61, 0): 3.7, (61, 16): 3.6}, {(61, 0): -1.0, (61, 16): 1.0}])
def test_low_level_codes_refuse_dacs_that_do_not_act(levels):
    bench = outstage()
    with pytest.raises(bench.BenchError):
        bench.low_level_codes(levels, 61)


def test_low_level_codes_need_both_points():
    bench = outstage()
    with pytest.raises(KeyError):
        bench.low_level_codes({(61, 0): 3.7}, 61)
