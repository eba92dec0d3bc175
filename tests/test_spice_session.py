"""The ngspice pipe session: runs, parameter changes and failures."""

import re
from pathlib import Path

import pytest

from pavdrive import spice_session
from pavdrive.simulate import SimulationError

DECK = Path(__file__).resolve().parent / "cases" / "session_rc.sp"


def final_output(session):
    reply = session.command(["tran 1p 1n 0 5p", "let last = v(out)[length(v(out)) - 1]", "echo final $&last"])
    return float(re.search(r"(?m)^final (\S+)", reply).group(1))


def test_a_parameter_change_takes_effect_after_reset(tmp_path):
    with spice_session.Session(tmp_path, DECK) as session:
        # one time constant of 1 ns, then two with the resistor doubled
        assert final_output(session) == pytest.approx(0.632, abs=0.005)
        session.command(["alterparam rvalue=2k", "reset"])
        assert final_output(session) == pytest.approx(0.393, abs=0.005)
        assert session.cpu() >= 0
    assert session.close() >= 0
    assert "echo final" in (tmp_path / "session.log").read_text()


def test_an_unknown_command_fails(tmp_path):
    with spice_session.Session(tmp_path, DECK) as session:
        with pytest.raises(SimulationError, match="see"):
            session.command(["nosuchcommand 3"])


def test_a_process_that_ends_fails(tmp_path):
    with spice_session.Session(tmp_path, DECK) as session:
        with pytest.raises(SimulationError, match="ended"):
            session.command(["quit"])
        with pytest.raises(SimulationError, match="ended"):
            session.command(["echo again"])


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        with spice_session.Session(tmp_path, tmp_path / "missing.sp") as session:
            session.command(["tran 1p 1n"])
