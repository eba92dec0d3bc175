import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import duty  # noqa: E402
from pavdrive import simulate  # noqa: E402


class FakeSession:
    def __init__(self, folder, cpu=3.0, fail=False):
        self.folder, self.seconds, self.fail, self.groups = folder, 0.0, fail, []

    def cpu(self):
        return self.seconds

    def command(self, lines):
        self.groups.append(lines)
        if self.fail:
            raise simulate.SimulationError("ngspice failed")
        self.seconds += 3.0
        written = [line.split()[1] for line in lines if line.startswith("write ")]
        for name in written:
            (self.folder / name).write_bytes(f"raw of {lines[0]}".encode())
        return f"reply to {lines[0]}\n"


def group(tmp_path, code, number, store_folder):
    deck = tmp_path / "pair.sp"
    raw = tmp_path / f"{number:02d}_code{code:02d}.raw"
    parameters = dict(duty.code_levels(code), preset_p=0.35, preset_n=0.35)
    commands = duty.run_commands(parameters, 1e-9, raw.name, ["v(ckp)"])
    keyed = duty.run_commands(parameters, 1e-9, "run.raw", ["v(ckp)"])
    return deck, commands, keyed, raw


@pytest.fixture
def shelf(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "STORE", tmp_path / "store")
    (tmp_path / "pair.sp").write_text("duty bench: i pair, seed 3\n.options seed=3\nR1 a 0 1k\n.end\n")
    return tmp_path


def test_a_group_run_before_is_taken_without_a_process(shelf):
    started = []

    def start():
        started.append(FakeSession(shelf))
        return started[-1]

    deck, commands, keyed, raw = group(shelf, 40, 1, shelf)
    assert duty.Pair.shared(None, deck, commands, keyed, raw, start) == ("reply to alterparam code5=1\n", 3.0)
    deck, commands, keyed, raw = group(shelf, 40, 7, shelf)
    assert duty.Pair.shared(None, deck, commands, keyed, raw, start) == ("reply to alterparam code5=1\n", 0.0)
    assert len(started) == 1
    assert raw.read_bytes() == b"raw of alterparam code5=1"


def test_other_parameters_or_another_deck_run_again(shelf):
    started = []

    def start():
        started.append(FakeSession(shelf))
        return started[-1]

    duty.Pair.shared(None, *group(shelf, 40, 1, shelf), start)
    duty.Pair.shared(None, *group(shelf, 41, 2, shelf), start)
    (shelf / "pair.sp").write_text("duty bench: i pair, seed 4\n.options seed=4\nR1 a 0 1k\n.end\n")
    duty.Pair.shared(None, *group(shelf, 40, 3, shelf), start)
    assert sum(len(session.groups) for session in started) == 3


def test_a_failed_group_is_not_stored(shelf):
    with pytest.raises(simulate.SimulationError):
        duty.Pair.shared(None, *group(shelf, 40, 1, shelf), lambda: FakeSession(shelf, fail=True))
    session = FakeSession(shelf)
    duty.Pair.shared(None, *group(shelf, 40, 2, shelf), lambda: session)
    assert len(session.groups) == 1
