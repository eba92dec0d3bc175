"""The cell netlister: a missing symbol or device stops it, and every cell keeps its devices."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = sorted((ROOT / "cells").glob("*.sch"))


def run_netlister(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "netlist.py"), *arguments],
                          capture_output=True, text=True, check=False)


def test_missing_symbol_fails_and_writes_nothing(tmp_path):
    result = run_netlister("--out", str(tmp_path), str(CASES / "netlist_missing_symbol.sch"))
    assert result.returncode != 0
    assert "nosuch_res.sym" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_xschem_missing_symbol_is_caught(tmp_path):
    # xschem itself writes "IS MISSING" for the device and exits 0; that must still fail.
    with pytest.raises(netlist.NetlistError, match="IS MISSING|nosuch"):
        netlist.run_xschem(CASES / "netlist_missing_symbol.sch", tmp_path)


def test_missing_schematic_fails(tmp_path):
    result = run_netlister("--out", str(tmp_path), str(tmp_path / "nothing.sch"))
    assert result.returncode != 0
    assert list(tmp_path.iterdir()) == []


def test_device_count_mismatch_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "schematic_devices", lambda schematic, folders: 4)
    with pytest.raises(netlist.NetlistError, match="3 devices in the netlist, 4 in the schematic"):
        netlist.netlist_cell(ROOT / "cells" / "term.sch", tmp_path)
    assert not (tmp_path / "term.spice").exists()


def test_counts_known_cell():
    folders = netlist.SYMBOL_DIRS + [netlist.xschem_devices_dir()]
    assert netlist.schematic_devices(ROOT / "cells" / "term.sch", folders) == 3


@pytest.mark.parametrize("schematic", CELLS, ids=[path.stem for path in CELLS])
def test_every_cell_keeps_its_devices(schematic):
    built = ROOT / "build" / "cells" / f"{schematic.stem}.spice"
    assert built.is_file(), f"{built} is not built: run make cells"
    text = built.read_text()
    assert "IS MISSING" not in text
    folders = netlist.SYMBOL_DIRS + [netlist.xschem_devices_dir()]
    assert netlist.netlist_devices(text) - text.count("Cwire_") == netlist.schematic_devices(schematic, folders)


def test_wire_loads_follow_the_multiplier():
    single = netlist.add_wire_loads(".subckt one a b\nR1 a mid 1k\nR2 mid b 1k\n.ends\n", "one")
    assert single.count("{0.15f*wire_scale}") == 3
    several = netlist.add_wire_loads(".subckt seg a b mult=1\nR1 a mid 1k\nR2 mid b 1k\n.ends\n", "seg")
    assert several.count("{0.15f*wire_scale*mult}") == 3
    assert "mult=1 0" not in several
