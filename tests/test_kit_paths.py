"""The kit from $PDK_ROOT and the flow from $FLOW_HOME, with no default path behind them."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from pavdrive import kit

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "out_fullscale.sp"
FLOP = "DFFHQNx1_ASAP7_75t_R"


def run(command, timeout=300, **variables):
    """Run a project command with some variables changed; None takes one out."""
    env = dict(os.environ)
    for name, value in variables.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = str(value)
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=timeout)


def deck_command(out):
    return [sys.executable, "tools/crossed.py", str(DECK), "typical", "--out", str(out)]


def wrong_kit(tmp_path):
    # a folder that holds a kit of another name, not asap7/
    folder = tmp_path / "pdk"
    (folder / "nokit").mkdir(parents=True)
    return folder


# a block deck on another path to the same kit

def test_block_deck_runs_on_a_linked_kit(tmp_path):
    real = kit.pdk_root()
    linked = tmp_path / "pdk"
    linked.symlink_to(real.resolve(), target_is_directory=True)

    direct = run(deck_command(tmp_path / "direct"), PDK_ROOT=real)
    through_link = run(deck_command(tmp_path / "linked"), PDK_ROOT=linked)
    assert direct.returncode == 0, direct.stderr
    assert through_link.returncode == 0, through_link.stderr
    assert "mod_full_scale_ma = " in through_link.stdout
    assert through_link.stdout == direct.stdout

    folder = tmp_path / "linked" / "typical" / "out_fullscale"
    assert f".include {linked}/asap7/models/ngspice/7nm_TT.pm\n" in (folder / "out_fullscale.sp").read_text()
    assert f"osdi {linked}/asap7/models/osdi/bsimcmg.osdi\n" in (folder / ".spiceinit").read_text()


def test_paths_keep_the_link(tmp_path, monkeypatch):
    linked = tmp_path / "pdk"
    linked.symlink_to(kit.pdk_root().resolve(), target_is_directory=True)
    monkeypatch.setenv("PDK_ROOT", str(linked))
    assert kit.models("SS") == linked / "asap7" / "models" / "ngspice" / "7nm_SS.pm"
    assert kit.cell_netlist("SL") == linked / "asap7" / "netlist" / "asap7sc7p5t_28_SL.sp"
    assert kit.write_spiceinit(tmp_path).read_text() == (
        f"set num_threads=1\nset ng_nomodcheck\nosdi {linked}/asap7/models/osdi/bsimcmg.osdi\n")


def test_unknown_model_corner_fails():
    with pytest.raises(kit.KitError, match="TT, SS and FF"):
        kit.models("SF")


# a missing or wrong PDK_ROOT

@pytest.mark.parametrize("value", [None, ""])
@pytest.mark.parametrize("command", ["deck", "kitcell", "bench"])
def test_missing_pdk_root_stops(tmp_path, command, value):
    commands = {"deck": deck_command(tmp_path),
                "kitcell": [sys.executable, "tools/kitcell.py", FLOP],
                "bench": [sys.executable, "benches/deemph.py", "--corner", "typical", "--seeds", "1",
                          "--outdir", str(tmp_path / "deemph")]}
    result = run(commands[command], PDK_ROOT=value)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert not list(tmp_path.rglob("*.log"))


@pytest.mark.parametrize("command", ["deck", "kitcell"])
def test_pdk_root_without_asap7_stops(tmp_path, command):
    folder = wrong_kit(tmp_path)
    commands = {"deck": deck_command(tmp_path / "runs"), "kitcell": [sys.executable, "tools/kitcell.py", FLOP]}
    result = run(commands[command], PDK_ROOT=folder)
    assert result.returncode != 0
    assert f"PDK_ROOT ({folder}) holds no asap7" in result.stderr


def test_pdk_root_without_a_kit_file_fails(tmp_path, monkeypatch):
    (tmp_path / "asap7" / "models").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=r"holds no asap7/models/osdi/bsimcmg.osdi"):
        kit.spiceinit_text()


# make checks the variable before it writes anything into build/kit

@pytest.mark.parametrize("value", [None, ""])
def test_make_kit_without_pdk_root_stops(value):
    result = run(["make", "--no-print-directory", "kit"], PDK_ROOT=value)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_make_kit_with_a_wrong_kit_stops(tmp_path):
    folder = wrong_kit(tmp_path)
    result = run(["make", "--no-print-directory", "kit"], PDK_ROOT=folder)
    assert result.returncode != 0
    assert f"PDK_ROOT ({folder}) holds no asap7/netlist/asap7sc7p5t_28_R.sp" in result.stderr


# a missing or wrong FLOW_HOME stops the flow before it clears build/flow

@pytest.mark.parametrize("value", [None, ""])
@pytest.mark.parametrize("command", [["bash", "flow/run.sh", "floorplan"], [sys.executable, "benches/flow.py"]])
def test_missing_flow_home_stops(command, value):
    result = run(command, timeout=60, FLOW_HOME=value)
    assert result.returncode != 0
    assert "FLOW_HOME is not set" in result.stderr


@pytest.mark.parametrize("command", [["bash", "flow/run.sh", "floorplan"], [sys.executable, "benches/flow.py"]])
def test_flow_home_without_the_flow_stops(tmp_path, command):
    result = run(command, timeout=60, FLOW_HOME=tmp_path)
    assert result.returncode != 0
    assert f"FLOW_HOME ({tmp_path}) holds no Makefile" in result.stderr


def test_flow_files_come_from_flow_home(tmp_path, monkeypatch):
    (tmp_path / "platforms" / "asap7").mkdir(parents=True)
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert kit.flow_file("Makefile") == tmp_path / "Makefile"
    with pytest.raises(kit.KitError, match="holds no platforms/asap7/KLayout/asap7.lyp"):
        kit.flow_file("platforms", "asap7", "KLayout", "asap7.lyp")
