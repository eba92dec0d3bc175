"""The DAC codes in idle and the code block's wait, in Icarus."""

import pytest

from pavdrive import logicsim
from pavdrive.codes import dac_codes, drive_codes, largest_bias

SETTLE = 64
TRAIN_CLOCKS = 12 * (SETTLE + 6) + 1


def linear_pair(offset_mv=0.0):
    duty = [0.5 + 0.0033 * (code - 30.3) for code in range(64)]
    return logicsim.PairModel(duty=duty, tau1_ns=7.2, tau2_ns=7.2, ripple_mv=0.0, offset_mv=offset_mv,
                              decision_ns=0.12, vdd=0.7)


def changes(readings):
    """(index, reading) where the ports differ from the word clock before."""
    return [(index, reading) for index, reading in enumerate(readings) if index == 0 or reading != readings[index - 1]]


def test_bias_is_zero_in_every_idle_clock_at_the_largest_code(tmp_path):
    bias, (target, mod, post) = largest_bias()
    result = logicsim.train(tmp_path, linear_pair(8.0), linear_pair(-8.0), SETTLE,
                            registers={"target": target, "mod": mod, "post": post})
    assert result.ready and not any(result.timeout.values())
    assert (result.codes["mod"], result.codes["bias"]) == dac_codes(target, mod, post, idle=False) == (17, bias)
    # the ramp, the training and the tap load are all idle
    assert result.idle["clocks"] > TRAIN_CLOCKS + bias * 4
    assert result.idle["bias_not_zero"] == 0 and result.idle["mod_not_full"] == 0
    # both codes step on the clock that releases tx_idle
    assert result.release["mod"] == (63, 17) and result.release["bias"] == (0, 63)


def test_bias_stays_zero_through_a_fault_and_returns_to_zero_with_enable_low(tmp_path):
    # decisions held low drive every search to 63, so the bring-up ends in the flags
    commands = [("w", 2, 567), ("w", 3, 0), ("w", 4, 0), ("wait", 100), ("w", 0, 1), ("watch", 1400), ("r", 1),
                ("w", 0, 4), ("watch", 20), ("w", 0, 5), ("watch", 400), ("w", 0, 4), ("watch", 20)]
    results = logicsim.run_registers(tmp_path, commands)
    status = results[1400][1]
    faulted, again = results[:1400], results[1401:]
    assert status & 0b11111 == 0b11010
    assert all(reading["idle"] and (reading["mod"], reading["bias"]) == (63, 0) for reading in faulted)
    # enable low, then high with the DCC override: released with both codes, then idle with both back
    steps = changes(again)
    assert [(reading["idle"], reading["mod"], reading["bias"]) for _, reading in steps] == \
        [(1, 63, 0), (0, 17, 63), (1, 63, 0)]


def test_a_write_reaches_the_ports_59_clocks_later_and_restarts_the_pass(tmp_path):
    # post 0 then post 1 two clocks and 30 word clocks later: the codes of post 0 never appear,
    # and those of post 1 come 59 word clocks after its write (a pass of 56, the registered
    # compare, the restart and the port)
    commands = [("w", 0, 5), ("wait", 60), ("w", 4, 0), ("wait", 30), ("w", 4, 1), ("watch", 80)]
    readings = logicsim.run_registers(tmp_path, commands)
    steps = [(index, (reading["mod"], reading["bias"], reading["tap"])) for index, reading in changes(readings)]
    assert steps == [(0, drive_codes(693, 63, 3)[1:]), (59, drive_codes(693, 63, 1)[1:])]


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
    assert result.release["mod"] == (63, codes[0]) and result.release["bias"] == (0, codes[1])


def test_taps_limit_under_the_hold_sets_the_tap_flag_only(tmp_path):
    result = logicsim.train(tmp_path, linear_pair(), linear_pair(), SETTLE, registers={"taps_limit": 4})
    assert {name for name, value in result.timeout.items() if value} == {"taps", "fault_timeout"}
    assert not result.ready and result.release is None and result.idle["bias_not_zero"] == 0


@pytest.mark.parametrize("write", [("off", 3, "mod", 1), ("train", -1, "mod", 1), ("train", 3, "nothing", 1),
                                   ("train", 3, "mod", 70000), ("train", 3.0, "mod", 1), ("train", 3, "mod")])
def test_bad_late_writes_fail(tmp_path, write):
    with pytest.raises(ValueError):
        logicsim.train(tmp_path, linear_pair(), linear_pair(), SETTLE, late_writes=[write])
