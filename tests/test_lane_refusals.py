"""The lane bench refuses to run on anything less than the whole transistor lane."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def copy_project(target, leave_out=()):
    for folder in ("benches", "lane", "pavdrive", "tools"):
        shutil.copytree(ROOT / folder, target / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    for name in leave_out:
        (target / name).unlink()
    return target / "benches" / "lane.py"


def signoff_run(bench, folder, netlist_text="* cells\n", extra=()):
    header = folder / "header.spice"
    header.write_text("* header\n")
    netlist = folder / "netlist.spice"
    netlist.write_text(netlist_text)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="typical")
    return subprocess.run([sys.executable, str(bench), *extra], capture_output=True, text=True,
                          env=env, cwd=folder, timeout=120, check=False)


def no_figure(result):
    return not any("=" in line for line in (result.stdout + result.stderr).splitlines())


def test_missing_block_is_refused(tmp_path):
    bench = copy_project(tmp_path / "project", leave_out=["lane/outstage.sp"])
    result = signoff_run(bench, tmp_path)
    assert result.returncode != 0
    assert "outstage.sp" in result.stderr
    assert no_figure(result)


def test_missing_far_end_is_refused(tmp_path):
    bench = copy_project(tmp_path / "project", leave_out=["benches/farend.sp"])
    result = signoff_run(bench, tmp_path)
    assert result.returncode != 0
    assert "farend.sp" in result.stderr
    assert no_figure(result)


def test_stand_in_is_refused_under_signoff(tmp_path):
    bench = copy_project(tmp_path / "project")
    result = signoff_run(bench, tmp_path, extra=["--behavioural", "outstage"])
    assert result.returncode != 0
    assert "stand-in" in result.stderr
    assert no_figure(result)


def test_lost_device_is_refused(tmp_path):
    bench = copy_project(tmp_path / "project")
    result = signoff_run(bench, tmp_path, netlist_text="N1 - pfet IS MISSING !!!!\n")
    assert result.returncode != 0
    assert "IS MISSING" in result.stderr
    assert no_figure(result)
