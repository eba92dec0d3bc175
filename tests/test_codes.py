"""The logic's code rules and the outstage bench's choice of the low-level codes."""

import importlib.util
from pathlib import Path

import pytest

from pavdrive.codes import (BIAS_STEP_MAX, bias_code, bias_legs, bias_path, bits, clamp_code, dac_codes, drive_codes,
                            largest_bias, low_level_ma)

ROOT = Path(__file__).resolve().parent.parent


def outstage():
    spec = importlib.util.spec_from_file_location("outstage_bench", ROOT / "benches" / "outstage.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_clamp_at_the_lane_defaults_and_post_code_zero():
    # post 3 keeps full modulation with no bias; at post 0 the low-level floor binds before the
    # 4.0 mA swing limit (56 codes), at 51 codes with a bias of 22
    assert clamp_code(3) == 63
    assert bias_code(63) == 0
    assert clamp_code(0) == 51
    assert bias_code(51) == 22
    assert [clamp_code(code) for code in range(11)] == [51, 55, 58] + [63] * 8


def test_bias_follows_the_mean_target():
    assert bias_code(61) == 4
    assert bias_code(0) == 63
    assert bias_code(32, mean_ma=3.0) == 4


def test_clamped_codes_keep_the_low_level_and_swing():
    for target in range(0, 1024, 7):
        for post in range(16):
            for request in range(0, 64, 3):
                used_target, mod, bias, used_post = drive_codes(target, request, post)
                assert 567 <= used_target <= 693 and used_post <= 10 and 0 <= bias <= 63
                assert low_level_ma(mod, bias, used_post) >= 3.65
                assert mod * 11.0 / 63 * 0.405 * (1 - used_post / 16) <= 4.0


def test_a_low_target_is_raised_and_the_modulation_clamped():
    # 2 mA asked with 4 mA of modulation: the target reads back 4.5 mA (567)
    assert drive_codes(252, 23, 0) == (567, 23, 52, 0)
    # 4.5 mA with full modulation at post 0 would leave the laser at 3.47 mA
    assert low_level_ma(63, 0, 0) < 3.5
    assert drive_codes(567, 63, 0) == (567, 23, 52, 0)


def test_the_largest_bias_code_of_the_clamp():
    # 4.5 mA with a modulation request under the lowest code (17) gives bias 63; at the
    # default 5.5 mA, mod 29 gives 62
    assert largest_bias() == (63, (567, 0, 0))
    assert drive_codes(567, 0, 0) == (567, 17, 63, 0)
    assert drive_codes(693, 29, 3) == (693, 29, 62, 3)


def test_dac_codes_in_idle_and_with_data():
    assert dac_codes(693, 29, 3, idle=True) == (63, 0)
    assert dac_codes(693, 29, 3, idle=False) == (29, 62)
    with pytest.raises(ValueError):
        dac_codes(693, 29, 3, idle=None)


@pytest.mark.parametrize("call", [lambda: clamp_code(11), lambda: bits("mod", 64), lambda: bits("tap", -1),
                                  lambda: drive_codes(693, 64, 3), lambda: drive_codes(-1, 63, 3)])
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


def legs_on(code):
    unary, binary = bias_legs(code)
    return {f"u{index}" for index in range(unary)} | {f"b{bit}" for bit in range(3) if binary >> bit & 1}


def test_every_bias_walk_step_only_adds_or_only_removes_legs():
    for start in range(64):
        for end in range(64):
            path = bias_path(start, end)
            assert (path[-1] if path else start) == end
            for before, after in zip([start] + path, path):
                added, removed = legs_on(after) - legs_on(before), legs_on(before) - legs_on(after)
                assert bool(added) != bool(removed), (start, end, before, after)
                assert abs(after - before) <= BIAS_STEP_MAX


def test_bias_walk_crosses_the_carries_as_the_legs_allow():
    assert bias_path(7, 8) == [15, 8]
    assert bias_path(8, 7) == [15, 7]
    assert bias_path(31, 32) == [39, 32]
    assert bias_path(32, 31) == [39, 31]
    assert bias_path(0, 62) == [8, 16, 24, 32, 40, 48, 56, 62]
    assert bias_path(62, 0) == [54, 46, 38, 30, 22, 14, 6, 0]
    assert bias_path(13, 30) == [21, 29, 31, 30]
    assert bias_path(20, 20) == []


def test_a_bias_code_outside_six_bits_fails():
    for code in (-1, 64):
        with pytest.raises(ValueError):
            bias_path(code, 0)
        with pytest.raises(ValueError):
            bias_path(0, code)
