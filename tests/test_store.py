import json

import pytest

from pavdrive import simulate, store

CELLS = """* cells
.subckt inv a y vdd vss
Np vdd a y vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
.ends buf
.subckt spare a y vdd vss
x1 a y vdd vss inv
.ends spare
"""


def deck_in(folder, netlist_text, header_text="* typical\n.temp 25\n", extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text)
    (folder / "cells.spice").write_text(netlist_text)
    deck = folder / "run.sp"
    deck.write_text(f"test deck\n.include {folder / 'header.spice'}\n.include {folder / 'cells.spice'}\n"
                    f"xb in out vdd 0 buf\n{extra}.tran 1p 1n\n.end\n")
    return deck


def key_of(deck, settings=None):
    return store.key(deck.read_text(), deck.parent, simulate.ROOT / "tools" / "spiceinit",
                     settings or dict(raw=True))


def test_key_follows_contents_not_paths(tmp_path):
    first = key_of(deck_in(tmp_path / "one", CELLS))
    assert key_of(deck_in(tmp_path / "two", CELLS)) == first
    assert key_of(deck_in(tmp_path / "byte", CELLS.replace("nfin=2", "nfin=3"))) != first
    assert key_of(deck_in(tmp_path / "corner", CELLS, "* slow\n.temp 85\n")) != first
    assert key_of(deck_in(tmp_path / "deck", CELLS, extra="* more\n")) != first
    assert key_of(deck_in(tmp_path / "three", CELLS), dict(raw=False)) != first


def test_key_fails_on_a_missing_include(tmp_path):
    deck = deck_in(tmp_path, CELLS)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(store.StoreError):
        key_of(deck)


def fake_runs(monkeypatch, fail=False):
    calls = []

    def run(deck, raw=None, check=True):
        calls.append(deck)
        if fail:
            raise simulate.SimulationError("ngspice failed")
        raw.write_bytes(b"raw " + deck.parent.name.encode())
        return "dcc 32 1.5e-10 2.75e-10\n", 12.5

    monkeypatch.setattr(simulate, "run", run)
    return calls


def test_a_stored_run_is_taken_again(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch)
    shelf = tmp_path / "store"
    first = deck_in(tmp_path / "lane", CELLS)
    assert simulate.shared_run(first, first.parent / "run.raw", shelf) == ("dcc 32 1.5e-10 2.75e-10\n", 12.5)
    second = deck_in(tmp_path / "model", CELLS)
    assert simulate.shared_run(second, second.parent / "run.raw", shelf) == ("dcc 32 1.5e-10 2.75e-10\n", 0.0)
    assert calls == [first]
    assert (second.parent / "run.raw").read_bytes() == b"raw lane"
    assert (second.parent / "run.log").read_text() == "dcc 32 1.5e-10 2.75e-10\n"


def test_another_netlist_runs_again(tmp_path, monkeypatch):
    calls = fake_runs(monkeypatch)
    shelf = tmp_path / "store"
    first = deck_in(tmp_path / "clean", CELLS)
    simulate.shared_run(first, first.parent / "run.raw", shelf)
    patched = deck_in(tmp_path / "patched", CELLS.replace("nfin=1", "nfin=10"))
    simulate.shared_run(patched, patched.parent / "run.raw", shelf)
    assert calls == [first, patched]


@pytest.mark.parametrize("damage", ["log", "raw", "record", "missing raw"])
def test_a_damaged_entry_runs_again(tmp_path, monkeypatch, damage):
    calls = fake_runs(monkeypatch)
    shelf = tmp_path / "store"
    deck = deck_in(tmp_path / "one", CELLS)
    simulate.shared_run(deck, deck.parent / "run.raw", shelf)
    entry = store.Store(shelf).entry(key_of(deck))
    if damage == "log":
        (entry / "log.txt").write_text("dcc 32 9.9e-10 2.75e-10\n")
    elif damage == "raw":
        (entry / "run.raw").write_bytes(b"raw cut")
    elif damage == "record":
        (entry / "record.json").write_text(json.dumps({"key": "x"})[:-3])
    else:
        (entry / "run.raw").unlink()
    again = deck_in(tmp_path / "two", CELLS)
    assert simulate.shared_run(again, again.parent / "run.raw", shelf)[1] == 12.5
    assert len(calls) == 2
    assert (again.parent / "run.raw").read_bytes() == b"raw two"


def test_a_failed_run_is_not_stored(tmp_path, monkeypatch):
    fake_runs(monkeypatch, fail=True)
    shelf = tmp_path / "store"
    deck = deck_in(tmp_path / "one", CELLS)
    with pytest.raises(simulate.SimulationError):
        simulate.shared_run(deck, deck.parent / "run.raw", shelf)
    assert not store.Store(shelf).entry(key_of(deck)).exists()
    calls = fake_runs(monkeypatch)
    simulate.shared_run(deck, deck.parent / "run.raw", shelf)
    assert calls == [deck]


def test_used_cells_keeps_what_is_called(tmp_path):
    text = simulate.used_cells(CELLS, tmp_path, "xb in out vdd 0 buf\n")
    assert ".subckt buf" in text and ".subckt inv" in text
    assert "spare" not in text and "* cells" not in text
    alone = simulate.used_cells(CELLS, tmp_path, "xi in out vdd 0 inv\n")
    assert ".subckt inv" in alone and ".subckt buf" not in alone


def test_used_cells_is_the_same_whatever_else_the_netlist_holds(tmp_path):
    (tmp_path / "kit.sp").write_text(".subckt kitflop d q\nx1 d q 1 0 inv\n.ends\n")
    other = f"* cells of another bench\n.include \"{tmp_path / 'kit.sp'}\"\n" + CELLS + ".subckt more a\n.ends more\n"
    assert simulate.used_cells(other, tmp_path, "xb in out vdd 0 buf\n") == \
        simulate.used_cells(CELLS, tmp_path, "xb in out vdd 0 buf\n")
    assert ".subckt kitflop" in simulate.used_cells(other, tmp_path, "xf d q kitflop\n")


def test_used_cells_refuses_a_broken_netlist(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.used_cells(CELLS.replace(".ends spare", ""), tmp_path, "xb in out vdd 0 buf\n")
    with pytest.raises(simulate.SimulationError):
        simulate.used_cells(CELLS, tmp_path, "xb\n")
    with pytest.raises(simulate.SimulationError):
        simulate.used_cells(".include missing.sp\n" + CELLS, tmp_path, "xb in out vdd 0 buf\n")


@pytest.mark.parametrize("environment, expected", [
    ({}, 4), ({"OMP_NUM_THREADS": "1"}, 4), ({"SIGNOFF_DIR": "/x", "OMP_NUM_THREADS": "1"}, 1),
    ({"SIGNOFF_DIR": "/x", "OMP_NUM_THREADS": "3"}, 3), ({"SIGNOFF_DIR": "/x"}, 4),
    ({"SIGNOFF_DIR": "/x", "OMP_NUM_THREADS": "two"}, 4), ({"SIGNOFF_DIR": "/x", "OMP_NUM_THREADS": "0"}, 4)])
def test_workers_follow_the_cores_signoff_gives(monkeypatch, environment, expected):
    for name in ("SIGNOFF_DIR", "OMP_NUM_THREADS"):
        monkeypatch.delenv(name, raising=False)
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert simulate.workers(4) == expected


def test_a_library_section_is_no_file(tmp_path):
    (tmp_path / "models.lib").write_text(".lib tt\n.model n nmos\n.endl tt\n")
    deck = tmp_path / "run.sp"
    deck.write_text(f"test deck\n.lib {tmp_path / 'models.lib'} tt\n.end\n")
    first = key_of(deck)
    (tmp_path / "models.lib").write_text(".lib tt\n.model n pmos\n.endl tt\n")
    assert key_of(deck) != first
