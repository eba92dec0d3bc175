"""The logic's code rules and the outstage bench's choice of the low-level codes."""

import importlib.util
from pathlib import Path

import pytest

from pavdrive.codes import (BIAS_STEP_MAX, IDLE_WALK_POST, LOW_FLOOR, MOD_STEP_MAX, POST_CODES, TARGET_MAX, TARGET_MIN,
                            UNITS_PER_MA, WALK_EVALUATION, bias_code, bias_legs, bias_path, bits, clamp_code, data_walk,
                            drive_codes, idle_level_ma, largest_bias, leave_walk, longest_walk, low_level_ma,
                            walk_clocks, walk_keeps_floor, walk_moves, walk_post)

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


FLOOR_MA = LOW_FLOOR / UNITS_PER_MA


def derived_pairs():
    """Every (mod, bias, post) that the register block drives, from every legal register value."""
    pairs = set()
    for target in range(TARGET_MIN, TARGET_MAX + 1):
        for post in POST_CODES:
            lowest, highest = drive_codes(target, 0, post)[1], drive_codes(target, 63, post)[1]
            pairs |= {drive_codes(target, request, post)[1:] for request in range(lowest, highest + 1)}
    return sorted(pairs)


def test_the_floor_check_against_the_low_level():
    # 63/8 at post 0 keeps 3.6535 mA, just over 460 units (3.6508 mA); 62/8 and 63/7 fall under
    assert walk_keeps_floor(63, 8, 0) and low_level_ma(63, 8, 0) == pytest.approx(3.6535, abs=1e-4)
    assert not walk_keeps_floor(62, 8, 0) and not walk_keeps_floor(63, 7, 0)
    # the idle pair keeps the floor from post code 3 up
    assert [walk_keeps_floor(63, 0, post) for post in range(5)] == [False, False, False, True, True]
    assert low_level_ma(63, 0, 2) < FLOOR_MA < low_level_ma(63, 0, 3)
    for mod in range(64):
        for bias in range(0, 64, 3):
            for post in POST_CODES:
                if walk_keeps_floor(mod, bias, post):
                    assert low_level_ma(mod, bias, post) >= FLOOR_MA


def test_walk_toward_data_raises_the_bias_before_it_lowers_the_modulation():
    assert walk_moves((63, 0), (29, 62), 3) == [
        (63, 8), (59, 8), (59, 16), (55, 16), (55, 24), (51, 24), (51, 32), (47, 32), (47, 40), (43, 40),
        (43, 48), (39, 48), (39, 56), (35, 56), (35, 62), (31, 62), (29, 62)]
    # At post 0 the modulation cannot fall at bias 8, so the bias goes a second leg ahead.
    assert walk_moves((63, 0), (51, 22), 0)[:4] == [(63, 8), (63, 16), (59, 16), (59, 22)]


def test_walk_toward_idle_raises_the_modulation_before_it_lowers_the_bias():
    assert walk_moves((29, 62), (63, 0), 3) == [
        (33, 62), (33, 54), (37, 54), (37, 46), (41, 46), (41, 38), (45, 38), (45, 30), (49, 30), (49, 22),
        (53, 22), (53, 14), (57, 14), (61, 14), (61, 6), (63, 6), (63, 0)]


def test_walk_across_the_bias_carries_in_both_directions():
    assert walk_moves((45, 31), (45, 32), 3) == [(45, 39), (45, 32)]
    assert walk_moves((45, 32), (45, 31), 3) == [(45, 39), (45, 31)]
    assert walk_moves((57, 7), (57, 8), 3) == [(57, 15), (57, 8)]
    assert walk_moves((57, 8), (57, 7), 3) == [(57, 15), (57, 7)]
    assert walk_moves((40, 20), (40, 20), 3) == []


def test_walk_clocks_of_a_turn_and_a_hold():
    # a move on the fifth word clock of its turn, then the hold, then the next turn
    clocks = walk_clocks((63, 0), (59, 8), 3, 4)
    assert clocks == [(63, 0)] * 4 + [(63, 8)] * 5 + [(63, 8)] * 4 + [(59, 8)]
    assert len(clocks) == 2 * WALK_EVALUATION + 4
    # a turn with nothing to move costs its five word clocks: bias, modulation (none), bias
    clocks = walk_clocks((45, 31), (45, 32), 3, 1)
    assert [index for index in range(1, len(clocks)) if clocks[index] != clocks[index - 1]] == [4, 15]
    assert clocks[0] == (45, 31) and clocks[4] == (45, 39)


def check_walk(start, end, post):
    moves = walk_moves(start, end, post)
    before = start
    for mod, bias in moves:
        assert (mod != before[0]) != (bias != before[1]), (start, end, post, before, (mod, bias))
        assert abs(mod - before[0]) <= MOD_STEP_MAX
        assert bias == before[1] or bias == bias_path(before[1], end[1])[0]
        if (mod, bias) != end:
            assert low_level_ma(mod, bias, post) >= FLOOR_MA, (start, end, post, (mod, bias))
        before = (mod, bias)
    assert (moves[-1] if moves else start) == end
    return moves


def test_every_bring_up_and_return_walk_keeps_the_floor():
    # from the idle pair to every pair that the registers give and back, at post 3 or above as in idle
    pairs = derived_pairs()
    assert len(pairs) > 6000
    highest = 0.0
    for mod, bias, post in pairs:
        check = walk_post(post, idle=True)
        out = check_walk((63, 0), (mod, bias), check)
        back = check_walk((mod, bias), (63, 0), check)
        highest = max([highest] + [idle_level_ma(*pair) for pair in out + back])
    # in idle the laser carries the whole steered current: at most 12 bias codes over full modulation
    assert highest == pytest.approx(idle_level_ma(63, 12))


def test_walks_between_register_values_keep_the_floor_at_the_higher_post():
    pairs = derived_pairs()
    for start in pairs[::97]:
        for end in pairs[::89]:
            states = data_walk(start, end)
            post = max(start[2], end[2])
            check_walk(start[:2], end[:2], post)
            for mod, bias, state_post in states:
                assert low_level_ma(mod, bias, state_post) >= FLOOR_MA, (start, end, (mod, bias, state_post))


def test_data_walk_puts_a_rising_post_code_first_and_a_falling_one_last():
    assert data_walk((63, 0, 3), (51, 22, 0)) == [
        (63, 8, 3), (59, 8, 3), (59, 16, 3), (55, 16, 3), (55, 22, 3), (51, 22, 3), (51, 22, 0)]
    assert data_walk((51, 22, 0), (63, 0, 3))[0] == (51, 22, 3)
    assert data_walk((51, 22, 0), (63, 0, 3))[-1] == (63, 0, 3)


def test_leave_walk_raises_post_0_to_3_and_keeps_post_5():
    assert leave_walk((51, 22, 0)) == [(51, 22, 3), (55, 22, 3), (55, 14, 3), (59, 14, 3), (59, 6, 3), (63, 6, 3),
                                       (63, 0, 3)]
    assert leave_walk((40, 40, 5))[-1] == (63, 0, 5)
    assert walk_post(0, idle=True) == IDLE_WALK_POST and walk_post(7, idle=True) == 7
    assert walk_post(0, idle=False, port_post=1) == 1


def test_the_longest_walk_lies_inside_the_reset_ramp_limit():
    # the ramp takes the code block's pass after the last write (up to 59 word clocks) and the walk
    clocks, registers = longest_walk(15)
    assert (clocks, registers) == (405, (567, 17, 0))
    assert clocks + 59 + WALK_EVALUATION < 1024
    assert longest_walk(4)[0] < clocks


@pytest.mark.parametrize("call", [
    lambda: walk_moves((63, 0), (64, 0), 3),
    lambda: walk_moves((63, -1), (29, 62), 3),
    lambda: walk_moves((63, 0.0), (29, 62), 3),
    lambda: walk_moves((63, True), (29, 62), 3),
    lambda: walk_moves((63, 0, 1), (29, 62), 3),
    lambda: walk_moves("63/0", (29, 62), 3),
    lambda: walk_moves((63, 0), (29, 62), 11),
    lambda: walk_clocks((63, 0), (29, 62), 3, 0),
    lambda: walk_clocks((63, 0), (29, 62), 3, 16),
    lambda: walk_keeps_floor(63, 0, None),
    lambda: data_walk((63, 0), (29, 62, 3)),
    lambda: leave_walk((29, 62, 12)),
    lambda: walk_post(3, idle=False),
])
def test_garbled_or_out_of_range_walks_fail(call):
    with pytest.raises(ValueError):
        call()


def test_a_walk_to_a_pair_under_the_floor_fails():
    # The idle pair misses the floor at post 0, so with data on its last bias move can never be made.
    with pytest.raises(ValueError):
        walk_moves((51, 22), (63, 0), 0)
