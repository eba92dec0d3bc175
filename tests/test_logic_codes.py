"""The register block's clamp in Icarus against pavdrive/codes.py."""

from pavdrive import logicsim
from pavdrive.codes import drive_codes

TARGETS = (0, 252, 500, 566, 567, 568, 600, 630, 661, 692, 693, 694, 1023)
MODS = (0, 16, 17, 25, 29, 40, 56, 57, 60, 61, 63)


def test_every_post_code_and_a_spread_of_targets(tmp_path):
    cases = [(target, mod, post) for post in range(16) for target in TARGETS for mod in MODS]
    commands = []
    for target, mod, post in cases:
        commands += [("w", 2, target), ("w", 3, mod), ("w", 4, post), ("wait", 30),
                     ("r", 2), ("r", 3), ("r", 12), ("r", 4)]
    reads = logicsim.run_registers(tmp_path, commands)
    assert len(reads) == 4 * len(cases)
    for index, case in enumerate(cases):
        got = tuple(value for _, value in reads[4 * index:4 * index + 4])
        assert got == drive_codes(*case), case


def test_the_reset_values_are_the_lane_defaults(tmp_path):
    reads = logicsim.run_registers(tmp_path, [("r", 2), ("r", 3), ("r", 12), ("r", 4)])
    assert [value for _, value in reads] == [693, 63, 0, 3]
    assert drive_codes(693, 63, 3) == (693, 63, 0, 3)
