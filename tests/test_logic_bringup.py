"""The code walk and the code block's wait, in Icarus."""

import pytest

from pavdrive import logicsim
from pavdrive.codes import (IDLE_WALK_POST, WALK_EVALUATION, data_walk, drive_codes, largest_bias, leave_walk,
                            walk_clocks, walk_moves)

SETTLE = 64
TRAIN_CLOCKS = 12 * (SETTLE + 6) + 1


def linear_pair(offset_mv=0.0):
    duty = [0.5 + 0.0033 * (code - 30.3) for code in range(64)]
    return logicsim.PairModel(duty=duty, tau1_ns=7.2, tau2_ns=7.2, ripple_mv=0.0, offset_mv=offset_mv,
                              decision_ns=0.12, vdd=0.7)


def port_pairs(readings):
    return [(reading["mod"], reading["bias"]) for reading in readings]


def aligned(readings, clocks, start):
    """Word clock at which the readings begin to follow clocks exactly, or None."""
    first = next((index for index, pair in enumerate(port_pairs(readings)) if pair != start), None)
    if first is None:
        return None
    begin = first - (WALK_EVALUATION - 1)
    return begin if port_pairs(readings)[begin:begin + len(clocks)] == clocks else None


def test_the_bring_up_walks_to_the_largest_bias_code_word_clock_by_word_clock(tmp_path):
    bias, (target, mod, post) = largest_bias()
    result = logicsim.train(tmp_path, linear_pair(8.0), linear_pair(-8.0), SETTLE,
                            registers={"target": target, "mod": mod, "post": post})
    assert result.ready and not any(result.timeout.values())
    assert (result.codes["mod"], result.codes["bias"]) == drive_codes(target, mod, post)[1:3] == (17, bias)
    # every change of the pair in idle is the rule's next move, the word clocks between them its own
    idle = [(reading["word_clock"], reading["mod"], reading["bias"]) for reading in result.ports if reading["idle"]]
    changes = [change for before, change in zip(idle, idle[1:]) if change[1:] != before[1:]]
    clocks = walk_clocks((63, 0), (17, 63), IDLE_WALK_POST, 4)
    moves = [index for index in range(1, len(clocks)) if clocks[index] != clocks[index - 1]]
    assert [change[1:] for change in changes] == walk_moves((63, 0), (17, 63), IDLE_WALK_POST)
    assert [b[0] - a[0] for a, b in zip(changes, changes[1:])] == [b - a for a, b in zip(moves, moves[1:])]
    # tx_idle falls with the codes already in place
    assert result.release["mod"] == (17, 17) and result.release["bias"] == (63, 63)


@pytest.mark.parametrize("hold", [1, 4, 15])
@pytest.mark.parametrize("registers", [(567, 0, 0), (693, 29, 3), (630, 40, 10), (600, 63, 1)])
def test_the_ports_follow_the_rule_word_clock_by_word_clock(tmp_path, registers, hold):
    # out of the idle pair in idle under the DCC override, then back to 63/0 with data on
    target, mod, post = registers
    _, end_mod, end_bias, end_post = drive_codes(*registers)
    commands = [("w", 8, hold), ("w", 2, target), ("w", 3, mod), ("w", 4, post), ("wait", 80),
                ("w", 0, 5), ("watch", 500), ("w", 2, 693), ("w", 3, 63), ("w", 4, 3), ("watch", 560)]
    readings = logicsim.run_registers(tmp_path, commands)
    bring_up, write = readings[:500], readings[500:]
    clocks = walk_clocks((63, 0), (end_mod, end_bias), max(end_post, IDLE_WALK_POST), hold)
    begin = aligned(bring_up, clocks, (63, 0))
    assert begin is not None
    assert all(reading["idle"] for reading in bring_up[:begin + len(clocks)])
    assert not bring_up[-1]["idle"] and port_pairs(bring_up)[-1] == (end_mod, end_bias)
    # With data on the walk runs at the higher post code: 3 goes on first where it rises.
    walk = max(end_post, 3)
    clocks = walk_clocks((end_mod, end_bias), (63, 0), walk, hold)
    begin = aligned(write, clocks, (end_mod, end_bias))
    assert begin is not None and not any(reading["idle"] for reading in write)
    if end_post < 3:
        assert write[begin]["tap"] == 3


def test_a_fault_walks_back_to_idle_and_enable_low_walks_back_with_data_on(tmp_path):
    # decisions held low drive every search to 63, so the bring-up ends in the flags
    commands = [("w", 2, 567), ("w", 3, 0), ("w", 4, 0), ("wait", 100), ("w", 0, 1), ("watch", 1400), ("r", 1),
                ("w", 0, 4), ("watch", 20), ("w", 0, 5), ("watch", 400), ("w", 0, 4), ("watch", 300)]
    results = logicsim.run_registers(tmp_path, commands)
    status = results[1400][1]
    faulted, again, back = results[:1400], results[1421:1821], results[1821:]
    assert status & 0b11111 == 0b11010
    assert all(reading["idle"] for reading in faulted)
    # out to 17/63 in the ramp, back to the idle pair after the flags
    pairs = port_pairs(faulted)
    steps = [pair for index, pair in enumerate(pairs) if index == 0 or pair != pairs[index - 1]]
    out = walk_moves((63, 0), (17, 63), IDLE_WALK_POST)
    assert steps == [(63, 0)] + out + walk_moves((17, 63), (63, 0), IDLE_WALK_POST)
    # released at 17/63 with the override, then back to the idle pair at post 3 before tx_idle rises
    assert again[-1]["idle"] == 0 and port_pairs(again)[-1] == (17, 63)
    data = [reading for reading in back if not reading["idle"]]
    states = [(reading["mod"], reading["bias"], reading["tap"]) for reading in data]
    changes = [state for index, state in enumerate(states) if index == 0 or state != states[index - 1]]
    assert changes == [(17, 63, 0)] + leave_walk((17, 63, 0))
    assert back[-1]["idle"] and port_pairs(back)[-1] == (63, 0) and back[-1]["tap"] == 0


def test_a_write_is_walked_to_and_the_codes_of_a_request_overwritten_in_a_pass_never_appear(tmp_path):
    # post 0 then post 1 two clocks and 30 word clocks later: the walk goes only toward the codes of
    # post 1 (55/15), and its first turn starts 59 word clocks after that write
    commands = [("w", 0, 5), ("wait", 60), ("w", 4, 0), ("wait", 30), ("w", 4, 1), ("watch", 200)]
    readings = logicsim.run_registers(tmp_path, commands)
    end = drive_codes(693, 63, 1)[1:]
    states = [(reading["mod"], reading["bias"], reading["tap"]) for reading in readings]
    changes = [(index, state) for index, state in enumerate(states) if index == 0 or state != states[index - 1]]
    assert [state for _, state in changes] == [(63, 0, 3)] + data_walk((63, 0, 3), end)
    assert changes[1][0] == 59 + WALK_EVALUATION - 1


@pytest.mark.parametrize("state, delay, write, codes", [
    ("train", TRAIN_CLOCKS - 6, ("mod", 40), (40, 42, 3)),
    ("train", TRAIN_CLOCKS - 40, ("target", 567), drive_codes(567, 63, 3)[1:]),
    ("taps", 2, ("post", 0), (51, 22, 0)),
])
def test_a_write_late_in_the_bring_up_ends_ready_with_the_new_codes(tmp_path, state, delay, write, codes):
    result = logicsim.train(tmp_path, linear_pair(), linear_pair(), SETTLE, late_writes=[(state, delay, *write)])
    assert [entry["state"] for entry in result.late_writes] == [logicsim.STATES[state]]
    assert result.ready and not any(result.timeout.values())
    assert (result.codes["mod"], result.codes["bias"], result.codes["tap"]) == codes
    assert result.release["mod"] == (codes[0], codes[0]) and result.release["bias"] == (codes[1], codes[1])


def test_taps_limit_under_the_hold_sets_the_tap_flag_only(tmp_path):
    result = logicsim.train(tmp_path, linear_pair(), linear_pair(), SETTLE, registers={"taps_limit": 4})
    assert {name for name, value in result.timeout.items() if value} == {"taps", "fault_timeout"}
    assert not result.ready and result.release is None
    assert {(reading["mod"], reading["bias"]) for reading in result.ports} == {(63, 0)}


@pytest.mark.parametrize("write", [("off", 3, "mod", 1), ("train", -1, "mod", 1), ("train", 3, "nothing", 1),
                                   ("train", 3, "mod", 70000), ("train", 3.0, "mod", 1), ("train", 3, "mod")])
def test_bad_late_writes_fail(tmp_path, write):
    with pytest.raises(ValueError):
        logicsim.train(tmp_path, linear_pair(), linear_pair(), SETTLE, late_writes=[write])
