"""Corner table, own set-up with a cell list, and the benches' error wrapper."""

import pytest

from pavdrive import bench, corners, simulate


def test_simulate_keeps_the_corner_table():
    assert simulate.CORNERS is corners.CORNERS
    assert simulate.CORNERS["slow"]["vdd"] == pytest.approx(0.665)
    assert simulate.CORNERS["fast"]["temp"] == 0


def test_corner_values_are_a_copy_and_take_crossings():
    values = corners.corner_values("typical")
    values["vdd"] = 1.0
    assert corners.CORNERS["typical"]["vdd"] == pytest.approx(0.70)
    assert corners.corner_values("ff_hot_low")["temp"] == 85
    with pytest.raises(KeyError):
        corners.corner_values("nominal")


def cell_folder(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for cell in ("alpha", "beta", "gamma"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell} a b\n.ends\n")
    return folder


def test_own_netlist_holds_just_the_named_cells(tmp_path):
    found = simulate.setup("unit", "slow", outdir=tmp_path / "run", cells=("gamma", "alpha"),
                           cell_folder=cell_folder(tmp_path))
    text = found.netlist.read_text()
    assert text.index(".subckt gamma") < text.index(".subckt alpha")
    assert "beta" not in text
    assert "7nm_SS.pm" in found.header.read_text()
    assert found.vdd == pytest.approx(0.665)


def test_a_missing_cell_is_refused(tmp_path):
    with pytest.raises(simulate.SimulationError, match="delta"):
        simulate.setup("unit", "typical", outdir=tmp_path / "run", cells=("alpha", "delta"),
                       cell_folder=cell_folder(tmp_path))


def test_a_netlist_without_a_named_subckt_is_refused(tmp_path):
    folder = cell_folder(tmp_path)
    (folder / "beta.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subckt beta"):
        simulate.setup("unit", "typical", outdir=tmp_path / "run", cells=("beta",), cell_folder=folder)


def test_wrapper_exits_non_zero_without_an_equals_sign(capsys):
    def failing():
        raise simulate.SimulationError("ngspice failed (vdd=0.7 is undefined)")

    with pytest.raises(SystemExit) as stop:
        bench.run_main(failing, "unit bench")
    assert stop.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("unit bench failed: SimulationError: ngspice failed")
    assert "=" not in captured.err


def test_wrapper_leaves_a_passing_main_alone(capsys):
    bench.run_main(lambda: print("figure = 1"), "unit bench")
    assert capsys.readouterr().out == "figure = 1\n"


def test_solver_settings_tried_in_turn(tmp_path, monkeypatch, capsys):
    tried = []

    def fake_run(deck, raw=None):
        tried.append(deck.read_text())
        if "second" not in tried[-1]:
            raise simulate.SimulationError("no operating point")
        return "log", 1.5

    monkeypatch.setattr(simulate, "run", fake_run)
    deck = tmp_path / "run.sp"
    result = simulate.run_settings(deck, lambda options: f"deck {options}", settings=("first", "second", "third"))
    assert result == ("log", 1.5)
    assert tried == ["deck first", "deck second"]
    assert "setting 1 of 3" in capsys.readouterr().out


def test_every_solver_setting_failing_fails(tmp_path, monkeypatch):
    def fake_run(deck, raw=None):
        raise simulate.SimulationError("no operating point")

    monkeypatch.setattr(simulate, "run", fake_run)
    with pytest.raises(simulate.SimulationError):
        simulate.run_settings(tmp_path / "run.sp", lambda options: options, settings=("first", "second"))
